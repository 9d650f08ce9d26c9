slicer offset and threshold, successive approximation on the replica gate bias

.include $ROOT/benches/det_wells.inc

Vdd VDD 0 {vdd}

* reference current with 100 Mohm source resistance
Iref 0 IREF 1u
Rref IREF 0 100meg

Xbias IREF IDET ICORE VB VREF VREFC VDD 0 fw_bias
Vbrx VBR VB dc 0
Xdet RFP RFN VB VBR IDET DET REP VDD 0 fw_det
Xwells DET REP 0 fw_det_wells

* wire estimates, as at the top level
Cwiref IREF 0 10f
Cwidet IDET 0 5f
Cwicore ICORE 0 10f
Cwvb VB 0 10f
Cwvref VREF 0 10f
Cwvrefc VREFC 0 10f
Cwdet DET 0 5f
Cwrep REP 0 5f

* phase requests, 4 MHz with 0.5 ns edges, through 1 kOhm into buffers as at the top level
Vsmp smp_src 0 PULSE(0 {vdd} 250n 0.5n 0.5n 124.5n 250n)
Vlatr latr_src 0 PULSE({vdd} 0 250n 0.5n 0.5n 124.5n 250n)
Vazr azr_src 0 PULSE({vdd} 0 250n 0.5n 0.5n 124.5n 250n)
Rsmp smp_src smp_in 1k
Rlatr latr_src latr_in 1k
Razr azr_src azr_in 1k
XBsmp SMP smp_in VDD 0 sg13g2_buf_2
XBlatr LATR latr_in VDD 0 sg13g2_buf_2
XBazr AZR azr_in VDD 0 sg13g2_buf_2

* threshold code, 0 until the search moves to code 4
Vthr2 thr2_src 0 dc 0
Vthr1 thr1_src 0 dc 0
Vthr0 thr0_src 0 dc 0
Rthr2 thr2_src THR2 1k
Rthr1 thr1_src THR1 1k
Rthr0 thr0_src THR0 1k

* threshold range, fine until the search moves to the coarse range
Vrange range_src 0 dc 0
Rrange range_src RANGE 1k

Xphase SMP LATR AZR R0 R0B E0 E0B R1 R1B R2 R2B TK TKB SH SHB LCK VDD 0 fw_phase
Xslicer DET REP THR2 THR1 THR0 RANGE VREF VREFC ICORE R0 R0B E0 E0B R1 R1B R2 R2B TK TKB SH SHB LCK Q QB
+ VDD 0 fw_slicer

* decision load, a kit buffer standing in for the controller input
XBq q_load Q VDD 0 sg13g2_buf_1

* defined latch state at the operating point
.ic v(Q)=0 v(QB)={vdd}
* rshunt keeps the floating sampled nodes from stalling the step control at the strobe; 10 GOhm
* leaks about 13 uV from GP and GN, alike, over an amplify phase.
* With gear, a few mismatch runs stop 0.15 ns into a phase-request edge, where Newton fails
* at every step size. Trapezoidal integration passes those. An abstol of 0.1 pA passed one run of
* the first drawn core, but on the drawn slicer block it stopped one more run (fast, sample 20),
* which the default abstol passes.
* The truncation error sets the step at the clock edges, and trtol 14 takes about 18% fewer
* iterations than the default 7 with each flip within the search's path noise; chgtol sets it
* too, and is left at its default, because 3e-14 moved the nominal offset by 15 uV. On the drawn
* slicer block trtol 14 stopped one mismatch run 0.6 ns into the transient, trtol 12 four at
* phase-request edges naming IREF, and trtol 14 with xmu 0.4, which damps the trapezoidal steps,
* one at an edge naming ICORE. With rshunt at 10 GOhm in place of 1 TOhm, the detector's wells
* as their junction capacitance alone, the default abstol and vntol 10 uV, those and six more
* that stopped on the way ran by hand, but a whole sign-off run still stopped one other (tt,
* sample 40), so the stops are not cured.
.options method=trap reltol=1e-4 rshunt=1e10 trtol=14 xmu=0.4 vntol=1e-5

.include benches/slicer_search.inc
.end
