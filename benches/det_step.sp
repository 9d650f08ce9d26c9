detector step with 40 mV peak at 2.4 GHz in antiphase on RFP and RFN

.include $ROOT/cells/fw_bias.spice
.include $ROOT/benches/det_wells.inc
.include $ROOT/benches/det_fixture.inc

* pins driven stiffly through 1 nF, so the bias resistors still set their dc level
Vrfp SRCP 0 dc 0 sin(0 40m 2.4g 100n)
Vrfn SRCN 0 dc 0 sin(0 -40m 2.4g 100n)
Ccouplep SRCP RFP 1n
Ccouplen SRCN RFN 1n

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(DET) v(REP) v(RFP)
tran 5p 1u 0 10p
let diff = v(REP) - v(DET)
meas tran idle avg diff from=0 to=100n
meas tran held avg diff from=900n to=1u
meas tran det_idle avg v(DET) from=0 to=100n
meas tran pin_max max v(RFP) from=900n to=1u
meas tran pin_min min v(RFP) from=900n to=1u
let step_mv = (held - idle) * 1000
let pin_mv = (pin_max - pin_min) / 2 * 1000
let det_v = det_idle
echo "step_mv = $&step_mv"
echo "pin_mv = $&pin_mv"
echo "det_v = $&det_v"
.endc
.end
