slicer core gain from its inputs GP and GN to the latch inputs, the core drawn or from its schematic

.include $ROOT/benches/det_wells.inc

* the core's real neighbours from their schematics, so GP and GN carry the sampler's Cs and the threshold array
.include $ROOT/cells/fw_bias.spice
.include $ROOT/cells/fw_det.spice
.include $ROOT/cells/fw_phase.spice
.include $ROOT/cells/fw_sampler.spice
.include $ROOT/cells/fw_thresh.spice

Vdd VDD 0 {vdd}

* reference current with 100 Mohm source resistance
Iref 0 IREF 1u
Rref IREF 0 100meg

Xbias IREF IDET ICORE VB VREF VREFC VDD 0 fw_bias
* 1 mV on the replica's gate bias once the zero-input cycle has been amplified
Vbrx VBR VB PWL(0 0 880n 0 881n 1m)
Xdet RFP RFN VB VBR IDET DET REP VDD 0 fw_det
Xwells DET REP 0 fw_det_wells

* phase requests, 4 MHz with 0.5 ns edges, through 1 kOhm into the top-level buffers
Vsmp smp_src 0 PULSE(0 {vdd} 250n 0.5n 0.5n 124.5n 250n)
Vlatr latr_src 0 PULSE({vdd} 0 250n 0.5n 0.5n 124.5n 250n)
Vazr azr_src 0 PULSE({vdd} 0 250n 0.5n 0.5n 124.5n 250n)
Rsmp smp_src smp_in 1k
Rlatr latr_src latr_in 1k
Razr azr_src azr_in 1k
XBsmp SMP smp_in VDD 0 sg13g2_buf_1
XBlatr LATR latr_in VDD 0 sg13g2_buf_1
XBazr AZR azr_in VDD 0 sg13g2_buf_1

* threshold code 0
Vthr2 thr2_src 0 dc 0
Vthr1 thr1_src 0 dc 0
Vthr0 thr0_src 0 dc 0
Rthr2 thr2_src THR2 1k
Rthr1 thr1_src THR1 1k
Rthr0 thr0_src THR0 1k

Xphase SMP LATR AZR R0 R0B E0 E0B R1 R1B R2 R2B TK TKB SH SHB LCK VDD 0 fw_phase
Xsampler DET REP GP GN TK TKB SH SHB VDD 0 fw_sampler
Xthresh GP GN THR2 THR1 THR0 0 VREF VREFC SH VDD 0 fw_thresh
Xcore GP GN ICORE R0 R0B E0 E0B R1 R1B R2 R2B LCK Q QB VDD 0 fw_core

* decision load, the controller's input register
XBq q_load Q VDD 0 sg13g2_buf_1

* defined latch state at the operating point
.ic v(Q)=0 v(QB)={vdd}
* rshunt keeps the floating sampled nodes from stalling the step control at the strobe, and
* abstol of 0.1 pA passes the compact drawn core at tt, which stopped at the 1375 ns clock edge
.options method=gear reltol=1e-4 rshunt=1e12 abstol=1e-13

.include benches/core_gain_measure.inc
.end
