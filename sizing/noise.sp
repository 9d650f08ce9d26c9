record-noise sizing and the held charge's noise, checked with the slicer held in its autozero state

.include $ROOT/benches/det_wells.inc

* the supply is the analysis input, which only the input-referred figures, unused here, depend on
Vdd VDD 0 dc {vdd} ac 1

* reference current with 100 Mohm source resistance
Iref 0 IREF 1u
Rref IREF 0 100meg

Xbias IREF IDET ICORE VB VREF VREFC VDD 0 fw_bias
Xdet RFP RFN VB VB IDET DET REP VDD 0 fw_det
Xwells DET REP 0 fw_det_wells

* carrier-free network and ports as the detector's source impedance, as in the model's deck
.include $ROOT/benches/match_net.inc
Rportp INP 0 50
Rportn INN 0 50
Xmatch INP INN RFP RFN fw_match_net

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
Xthresh GP GN THR2 THR1 THR0 0 VREF VREFC SH VDD 0 fw_thresh
Xcore GP GN ICORE R0 R0B E0 E0B R1 R1B R2 R2B LCK Q QB VDD 0 fw_core
XBq q_load Q VDD 0 sg13g2_buf_1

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

* trial noise currents at DET and REP in the records' 5 ns steps, with unit ac currents beside
* them for the transfer from which the record bench sizes its noise
.param noise_step=5n noise_trial=10n
Inoisedet DET 0 dc 0 trrandom(2 {noise_step} 0 {noise_trial} 0)
Inoiserep REP 0 dc 0 trrandom(2 {noise_step} 0 {noise_trial} 0)
Irecordd DET 0 dc 0 ac 0
Irecordr REP 0 dc 0 ac 0

.nodeset v(Q)=0 v(QB)={vdd}
* KLU breaks .noise
.options sparse

.control
set num_threads=1

* 100 kHz is about the record's length; slower noise acts as offset, which autozero
* removes in the slicer and the detector_match row bounds in the detector
let f_low = 100e3
let f_high = 10e9

* poly resistors of the kit must make their thermal noise
noise v(plain_out) Vdd dec 20 1 100e9 1
noise v(rhigh_out) Vdd dec 20 1 100e9 1
noise v(rppd_out) Vdd dec 20 1 100e9 1

* detector and replica alone, at their outputs
noise v(REP, DET) Vdd dec 20 $&f_low $&f_high 1

* charge sampled on Cs: detector, track switches and input reset switches
noise v(held) Vdd dec 20 $&f_low $&f_high 1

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
echo "det_noise_uv = $&det_uv"
echo "sampled_noise_uv = $&sampled_uv"

* held charge for a unit current at DET, then at REP, as the model's deck reads it
alter @vdd[acmag] = 0
alter @irecordd[acmag] = 1
ac dec 20 1e3 $&f_high
let held_det = integ(mag(v(held))^2)
let area = held_det[length(held_det) - 1]
set area_det = "$&area"
alter @irecordd[acmag] = 0
alter @irecordr[acmag] = 1
ac dec 20 1e3 $&f_high
let held_rep = integ(mag(v(held))^2)
let area_rep = held_rep[length(held_rep) - 1]
let predicted_uv = sqrt(2 * 5e-9 * (10e-9)^2 * ($area_det + area_rep)) * 1e6
echo "predicted_noise_uv = $&predicted_uv"
set predicted = "$&predicted_uv"

* the same trial currents in transient; 10 nA in 5 ns steps is noise_trial above
tran 1n 50u
meas tran held_avg avg v(held) from=2u to=50u
meas tran held_rms rms v(held) from=2u to=50u
let trial_uv = sqrt(held_rms^2 - held_avg^2) * 1e6
let trial_ratio = trial_uv / $predicted
echo "trial_noise_uv = $&trial_uv"
echo "trial_ratio = $&trial_ratio"
.endc
.end
