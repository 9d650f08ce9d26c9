average supply current of the whole circuit, the controller as kit cells, no carrier

* the Manchester mode, which keeps the larger window
.param amp100=0 word_value=180 mode_value=1 range_value=0
Venv env 0 0

.include $ROOT/benches/det_wells.inc
.include $ROOT/cells/farwake.spice
.include $ROOT/benches/whole.inc
.include $ROOT/build/ctrl/farwake_ctrl_gates.spice

Xctrl clk rst_n Q mode_pin word7 word6 word5 word4 word3 word2 word1 word0 smp latr azr wake_c dout_c
+ VDD 0 farwake_ctrl_gates

.ic v(Q)=0 v(xafe.QB)={vdd}
* the kit's MOS models stop at the clock edges with 'timestep too small' under the default settings
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save vdd#branch

* The period from 1 to 1.25 us still draws about 1 uA less than every later one, so the average
* starts at 1.25 us and takes four whole periods.
tran 1n 2.25u 0 5n
meas tran supply_avg avg vdd#branch from=1.25u to=2.25u

* IREF is counted too, since on chip it is drawn from the same supply
let idd_ua = -supply_avg * 1e6 + 1
echo "idd_ua = $&idd_ua"
.endc
.end
