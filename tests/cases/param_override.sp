deck with its own default pin amplitude
.param amp2g4=0.04
Vpin pin 0 {amp2g4}
Rpin pin 0 1k
.control
set num_threads=1
op
let pin_v = v(pin)
echo "pin = $&pin_v"
.endc
.end
