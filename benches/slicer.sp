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

* Step-control monitors of the two latches, copies that load nothing. The latch's nodes sn and
* rn, and Q and QB of the set-reset latch after it, hold a few fF, whose charge is under chgtol,
* so the truncation error does not see them and the step grew to 150-300 ps while sn and rn part
* with a time constant near 100 ps (fast). A trapezoidal step near twice that time constant leaves
* the Newton matrix nearly singular: the iterate ran to kilovolts, PSP returned NaN, and ngspice
* starts the OSDI devices' retry from that iterate, so every smaller step failed too, down to
* "Timestep too small". Each pair's difference is copied onto 1 pF, whose charge the step control
* sees, through a tanh with its knee at 0.3 V, so that a settled latch costs no steps; with the
* knee at 50 mV one run still stopped, its sn and rn 40 mV apart and still near mid-rail. The
* copies also moved the flips by about 40 uV rms against runs without them, the latch's own
* integration error (mismatch runs of the sign-off set, 2026-12-26; design notes).
Bmon latch_mon 0 V=0.3*tanh((v(xslicer.xcore.sn)-v(xslicer.xcore.rn))/0.3)
Cmon latch_mon 0 1p
Bmonq sr_mon 0 V=0.3*tanh((v(Q)-v(QB))/0.3)
Cmonq sr_mon 0 1p

* Trapezoidal integration, reltol 1e-4 for the search's microvolt flips; trtol 14 takes about 18%
* fewer iterations than the default 7 with each flip within the search's path noise. chgtol stays
* at its default, because 3e-14 moved the nominal offset by 15 uV. rshunt holds the floating
* sampled nodes; 10 GOhm leaks about 13 uV from GP and GN, alike, over an amplify phase. rshunt at
* 10 GOhm, xmu 0.4 (damped trapezoidal steps) and vntol 10 uV were set while the stopped runs'
* cause was looked for; none of them cured the stops, and every full run since has used them.
.options method=trap reltol=1e-4 rshunt=1e10 trtol=14 xmu=0.4 vntol=1e-5

.include benches/slicer_search.inc
.end
