held-charge transfer lines of the model's slicer deck on a node of known impedance

Irecordd 0 held dc 0 ac 0
Rnode held 0 100k
Cnode held 0 1p

.control
let f_high = 10e9
alter @irecordd[acmag] = 1
ac dec 20 1e3 $&f_high
let held_det = integ(mag(v(held))^2)
let held_area_det = held_det[length(held_det) - 1]
echo "held_area_det = $&held_area_det"
.endc
.end
