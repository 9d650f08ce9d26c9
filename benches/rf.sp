detector step at 2.4 GHz through the matching network

.include $ROOT/benches/match_net.inc

.include $ROOT/benches/det_wells.inc
.include $ROOT/benches/det_fixture.inc

* peak carrier on each pin; a bench that needs another amplitude sets it after this line,
* because ngspice keeps the last definition
.param pin_amplitude=40m
.csparam pin_target={pin_amplitude}

* antiphase 50 ohm ports, carrier from 0.1 us
* the amplitude is set below from an ac run so each pin sees pin_amplitude
* a second source in each port cancels the carrier from 0.8 us, 1680 whole periods after its start
Vsrcp SRCP STOPP dc 0 ac 1 sin(0 10m 2.4g 100n)
Vstopp STOPP 0 dc 0 sin(0 0 2.4g 800n)
Vsrcn SRCN STOPN dc 0 ac 1 180 sin(0 -10m 2.4g 100n)
Vstopn STOPN 0 dc 0 sin(0 0 2.4g 800n)
Rportp SRCP INP 50
Rportn SRCN INN 50
Xmatch INP INN RFP RFN fw_match_net

.options method=gear reltol=1e-4
.control
set num_threads=1

* source amplitude from the ac gain
* the pins then run about 1% off the ac figure once det has moved, so the amplitude
* is trimmed once on 150 ns of carrier before the recorded run
ac lin 1 2.4g 2.4g
let gain = abs(v(RFP))
let source_v = pin_target / gain
let source_neg = -source_v
alter @Vsrcp[sin] = [ 0 $&source_v 2.4g 0 ]
alter @Vsrcn[sin] = [ 0 $&source_neg 2.4g 0 ]
set first_amplitude = $&source_v
save v(RFP)
tran 5p 150n 0 10p
meas tran trial_max max v(RFP) from=130n to=150n
meas tran trial_min min v(RFP) from=130n to=150n
let source_v = $first_amplitude * 2 * pin_target / (trial_max - trial_min)
let source_neg = -source_v
let source_mv = source_v * 1000
alter @Vsrcp[sin] = [ 0 $&source_v 2.4g 100n ]
alter @Vsrcn[sin] = [ 0 $&source_neg 2.4g 100n ]
alter @Vstopp[sin] = [ 0 $&source_neg 2.4g 800n ]
alter @Vstopn[sin] = [ 0 $&source_v 2.4g 800n ]
echo "source_mv = $&source_mv"

save v(DET) v(REP) v(RFP)
tran 5p 1u 0 10p
let diff = v(REP) - v(DET)
meas tran idle avg diff from=0 to=100n
meas tran held avg diff from=700n to=800n
meas tran pin_max max v(RFP) from=700n to=800n
meas tran pin_min min v(RFP) from=700n to=800n
let step_mv = (held - idle) * 1000
let pin_mv = (pin_max - pin_min) / 2 * 1000

* first-order time constants from the 63% points after the start and the stop
let level63 = idle + 0.632 * (held - idle)
meas tran cross63 when diff=level63 rise=1 from=100n
let tau_ns = (cross63 - 100n) * 1e9
let level37 = idle + 0.368 * (held - idle)
meas tran cross37 when diff=level37 fall=1 from=800n
let tau_decay_ns = (cross37 - 800n) * 1e9
echo "step_mv = $&step_mv"
echo "tau_ns = $&tau_ns"
echo "tau_decay_ns = $&tau_decay_ns"
echo "pin_mv = $&pin_mv"
.endc
.end
