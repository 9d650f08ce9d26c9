slicer input noise, .noise estimates with the slicer held in its autozero state

* the supply is the analysis input, which only the input-referred figures, unused here, depend on
Vdd VDD 0 dc {vdd} ac 1

* reference current with 100 Mohm source resistance
Iref 0 IREF 1u
Rref IREF 0 100meg

Xbias IREF IDET ICORE VB VREF VDD 0 fw_bias
Xdet RFP RFN VB VB IDET DET REP VDD 0 fw_det

* wire estimates, as at the top level
Cwiref IREF 0 10f
Cwidet IDET 0 5f
Cwicore ICORE 0 10f
Cwvb VB 0 10f
Cwvref VREF 0 10f
Cwdet DET 0 5f
Cwrep REP 0 5f

* phase requests held as just before a rising edge: tracking, inputs reset, autozero on
Vsmp smp_src 0 dc 0
Vlatr latr_src 0 dc {vdd}
Vazr azr_src 0 dc {vdd}
Rsmp smp_src smp_in 1k
Rlatr latr_src latr_in 1k
Razr azr_src azr_in 1k
XBsmp SMP smp_in VDD 0 sg13g2_buf_1
XBlatr LATR latr_in VDD 0 sg13g2_buf_1
XBazr AZR azr_in VDD 0 sg13g2_buf_1
Rthr2 0 THR2 1k
Rthr1 0 THR1 1k
Rthr0 0 THR0 1k

Xphase SMP LATR AZR R0 R0B E0 E0B R1 R1B R2 R2B TK TKB SH SHB LCK VDD 0 fw_phase
Xsampler DET REP GP GN TK TKB SH SHB VDD 0 fw_sampler
Xthresh GP GN THR2 THR1 THR0 VREF SH VDD 0 fw_thresh
Xcore GP GN ICORE R0 R0B E0 E0B R1 R1B R2 R2B LCK Q QB VDD 0 fw_core
XBq q_load Q VDD 0 sg13g2_buf_1

* second bias tree, detector and core, with the core's inputs held at vcm by the analysis input
* Vin, so the first stage's own noise is read input-referred without the reset switches' part
Iref2 0 IREF2 1u
Rref2 IREF2 0 100meg
Xbias2 IREF2 IDET2 ICORE2 VB2 VREF2 VDD 0 fw_bias
Xdet2 RFP2 RFN2 VB2 VB2 IDET2 DET2 REP2 VDD 0 fw_det
Vin GPH ICORE2 dc 0 ac 1
Vgn GNH ICORE2 dc 0
Xcore2 GPH GNH ICORE2 R0 R0B E0 E0B R1 R1B R2 R2B LCK Q2 QB2 VDD 0 fw_core

* resistors of the kit with 300 fF, which must give kT/C as a plain resistor does
Vrefr rhigh_in 0 dc 0.5
XRhigh rhigh_in rhigh_out 0 rhigh w=0.5u l=68u
Chigh rhigh_out 0 300f
XRppd rhigh_in rppd_out 0 rppd w=0.5u l=530u
Cppd rppd_out 0 300f
Rplain rhigh_in plain_out 200k
Cplain plain_out 0 300f

* charge held on the sampling caps when the reset and track switches open, as a voltage:
* (xp - GP) - (xn - GN) lands on GP - GN exactly as REP - DET does, so it is input-referred
Eplate held_p 0 xsampler.xp GP 1
Eheld held held_p xsampler.xn GN -1

* trial noise currents at DET and REP in the records' 5 ns steps, which the transient below
* scales to the estimate
.param noise_step=5n noise_trial=10n
Inoisedet DET 0 dc 0 trrandom(2 {noise_step} 0 {noise_trial} 0)
Inoiserep REP 0 dc 0 trrandom(2 {noise_step} 0 {noise_trial} 0)

.nodeset v(Q)=0 v(QB)={vdd} v(Q2)=0 v(QB2)={vdd}
* KLU breaks .noise
.options sparse

.control
set num_threads=1

* 100 kHz is about the record's length; slower noise acts as offset, which autozero
* removes in the slicer and the detector_match row bounds in the detector
let f_low = 100e3
let f_high = 10e9
* sampler divider from REP - DET to GP - GN, the slicer bench's figure at tt (0.805)
let divider = 0.805

* poly resistors of the kit must make their thermal noise
noise v(plain_out) Vdd dec 20 1 100e9 1
noise v(rhigh_out) Vdd dec 20 1 100e9 1
noise v(rppd_out) Vdd dec 20 1 100e9 1

* detector and replica alone, at their outputs
noise v(REP, DET) Vdd dec 20 $&f_low $&f_high 1

* charge sampled on Cs: detector, track switches and input reset switches
noise v(held) Vdd dec 20 $&f_low $&f_high 1

* first stage at GP - GN, referred by its gain at f_low
noise v(xcore2.o1p, xcore2.o1n) Vin dec 20 $&f_low $&f_high 1

let rhigh_ratio = noise4.onoise_total / noise2.onoise_total
let rppd_ratio = noise6.onoise_total / noise2.onoise_total
echo "rhigh and rppd noise against a plain resistor's kT/C: $&rhigh_ratio, $&rppd_ratio"
if abs(rhigh_ratio - 1) > 0.1
  echo "the rhigh resistor does not make its thermal noise"
  quit 1
end
if abs(rppd_ratio - 1) > 0.1
  echo "the rppd resistor does not make its thermal noise"
  quit 1
end

let det_uv = noise8.onoise_total * 1e6
let sampled_uv = noise10.onoise_total * 1e6
let stage_gain = noise11.onoise_spectrum[0] / noise11.inoise_spectrum[0]
let stage_uv = noise12.onoise_total / stage_gain * 1e6
echo "det_noise_uv = $&det_uv"
echo "sampled_noise_uv = $&sampled_uv"
echo "first-stage gain: $&stage_gain"
echo "stage_noise_uv = $&stage_uv"

* autozero stores one copy of the first stage's noise on C1 and the amplify phase adds
* another, so it counts twice in power
let total_uv = sqrt(sampled_uv^2 + 2 * (stage_uv / divider)^2)
echo "slicer_input_noise_uv = $&total_uv"

* current at DET and REP that gives the estimate on the sampling caps in transient
tran 1n 50u
meas tran held_avg avg v(held) from=2u to=50u
meas tran held_rms rms v(held) from=2u to=50u
let trial_uv = sqrt(held_rms^2 - held_avg^2) * 1e6
* 10 nA is noise_trial above
let noise_na = 10 * noise12.total_uv / trial_uv
echo "trial_noise_uv = $&trial_uv"
echo "noise_current_na = $&noise_na"
.endc
.end
