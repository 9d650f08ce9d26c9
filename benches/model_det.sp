detector steps at four amplitudes, attack and decay, 2.4 GHz through the matching network

.include $ROOT/benches/match_net.inc

.include $ROOT/benches/det_wells.inc
.include $ROOT/benches/det_fixture.inc

* antiphase 50 ohm ports, each a chain of sine sources that adds or removes one stair; every
* start is a whole number of carrier periods after 100 ns, so the sum stays one unbroken sine
Von40p SRCP S1P dc 0 ac 1 sin(0 0 2.4g 100n)
Voff40p S1P S2P dc 0 sin(0 0 2.4g 800n)
Von15p S2P S3P dc 0 sin(0 0 2.4g 1200n)
Von25p S3P S4P dc 0 sin(0 0 2.4g 1700n)
Von60p S4P 0 dc 0 sin(0 0 2.4g 2200n)
Von40n SRCN S1N dc 0 ac 1 180 sin(0 0 2.4g 100n)
Voff40n S1N S2N dc 0 sin(0 0 2.4g 800n)
Von15n S2N S3N dc 0 sin(0 0 2.4g 1200n)
Von25n S3N S4N dc 0 sin(0 0 2.4g 1700n)
Von60n S4N 0 dc 0 sin(0 0 2.4g 2200n)
Rportp SRCP INP 50
Rportn SRCN INN 50
Xmatch INP INN RFP RFN fw_match_net

.options method=gear reltol=1e-4
.control
set num_threads=1

* source volts a pin volt, from the ac gain
ac lin 1 2.4g 2.4g
let scale = 1 / abs(v(RFP))

* each stair's change in source amplitude
let d40 = 0.040 * scale
let m40 = -d40
let d15 = 0.015 * scale
let m15 = -d15
let d25 = 0.010 * scale
let m25 = -d25
let d60 = 0.035 * scale
let m60 = -d60
alter @Von40p[sin] = [ 0 $&d40 2.4g 100n ]
alter @Von40n[sin] = [ 0 $&m40 2.4g 100n ]
alter @Voff40p[sin] = [ 0 $&m40 2.4g 800n ]
alter @Voff40n[sin] = [ 0 $&d40 2.4g 800n ]
alter @Von15p[sin] = [ 0 $&d15 2.4g 1200n ]
alter @Von15n[sin] = [ 0 $&m15 2.4g 1200n ]
alter @Von25p[sin] = [ 0 $&d25 2.4g 1700n ]
alter @Von25n[sin] = [ 0 $&m25 2.4g 1700n ]
alter @Von60p[sin] = [ 0 $&d60 2.4g 2200n ]
alter @Von60n[sin] = [ 0 $&m60 2.4g 2200n ]

save v(DET) v(REP) v(RFP)
tran 5p 2.7u 0 10p
let diff = v(REP) - v(DET)
meas tran idle avg diff from=0 to=100n

* settled step over the last 100 ns of each stair, and the pin amplitude over its last 10 ns,
* where the gates' slow common-mode drift does not add to the swing
meas tran held40 avg diff from=700n to=800n
meas tran top40 max v(RFP) from=790n to=800n
meas tran bottom40 min v(RFP) from=790n to=800n
meas tran held15 avg diff from=1600n to=1700n
meas tran top15 max v(RFP) from=1690n to=1700n
meas tran bottom15 min v(RFP) from=1690n to=1700n
meas tran held25 avg diff from=2100n to=2200n
meas tran top25 max v(RFP) from=2190n to=2200n
meas tran bottom25 min v(RFP) from=2190n to=2200n
meas tran held60 avg diff from=2600n to=2700n
meas tran top60 max v(RFP) from=2690n to=2700n
meas tran bottom60 min v(RFP) from=2690n to=2700n

* time constants from the 63% points of the 40 mV start and stop
let rise63 = idle + 0.632 * (held40 - idle)
let fall63 = idle + 0.368 * (held40 - idle)
meas tran cross_rise when diff=rise63 rise=1 from=100n
meas tran cross_fall when diff=fall63 fall=1 from=800n

let step_40_mv = (held40 - idle) * 1000
let pin_40_mv = (top40 - bottom40) / 2 * 1000
let step_15_mv = (held15 - idle) * 1000
let pin_15_mv = (top15 - bottom15) / 2 * 1000
let step_25_mv = (held25 - idle) * 1000
let pin_25_mv = (top25 - bottom25) / 2 * 1000
let step_60_mv = (held60 - idle) * 1000
let pin_60_mv = (top60 - bottom60) / 2 * 1000
let tau_attack_ns = (cross_rise - 100n) * 1e9
let tau_decay_ns = (cross_fall - 800n) * 1e9
echo "pin_15_mv = $&pin_15_mv"
echo "step_15_mv = $&step_15_mv"
echo "pin_25_mv = $&pin_25_mv"
echo "step_25_mv = $&step_25_mv"
echo "pin_40_mv = $&pin_40_mv"
echo "step_40_mv = $&step_40_mv"
echo "pin_60_mv = $&pin_60_mv"
echo "step_60_mv = $&step_60_mv"
echo "tau_attack_ns = $&tau_attack_ns"
echo "tau_decay_ns = $&tau_decay_ns"
.endc
.end
