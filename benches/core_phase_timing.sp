phase drive edge times at the rising and falling clock edges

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
save v(SMP) v(R0) v(E0) v(R1) v(R2) v(TK) v(SH) v(LCK) v(VDD)
tran 0.1n 650n

* rising edge at 500 ns, falling edge at 625 ns
let half = 0.5 * mean(v(VDD))
meas tran t_rise when v(SMP)=$&half rise=2
meas tran t_fall when v(SMP)=$&half fall=2
meas tran t_r0 when v(R0)=$&half fall=2
meas tran t_e0 when v(E0)=$&half fall=2
meas tran t_r1 when v(R1)=$&half fall=2
meas tran t_r2 when v(R2)=$&half fall=2
meas tran t_tk when v(TK)=$&half fall=2
meas tran t_sh when v(SH)=$&half rise=2
meas tran t_lck_off when v(LCK)=$&half fall=2
meas tran t_lck_on when v(LCK)=$&half rise=2
meas tran t_sh_off when v(SH)=$&half fall=2
meas tran t_tk_on when v(TK)=$&half rise=2
let release_r0_ns = (t_r0 - t_rise) * 1e9
let release_e0_ns = (t_e0 - t_rise) * 1e9
let release_r1_ns = (t_r1 - t_rise) * 1e9
let release_r2_ns = (t_r2 - t_rise) * 1e9
let release_tk_ns = (t_tk - t_rise) * 1e9
let close_sh_ns = (t_sh - t_rise) * 1e9
let strobe_ns = (t_lck_on - t_fall) * 1e9
let open_sh_ns = (t_sh_off - t_fall) * 1e9
let engage_ns = (t_tk_on - t_fall) * 1e9
echo "release_r0_ns = $&release_r0_ns"
echo "release_e0_ns = $&release_e0_ns"
echo "release_r1_ns = $&release_r1_ns"
echo "release_r2_ns = $&release_r2_ns"
echo "release_tk_ns = $&release_tk_ns"
echo "close_sh_ns = $&close_sh_ns"
echo "strobe_ns = $&strobe_ns"
echo "open_sh_ns = $&open_sh_ns"
echo "engage_ns = $&engage_ns"
.endc
.end
