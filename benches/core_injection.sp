charge injection residual with zero input at code 0

.include $ROOT/benches/det_wells.inc

Vdd VDD 0 {vdd}

* reference current with 100 Mohm source resistance
Iref 0 IREF 1u
Rref IREF 0 100meg

Xbias IREF IDET ICORE VB VREF VREFC VDD 0 fw_bias
Vbrx VBR VB dc 0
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

* threshold code, 0 until the search moves to code 4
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
* rshunt keeps the floating sampled nodes from stalling the step control at the strobe
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(GP) v(GN) v(xcore.i2p) v(xcore.i2n) v(xcore.lp) v(xcore.ln)
tran 2n 1.2u

* third rising edge at 750 ns
let dgp = v(GP) - v(GN)
let di2 = v(xcore.i2p) - v(xcore.i2n)
let dl = v(xcore.lp) - v(xcore.ln)
meas tran gp_a find dgp at=749n
meas tran gp_b find dgp at=754n
meas tran gp_c find dgp at=870n
meas tran i2_a find di2 at=749n
meas tran i2_b find di2 at=870n
meas tran l_a find dl at=749n
meas tran l_b find dl at=870n
let gp_release_uv = (gp_b - gp_a) * 1e6
let gp_amplify_uv = (gp_c - gp_a) * 1e6
let c1_release_uv = (i2_b - i2_a) * 1e6
let latch_residual_mv = (l_b - l_a) * 1e3
echo "gp_release_uv = $&gp_release_uv"
echo "gp_amplify_uv = $&gp_amplify_uv"
echo "c1_release_uv = $&c1_release_uv"
echo "latch_residual_mv = $&latch_residual_mv"
.endc
.end
