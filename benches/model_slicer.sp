slicer held still for the model: VREF, .noise, and the threshold array's share of GP

.include $ROOT/benches/det_wells.inc

Vdd VDD 0 {vdd}

* reference current with 100 Mohm source resistance
Iref 0 IREF 1u
Rref IREF 0 100meg

Xbias IREF IDET ICORE VB VREF VREFC VDD 0 fw_bias
Xdet RFP RFN VB VB IDET DET REP VDD 0 fw_det
Xwells DET REP 0 fw_det_wells

* carrier-free network and ports as the detector's source impedance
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
Cwvrefc VREFC 0 10f
Cwdet DET 0 5f
Cwrep REP 0 5f

* phase requests held through buffers, first as just before a rising edge (tracking, inputs
* reset, autozero on), then in the amplify phase
Vsmp smp_src 0 dc 0
Vlatr latr_src 0 dc {vdd}
Vazr azr_src 0 dc {vdd}
Rsmp smp_src smp_in 1k
Rlatr latr_src latr_in 1k
Razr azr_src azr_in 1k
XBsmp SMP smp_in VDD 0 sg13g2_buf_1
XBlatr LATR latr_in VDD 0 sg13g2_buf_1
XBazr AZR azr_in VDD 0 sg13g2_buf_1

* threshold code, 0 until the .ac runs step it
Vthr2 thr2_src 0 dc 0
Vthr0 thr0_src 0 dc 0
Rthr2 thr2_src THR2 1k
Vthr1 thr1_src 0 dc 0
Rthr1 thr1_src THR1 1k
Rthr0 thr0_src THR0 1k

Xphase SMP LATR AZR R0 R0B E0 E0B R1 R1B R2 R2B TK TKB SH SHB LCK VDD 0 fw_phase
* zero-volt probe on the array's reference, the .ac input
Vrefac VREFA VREF dc 0 ac 1
Xslicer DET REP THR2 THR1 THR0 0 VREFA VREFC ICORE R0 R0B E0 E0B R1 R1B R2 R2B TK TKB SH SHB LCK Q QB
+ VDD 0 fw_slicer
XBq q_load Q VDD 0 sg13g2_buf_1

* In a real amplify phase GP and GN keep their reset level, which leakage would move in a dc
* solution, so 1 GOhm to ICORE holds them there; at 100 kHz that is 180 times GP's own impedance.
Rholdp xslicer.gp ICORE 1g
Rholdn xslicer.gn ICORE 1g

* second bias tree, detector and core, with the core's inputs held at vcm by the analysis input
* Vin, so the first stage's own noise is read input-referred without the reset switches' part
Iref2 0 IREF2 1u
Rref2 IREF2 0 100meg
Xbias2 IREF2 IDET2 ICORE2 VB2 VREF2 VREFC2 VDD 0 fw_bias
Xdet2 RFP2 RFN2 VB2 VB2 IDET2 DET2 REP2 VDD 0 fw_det
Xwells2 DET2 REP2 0 fw_det_wells

Vin GPH ICORE2 dc 0 ac 1
Vgn GNH ICORE2 dc 0
Xcore2 GPH GNH ICORE2 R0 R0B E0 E0B R1 R1B R2 R2B LCK Q2 QB2 VDD 0 fw_core

* probe for the copy of the threshold array (ct_top), which the model places from the netlist
Vct ct_top 0 dc 0 ac 1

* charge held on the sampling caps when the reset and track switches open, as a voltage:
* (xp - GP) - (xn - GN) lands on GP - GN as REP - DET does, so it is input-referred
Eplate held_p 0 xslicer.xsampler.xp xslicer.gp 1
Eheld held held_p xslicer.xsampler.xn xslicer.gn -1

* opposite currents into the input plates, off but in their own .ac run: through the closed short
* they set xp - xn, and GP - GN follows it by the static divider of the drawn block as it is
Iplatep 0 xslicer.xsampler.xp dc 0 ac 0
Iplaten xslicer.xsampler.xn 0 dc 0 ac 0

* unit currents for the record noise's transfer, off but in their own .ac runs
Irecordd DET 0 dc 0 ac 0
Irecordr REP 0 dc 0 ac 0

