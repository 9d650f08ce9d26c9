deck with its own default pin amplitude
.param pin_amplitude=40m
.csparam pin_target={pin_amplitude}
Vpin pin 0 {pin_amplitude}
Rpin pin 0 1k
.control
set num_threads=1
op
let pin_v = v(pin)
echo "pin = $&pin_v"
echo "target = $&pin_target"
.endc
.end
