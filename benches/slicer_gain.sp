Cs divider and gain from the detector to the latch through the drawn slicer front end

.include $ROOT/benches/det_wells.inc

* the slicer's neighbours from their schematics
.include $ROOT/cells/fw_bias.spice
.include $ROOT/cells/fw_det.spice
.include $ROOT/cells/fw_phase.spice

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

* threshold code 0, fine range
Vthr2 thr2_src 0 dc 0
Vthr1 thr1_src 0 dc 0
Vthr0 thr0_src 0 dc 0
Rthr2 thr2_src THR2 1k
Rthr1 thr1_src THR1 1k
Rthr0 thr0_src THR0 1k

Xphase SMP LATR AZR R0 R0B E0 E0B R1 R1B R2 R2B TK TKB SH SHB LCK VDD 0 fw_phase
Xslicer DET REP THR2 THR1 THR0 0 VREF VREFC ICORE R0 R0B E0 E0B R1 R1B R2 R2B TK TKB SH SHB LCK Q QB VDD 0
+ fw_slicer

* decision load, the controller's input register
XBq q_load Q VDD 0 sg13g2_buf_1

* defined latch state at the operating point
.ic v(Q)=0 v(QB)={vdd}
* rshunt keeps the floating sampled nodes from stalling the step control at the strobe
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(DET) v(REP) v(xslicer.GP) v(xslicer.GN) v(xslicer.xcore.o1p) v(xslicer.xcore.o1n) v(xslicer.xcore.i2p)
+ v(xslicer.xcore.i2n) v(xslicer.xcore.o2p) v(xslicer.xcore.o2n) v(xslicer.xcore.lp) v(xslicer.xcore.ln)
tran 2n 1.45u

* the edge at 750 ns amplifies no input and the one at 1250 ns amplifies 1 mV, applied at 880 ns,
* so each swing is the difference of the two and leaves out what the switches inject
let din = v(REP) - v(DET)
let dgp = v(xslicer.GP) - v(xslicer.GN)
let do1 = v(xslicer.xcore.o1p) - v(xslicer.xcore.o1n)
let di2 = v(xslicer.xcore.i2p) - v(xslicer.xcore.i2n)
let do2 = v(xslicer.xcore.o2p) - v(xslicer.xcore.o2n)
let dl = v(xslicer.xcore.lp) - v(xslicer.xcore.ln)
meas tran in_zero find din at=749n
meas tran in_step find din at=1249n
meas tran gp_a0 find dgp at=749n
meas tran gp_b0 find dgp at=870n
meas tran gp_a1 find dgp at=1249n
meas tran gp_b1 find dgp at=1370n
meas tran o1_a0 find do1 at=749n
meas tran o1_b0 find do1 at=870n
meas tran o1_a1 find do1 at=1249n
meas tran o1_b1 find do1 at=1370n
meas tran i2_a0 find di2 at=749n
meas tran i2_b0 find di2 at=870n
meas tran i2_a1 find di2 at=1249n
meas tran i2_b1 find di2 at=1370n
meas tran o2_a0 find do2 at=749n
meas tran o2_b0 find do2 at=870n
meas tran o2_a1 find do2 at=1249n
meas tran o2_b1 find do2 at=1370n
meas tran l_a0 find dl at=749n
meas tran l_b0 find dl at=870n
meas tran l_a1 find dl at=1249n
meas tran l_b1 find dl at=1370n
let swing_in = in_step - in_zero
let swing_gp = (gp_b1 - gp_a1) - (gp_b0 - gp_a0)
let swing_o1 = (o1_b1 - o1_a1) - (o1_b0 - o1_a0)
let swing_i2 = (i2_b1 - i2_a1) - (i2_b0 - i2_a0)
let swing_o2 = (o2_b1 - o2_a1) - (o2_b0 - o2_a0)
let swing_l = (l_b1 - l_a1) - (l_b0 - l_a0)
let cs_divider = swing_gp / swing_in
let gain_one = swing_o1 / swing_gp
let c1_divider = swing_i2 / swing_o1
let gain_two = swing_o2 / swing_i2
let c2_divider = swing_l / swing_o2
let gain_total = swing_l / swing_in
echo "cs_divider = $&cs_divider"
echo "gain_one = $&gain_one"
echo "c1_divider = $&c1_divider"
echo "gain_two = $&gain_two"
echo "c2_divider = $&c2_divider"
echo "gain_total = $&gain_total"
.endc
.end