.nodeset v(Q)=0 v(QB)={vdd} v(Q2)=0 v(QB2)={vdd}
* KLU breaks .noise; rshunt gives GP and GN a dc path once their reset opens
.options sparse rshunt=1e12

.control
set num_threads=1

* 100 kHz is about the record's length; slower noise acts as offset
let f_low = 100e3
let f_high = 10e9
let f_ac = 100e3

op
let vref_mv = v(VREF) * 1000
echo "vref_mv = $&vref_mv"
let vrefc_mv = v(VREFC) * 1000
echo "vrefc_mv = $&vrefc_mv"
let supply = v(VDD)
set supply = "$&supply"

* .noise estimates, the detector and replica at their outputs
noise v(REP, DET) Vin dec 10 $&f_low $&f_high 1
let det_noise_uv = noise2.onoise_total * 1e6
echo "det_noise_uv = $&det_noise_uv"

* first stage at GP - GN, referred by its gain at f_low
noise v(xcore2.o1p, xcore2.o1n) Vin dec 10 $&f_low $&f_high 1
let stage_gain = noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0]
let stage_noise_uv = noise4.onoise_total / stage_gain * 1e6
echo "stage_gain = $&stage_gain"
echo "stage_noise_uv = $&stage_noise_uv"

* the held charge through the real switches, which filter the detector's noise above their
* bandwidth; printed beside the estimate, which gives no credit for that
noise v(held) Vin dec 10 $&f_low $&f_high 1
let sampled_noise_uv = noise6.onoise_total * 1e6
echo "sampled_noise_uv = $&sampled_noise_uv"

* record noise: |held / I|^2 integrated over frequency for a current at DET, then at REP
alter @vrefac[acmag] = 0
alter @irecordd[acmag] = 1
ac dec 20 1e3 $&f_high
let held_det = integ(mag(v(held))^2)
let held_area_det = held_det[length(held_det) - 1]
echo "held_area_det = $&held_area_det"
alter @irecordd[acmag] = 0
alter @irecordr[acmag] = 1
ac dec 20 1e3 $&f_high
let held_rep = integ(mag(v(held))^2)
let held_area_rep = held_rep[length(held_rep) - 1]
echo "held_area_rep = $&held_area_rep"
alter @irecordr[acmag] = 0
alter @vrefac[acmag] = 1

* capacitance of the copy
ac lin 1 $&f_ac $&f_ac
let array_ff = abs(i(Vct)) / (2 * pi * f_ac) * 1e15
echo "array_ff = $&array_ff"

* amplify phase: the plates of the code's bits sit at VSS and the rest at VREF, and GP - GN
* takes the charge of those at VREF over the differential capacitance of GP, less what the GN
* dummies take from their own plate node; signed, so that it falls as bits are set
alter Vazr dc = 0
alter Vlatr dc = 0
alter Vsmp dc = $supply
ac lin 1 $&f_ac $&f_ac
let share_code0 = real(v(xslicer.gp) - v(xslicer.gn))
echo "share_code0 = $&share_code0"
alter Vthr2 dc = $supply
ac lin 1 $&f_ac $&f_ac
let share_code4 = real(v(xslicer.gp) - v(xslicer.gn))
echo "share_code4 = $&share_code4"
alter Vthr0 dc = $supply
ac lin 1 $&f_ac $&f_ac
let share_code5 = real(v(xslicer.gp) - v(xslicer.gn))
echo "share_code5 = $&share_code5"
alter Vthr1 dc = $supply
ac lin 1 $&f_ac $&f_ac
let share_code7 = real(v(xslicer.gp) - v(xslicer.gn))
echo "share_code7 = $&share_code7"

* static divider, VREF still and the plates driven
alter @vrefac[acmag] = 0
alter @iplatep[acmag] = 1n
alter @iplaten[acmag] = 1n
ac lin 1 $&f_ac $&f_ac
let plate_divider = real((v(xslicer.gp) - v(xslicer.gn)) / (v(xslicer.xsampler.xp) - v(xslicer.xsampler.xn)))
echo "plate_divider = $&plate_divider"
.endc
.end
