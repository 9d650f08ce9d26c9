detector step at 100 MHz through the matching network's output impedance

.include $ROOT/benches/det_wells.inc
.include $ROOT/benches/det_fixture.inc

* antiphase carrier from 0.3 us, amp100 a pin, as the word record drives it, through the
* network's 201 fF series cap
Vsrcp SRCP 0 dc 0 sin(0 {amp100} 100meg 300n)
Vsrcn SRCN 0 dc 0 sin(0 {-amp100} 100meg 300n)
Rsrcp SRCP SRCP_R 1.1k
Rsrcn SRCN SRCN_R 1.1k
Cblkp SRCP_R RFP 201f
Cblkn SRCN_R RFN 201f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(DET) v(REP)
tran 0.1n 1u 0 0.5n
let diff = v(REP) - v(DET)
meas tran idle avg diff from=200n to=300n
meas tran held avg diff from=900n to=1u
let step_mv = (held - idle) * 1000
echo "step_mv = $&step_mv"
.endc
.end
