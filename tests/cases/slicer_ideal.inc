* ideal slicer around the search, flip at REP - DET = offset + code threshold
Vdd VDD 0 1.2

* detector and replica through 40 kOhm into 1 pF, about the detector's own time constant
Vdet det_src 0 0.5
Vidle rep_idle det_src dc {idle}
Vbrx rep_src rep_idle dc 0
Rdet det_src DET 40k
Cdet DET 0 1p
Rrep rep_src REP 40k
Crep REP 0 1p

* phase requests of the slicer bench
Vsmp SMP 0 PULSE(0 1.2 250n 0.5n 0.5n 124.5n 250n)
Vthr2 THR2 0 dc 0
Vrange RANGE 0 dc 0

* sample at the rising edge, hold while SMP is high
Bdiff diff 0 V = v(REP) - v(DET)
Ssample diff held 0 SMP sample_switch
Chold held 0 1p
.model sample_switch sw vt=-0.6 vh=0 ron=10 roff=1e12

* inputs of the first stage, the held difference less the code threshold times the divider;
* code 4 is 3 mV in the fine range and coarse_thr (each case's) in the coarse range
Bthr thr 0 V = v(THR2) > 0.6 ? (v(RANGE) > 0.6 ? {coarse_thr} : 3m) : 0

* the slicer block, with GP and GN inside it as in the drawn front end
.subckt ideal_slicer held thr SMP Q gain=8 stage_offset=0 offset=0 divider=1 inject=0
Bgp GP 0 V = 0.5 + (v(SMP) > 0.6 ? 0.5 * {divider} * (v(held) - v(thr)) : 0)
Bgn GN 0 V = 0.5 - (v(SMP) > 0.6 ? 0.5 * {divider} * (v(held) - v(thr)) : 0)
Xcore GP GN SMP Q ideal_core gain={gain} stage_offset={stage_offset} offset={offset} divider={divider} inject={inject}
.ends ideal_slicer


* inject is a step on the first stage's output difference in every amplify phase, as the switches give
.subckt ideal_core GP GN SMP Q gain=8 stage_offset=0 offset=0 divider=1 inject=0
Bo1p o1p 0 V = 0.7 + 0.5 * gain * (v(GP) - v(GN) + stage_offset) + (v(SMP) > 0.6 ? 0.5 * inject : 0)
Bo1n o1n 0 V = 0.7 - 0.5 * gain * (v(GP) - v(GN) + stage_offset) - (v(SMP) > 0.6 ? 0.5 * inject : 0)
Vi2p i2p 0 0.5
Vi2n i2n 0 0.5
Bcmp cmp 0 V = (v(GP) - v(GN) - divider * offset > 0) ? 1.2 : 0
Sdecide cmp Q SMP 0 decide_switch
Cq Q 0 1p
.model decide_switch sw vt=0.6 vh=0 ron=10 roff=1e12
.ends ideal_core
