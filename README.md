# farwake

farwake is an always-on wake-up receiver for 2.4 GHz on-off keying, on IHP SG13G2. The carrier reaches a weak-inversion PMOS envelope detector through a lumped matching network. An autozeroed slicer compares the detector's output with that of a matched replica four times per bit, and a controller correlates the decisions with an 8-bit word at 1 Mb/s, or with the same word Manchester-coded at 500 kb/s, and raises WAKE on a match. The design point is 40 mV peak on each detector input, from 1.08 to 1.32 V and from -20 to 85 C.

The slicer is what sets the design apart. Two rppd-loaded NMOS preamplifier stages store their own output offset on cap_cmim capacitors while their inputs are reset, then drive a StrongARM latch, whose offset is divided by the preamplifier gain. The threshold is a capacitor ratio. A binary cap_cmim array on the slicer's input node steps from VREF to VSS at the start of each amplify phase, so the threshold referred to the detector output is VREF Ct / Cs, whatever the preamplifier gain.

```
 RFP ──┐                       ┌──────── fw_thresh ◄── THR[2:0], RANGE, VREF, VREFC
 RFN ──┤ fw_det   DET ┐        │ GP
       │ (pair +      ├─ fw_sampler ── GP/GN ── fw_core ── Q ──► farwake_ctrl ──► WAKE, DOUT
  VB ──┤  replica) REP┘   (Cs, track,   (preamp 1, C1, preamp 2,       ▲   │
       └───────┘           short)        C2, StrongARM + SR latch)     │   │ SMP, LATR, AZR
 IREF ─► fw_bias ─► VB, VREF, VREFC, IDET, ICORE       ▲               │   ▼
                                                   fw_phase ◄──────────┴─ CLK, RST_N, WORD[7:0], MODE
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| RFP, RFN | analog in | detector gates, driven in antiphase by the matching network |
| IREF | analog in | 1 uA reference current from the bench |
| CLK | in | 4 MHz, one sample per period |
| RST_N | in | asynchronous reset, active low, held low for 10 us or more after VDD and IREF reach their values |
| WORD[7:0] | in | wake-up word, bit 7 sent first |
| MODE | in | 0: the 8-bit word at 1 Mb/s; 1: the same word Manchester-coded at 500 kb/s. A change restarts the decision count |
| THR[2:0] | in | threshold code, 4 is the middle code |
| RANGE | in | threshold range, static: 0 the fine range, 0.756 mV a code at the detector output; 1 the coarse range, 2.249 mV a code, for strong links and nearby interferers |
| WAKE | out | rises on a match and stays high until reset |
| DOUT | out | the latest slicer decision, registered |

## Blocks

Every analog block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. `cells/farwake.spice` is the analog top level (`farwake_afe`), which the benches include together with the controller. The controller is `rtl/farwake_ctrl.sv`. The sizing decks are in `sizing/`. fw_det and fw_slicer (the sampler, the threshold array and the core drawn as one block) are drawn (see Layout), and every bench that instantiates them simulates their extracted netlists. fw_bias and fw_phase are simulated from their schematics, and so is fw_sampler in the switch bench, whose figures are resistances that a capacitance extraction does not change.

| Block | Contents |
|---|---|
| fw_bias | NMOS diode for IREF, mirrors to the detector (IDET) and the slicer core (ICORE, 1 uA), VB for the detector gates, VREF = 1 uA x 75 kOhm rppd, and a leg of its own for VREFC = 1 uA x three of VREF's rppd units, decoupled to VREF's 76 ns time constant |
| fw_det | sg13_lv_pmos source-coupled pair (38 um / 2.1 um a device, inversion coefficient 0.07) on RFP/RFN with its n-well on DET, identical replica with output REP, 0.5 uA PMOS tails, rhigh gate bias of 200 kOhm, 4 um hold caps; the n-wells' junction to the substrate is added by every deck from `benches/det_wells.inc`, because the extraction does not give it |
| fw_sampler | 428 fF sampling caps (two 11.9 um cap_cmim halves a side, top plate on GP and GN), transmission-gate track switches from DET and REP and a short switch between the input plates, each three 0.5 um / 0.5 um NMOS fingers beside three 1 um / 0.3 um PMOS fingers, sized for DET near mid-supply at 1.08 V, slow and cold (track_switch_range under Results) and for the settling of the doubled caps |
| fw_thresh | binary array of 4.2 fF cap_cmim units (1.61 um) on GP, selected by THR, and a dummy array on GN whose plates hang on a fourth plate driver whose bit is never set; RANGE passes VREF or VREFC to the plate drivers through one NMOS switch each |
| fw_core | GP/GN reset to VCM and one equalising switch, two rppd-loaded NMOS stages (270 kOhm, 4 uA tails; the second pair 3 um / 0.3 um for a larger C1 divider), C1 and C2 of 100 fF with resets to VCM and VCML, StrongARM latch and SR latch; VCM and VCML are made here, beside the devices that they track |
| fw_slicer | fw_sampler, fw_thresh and fw_core, the block that is drawn, so that GP and GN are extracted whole |
| fw_phase | orders the switch edges from the controller's three phase requests with long-channel delay taps |
| farwake_ctrl | phase requests, 64-sample decision window, a vote on the two newest samples of each group of four, correlator against WORD at every sample in either mode, MODE synchroniser, WAKE |

The controller's phase requests are each the XOR of two flops clocked on opposite edges, so no request can glitch. fw_phase releases the GP/GN reset (the sampling instant), the C1 reset, the C2 reset and the track switches in that order at the rising edge, at least 1 ns apart, then closes the short switch and steps the threshold array. The latch regenerates at the falling edge, and autozero starts 5 to 6 ns after it.

No block contains a feedback amplifier or a self-biased loop. Every current is a mirror of IREF and the preamplifiers are open loop with resistor loads, so no stability figure applies and no start-up circuit is needed. The bias tree still settles over several microseconds after power-up, which sets the reset hold under Pins.

## Word modes

With MODE low the controller compares the votes of the last eight groups of four samples with WORD, and a word is 8 us of on-off keying at 1 Mb/s. With MODE high each bit of WORD, bit 7 first, is sent as two chips of 1 us, a one as carrier then none and a zero as none then carrier, so a word takes 16 us at 500 kb/s. The analog blocks, the clock and the four samples a chip do not change. The word 0xB4 in each mode:

```
 WORD bit      7     6     5     4     3     2     1     0
 value         1     0     1     1     0     1     0     0
 MODE 0      ▀▀▀▀▀ _____ ▀▀▀▀▀ ▀▀▀▀▀ _____ ▀▀▀▀▀ _____ _____      1 us a bit
 MODE 1      ▀▀ __ __ ▀▀ ▀▀ __ ▀▀ __ __ ▀▀ ▀▀ __ __ ▀▀ __ ▀▀      1 us a chip
```

In Manchester mode the controller keeps 64 decisions and votes each chip on two samples of its group of four, as it votes a bit in the 8-bit mode. A bit reads only when its two chip votes differ, and its value is the first chip's vote. A (1, 1) or (0, 0) pair never matches, so a constant carrier or a slicer stuck at either level cannot wake the receiver. No match is accepted before 64 decisions have been taken, or 32 in the 8-bit mode. A change of MODE, synchronised to CLK, restarts that count, so the correlator reads no decision from before the change. The window itself is not cleared, because the count already keeps its old content out of every match.

A few words should not be used in Manchester mode. 0x00 and 0xFF are one chip apart, so 0x00 sent wakes a receiver set to 0xFF, and a 500 kHz on-off carrier matches both. A 250 kHz on-off carrier matches 0x55 and 0xAA. Read one chip late, a word gives valid bits only where its neighbouring bits are equal, so no other pair of words can wake each other. In the 8-bit mode a constant carrier matches 0xFF, and WORD = 0x00 wakes with no carrier at all.

## Threshold ranges

THR sets the threshold code and RANGE the range. Both ranges step the same binary array on GP: the fine range from VREF and the coarse range from VREFC, a leg of its own of three times VREF's resistance, so the coarse step is three times the fine one at every corner. RANGE is a static pin. The coarse range serves strong links and nearby interferers, where the detector steps far beyond the fine range's 5 mV.

| THR | Fine range, tt | Coarse range, tt |
|---|---|---|
| 0 | 0 | 0 |
| 1 | 0.825 mV | 2.241 mV |
| 2 | 1.577 mV | 4.523 mV |
| 3 | 2.265 mV | 6.814 mV |
| 4 | 3.144 mV | 9.089 mV |
| 5 | 3.845 mV | 11.254 mV |
| 6 | 4.629 mV | 13.591 mV |
| 7 | 5.415 mV | 15.873 mV |

The table gives each code's flip less the code-0 flip in the slicer's transient at tt, nominal, measured by `make codes` on commit 71d8177 (extracted slicer block): 0.773 mV a code in the fine range and 2.264 mV in the coarse range, with largest step errors of +0.106 mV (from code 3 to 4) and -0.100 mV (from code 4 to 5), which the design notes discuss. The model's block runs give 0.699 to 0.807 mV and 2.097 to 2.420 mV a code over the three corners (datasheet, the sign-off run below).

## Layout

Three blocks are drawn, each by a short KLayout script that places the kit's PCells and draws its own wires (`make gds` writes `build/gds/`, which is not committed). The scripts share the layer table, boxes, via stacks, labels and PCell placement from `layout/drawing.py`. Magic extracts capacitance only.

`layout/fw_core.py` draws the core. Each stage stands about its own axis: its input pair split into four fingers a side as `dummy a b b a dummy b a a b dummy` in one row, its reset switches in an NMOS and a PMOS row below. The input gates land on two straps, Metal1 below and Metal2 above, which change places at the axis, so the switches and the pair meet both nets alike. C1 and C2 are each a common centroid of four halves, with Metal4 of the top plate's net under each bottom plate. The four load resistors stand in the order o1p, o2n, o2p, o1n, and every matched device carries its current in one direction. GP and GN leave as short equal stubs beside the first pair.

`layout/fw_slicer.py` draws the slicer block around the core: the four halves of the sampling caps in two columns, GP's upper left and lower right, with the two rows of threshold units between them, each unit tabbed to the sampling cap of its own net. GP and GN cross once at the centre with both paths one length, and each sampling cap's top plate is framed by TopMetal1 of its own bottom plate. The sampler's switches stand side by side on the left, and the plate drivers and gating cells beside the array. This arrangement was chosen over separate leaves because the sampling caps, the units and the core's input share GP and GN, which are then extracted whole, with their coupling to each other.

`layout/fw_det.py` draws the detector: four n-wells in the order DET, REP, REP, DET, each holding half of its pair's fingers with gates in the order p, n, n, p, so both pairs share one centroid and each well sits on its own output. The tails and their diode share one well, sources on one side, and the four rhigh bias resistors stand as b a a b between grounded dummies in one current direction.

![fw_slicer layout](doc/fw_slicer_layout.png)

![fw_det layout](doc/fw_det_layout.png)

Each drawn block has a configuration of kind analog: `signoff/fw_core.toml` (the core alone, its gain from GP - GN to the latch, and a planted layout fault), `signoff/fw_slicer.toml` (the slicer block, its gain and divider from REP - DET) and `signoff/fw_det.toml` (the detector, its step on its own pins, and a planted layout fault). Each requires zero errors in the kit's DRC deck and an LVS match. `scripts/kit_rules.py` measures two more of the kit's rules on each GDS: every part of an N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines.

## Benches

The benches are plain ngspice decks in `benches/`, except the whole-circuit records, the model, the agreement bisection, the controller's flow and the rule measurement, which are commands. Signals, the clock and IREF reach the circuit through a source impedance with real edges, and each block is loaded by its next stage or by a stand-in of it. The whole-circuit records with noise (word, quiet, manchester and jam, all run by `benches/word.py`) inject a seeded Gaussian noise current at DET and REP in 5 ns steps (`benches/record_noise.inc`), so that a threshold error shows as one-decisions. Each run sizes the current at its own corner: the model's held-slicer deck gives that corner's .noise estimate at the slicer input and the .ac transfer from a current at DET and REP to the charge held on the sampling caps, and the current is chosen to put the estimate on the caps. The agreement records leave the noise out.

| Bench | Record | Figures |
|---|---|---|
| rf | fw_bias and fw_det behind the 2.4 GHz matching network (inductors of Q 15), 40 mV peak on each pin from 0.1 us to 0.8 us, set by an .ac run and trimmed on a 150 ns trial, then 0.2 us without carrier | step_mv, tau_ns (attack), tau_decay_ns |
| detmatch | fw_bias and fw_det, no carrier, with mismatch | offset_mv (REP - DET) |
| slicer | the slicer with its detector and bias, no carrier, real phases; a successive approximation on the replica's gate bias inside one transient finds the flip at code 0 to 18 uV, at code 4 to 36 uV, and at code 4 of the coarse range to 110 uV, and ends when all three are found (40 clocks before it fails); sn - rn and Q - QB are copied through tanh sources onto 1 pF each, so that the step control follows both latches as they part | offset_mv, offset_raw_mv (referred to REP - DET through the measured sampler divider), threshold_mv, threshold_coarse_mv, coarse_ratio (the coarse flip over the fine one, both less the code-0 flip) |
| switch_ron | fw_bias, fw_det and the sampler, tracking; 1 nA into each input plate, then the short alone, first at the detector's operating point, then with DET and REP driven together from 0.25 to 0.85 V in 10 mV steps | track_det_kohm, track_rep_kohm, short_kohm at the operating point; track_worst_kohm, short_worst_kohm and the level of each worst (track_worst_v, short_worst_v) over the sweep |
| core_gain | the slicer with its detector and bias, real phases, a zero-input period and a 1 mV period at REP - DET, read through the sampler, both stages and C1 and C2 to the latch inputs | cs_divider, gain_one, gain_two, gain_total |
| word | the rf record at this corner, then 100 MHz trials on a detector copy until its step matches within 0.3%, the record noise sized at this corner, then the whole circuit with the controller in Icarus: 1.09 us of autozero, two carrier-free bits, the word 0xB4 with bit edges 90 ns after a clock edge, and 1 us of tail; the carrier reaches the pins through 1.1 kOhm and the network's 201 fF series capacitance | wake, bit_errors, record_noise_uv |
| quiet | the same record with no carrier | wake, ones |
| manchester | the word record with MODE high: 2 us without carrier, the 16 chips of 0xB4 and 1 us of tail (20.09 us) | wake, bit_errors |
| jam | the Manchester record with WORD = 0xFF and a constant carrier at 40 mV-equivalent from the start | wake, ones |
| coarse | the word record with RANGE high through the top level's pin: two carrier-free bits, 0xB4 at 30 mV-equivalent, whose step lies between the two middle codes' thresholds, two carrier-free bits, then 0xB4 at 80 mV-equivalent, each amplitude calibrated as the word record's (22.09 us) | reject_wake (the flag before the second word's last bit), reject_ones, wake, bit_errors (the second word and the two bits before it) |
| current | the whole circuit with the controller as the kit's transistor cells, MODE high, no carrier, averaged over the four clock periods from 1.25 to 2.25 us; IREF's 1 uA is counted as supply current | idd_ua |
| model | the model's block runs at this corner (`benches/model_det.sp`: detector steps at 15, 25, 40 and 60 mV in one 2.4 GHz run with the carrier's start and stop; `benches/model_slicer.sp`: VREF, the threshold array's shares of GP - GN at codes 0, 4, 5 and 7 and the held divider from the input plates by .ac, .noise of the detector and the first stage, and of the charge held on Cs; `benches/slicer.sp`, nominal and searching code 0 alone, for the divider that its transient measures), then `model/farwake_model.py` on 10,000 fixed-seed words in each mode | missed_words, false_wakes_per_min, sensitivity_mv, their manchester_ forms, manchester_worst_part_false_wakes_per_min, divider_error_pct, the lowest codes, and the parameters |
| agreement | the model's block runs at tt and its smallest detected amplitude on the two-bit record, the rf record at that amplitude, 100 MHz trials to match its step, then six noise-free two-bit records of the whole circuit (3.51 us each), stepping 20% from the prediction until detected and missed amplitudes bracket the threshold, then halving | error_pct, model_mv, transistor_mv |
| ctrl, ctrlreset | self-checking Icarus bench of the controller against its own reference model, and a reset test that counts unknown outputs | failures, unknown_outputs |
| flow | `flow/run.sh`: the kit's stock OpenROAD flow on `rtl/farwake_ctrl.sv` (`flow/config.mk`, `flow/constraint.sdc`), 250 ns clock with a 5% derate, timed and repaired at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners; `scripts/flow_figures.py` reads the flow's own metrics | route_violations, worst_slack_slow_ns, worst_slack_fast_ns |
| rules, rules_slicer, rules_det | `scripts/kit_rules.py` on the GDS of the drawn core, slicer block and detector: N+ areas outside a well farther than 20 um from a substrate tie (LU.b), and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines | lu_b_violations, wide_space_violations |
| core_gain (in `signoff/fw_core.toml`) | the extracted core between its real neighbours, a zero-input period and a 1 mV period, from GP - GN to the latch inputs | gain |
| slicer_gain (in `signoff/fw_slicer.toml`) | the extracted slicer block with the bias tree, detector and phase generator from their schematics, as core_gain | cs_divider, gain_total |
| det_step (in `signoff/fw_det.toml`) | the extracted detector with the bias tree, 40 mV peak at 2.4 GHz in antiphase on RFP and RFN through 1 nF, DET and REP loaded with the sampling caps, 1 us | step_mv |

The word and manchester benches read each registered decision on DOUT one period after its sample. Every decision whose sample lies 150 ns or more after the edge of its bit (or chip) is counted against what was sent, over the lead-in and the word, and bit_errors is the number that differ. Each sample is placed in a bit by its time, so a clock off 4 MHz, which gives a bit three or five samples, is counted as it comes. The decisions are also replayed through the controller's window, votes and correlator, and the bench prints the alignment at which the correlator first matched and the votes that it compared, apart from the count. The carrier-free and jam records count their one-decisions.

## Model

`model/farwake_model.py` predicts what the transistor records are too short to show. Its detector step follows k n UT ln I0(A / n UT), fitted to steps simulated at 15, 25, 40 and 60 mV, with first-order attack and decay time constants from the carrier's start and stop in the same run. The threshold is VREF Ct / Cs, from an .op and .ac of the slicer held in its amplify state, scaled by the static divider over the divider that the slicer's transient measures, because the signal reaches GP - GN through the sampler as it settles while the array's step is a settled charge share. The noise at the slicer input is the .noise estimate of the detector and the first stage with kT/C of the GP/GN release added by formula. Each word is received by a part drawn from one Gaussian offset of 0.72 mV sigma, the root sum of squares of the specification's offset and detector-to-replica limits, in both signs. Each sample compares envelope, offset and noise with the threshold, and the decisions pass through the controller's window, votes and correlator as the RTL has them, in either mode. The model bench runs its three block decks at each corner through signoff's netlists, so fw_core is extracted there too, and then receives 10,000 fixed-seed words at random bit phases in each mode. For both modes it also prints the lowest threshold code whose false-wake rate stays at one a minute or less for the worst part within 3 sigma of the offset spread, and the sensitivity at that code, under the specification's spread and under the measured one. `doc/datasheet.rst` gives the equations and the predictions.

## Results

Every figure below comes from the sign-off run of 2026-12-26 (`.ci/run` on a clean clone of commit 71d8177 with an empty HOME, which runs `signoff run` on `signoff/farwake.toml`, `signoff/fw_core.toml`, `signoff/fw_det.toml` and `signoff/fw_slicer.toml`), in which every configuration ended in SIGNOFF PASS. The run of commit 166a790, whose layout scripts draw the same GDS through a shared module, gave every figure of `farwake.toml` the same. Rows marked extracted simulate the extracted netlists (capacitance only) of every drawn block that their bench holds: the slicer block fw_slicer (sampler, threshold array and core), the detector fw_det, and fw_core where a bench holds the core alone. fw_bias and fw_phase come from their schematics, which carry junction areas and estimated wire loads. Rows marked schematic use no drawn block. signoff's own spec table labels every row of `farwake.toml` 'schematic', which is a fault of the tool recorded in `signoff/pending`; this column is the project's.

| Row | Limit | Result | Netlist | Corners and samples |
|---|---|---|---|---|
| wake_typical, wake | flag raised | raised in each run, at 10.75 us of the 12.09 us record | extracted | tt, slow, fast |
| bit_errors | 0 | 0 of the 40 decisions counted; the correlator matched on samples 1 and 2 of each bit | extracted | tt, slow, fast |
| asleep | no wake | no wake | extracted | tt, slow, fast |
| asleep_ones (project row) | 0 | 0 of the 43 decisions that the controller took | extracted | tt, slow, fast |
| detector_step | 8 to 13 mV | 10.85, 12.45 and 9.31 mV | extracted | tt, slow, fast |
| detector_match | sigma 0.4 mV or less | 0.225 mV | extracted | tt, 40 samples |
| offset | sigma 0.6 mV or less | 0.179 mV | extracted | tt, 40 samples |
| threshold | 1.0 to 5.0 mV in every run | 2.58 to 3.56, 2.61 to 3.85 and 2.35 to 3.43 mV (tt, slow, fast) | extracted | tt, slow, fast, 40 samples each |
| threshold_coarse (project row) | 6.0 to 12.0 mV in every run | 8.43 to 9.53, 8.74 to 10.08 and 8.00 to 8.99 mV (tt, slow, fast) | extracted | tt, slow, fast, 40 samples each |
| coarse_step_ratio (project row) | 2.7 to 3.3 | 2.891 | extracted | tt, nominal |
| supply_current | 60 uA or less | 26.4 uA, MODE high | extracted | tt |
| supply_current_budget (project row) | 30 uA or less | 26.4 uA, MODE high | extracted | tt |
| manchester_wake (project row) | flag raised | raised at 18.75 us of the 20.09 us record | extracted | tt |
| manchester_bit_errors (project row) | 0 | 0 of the 72 chip decisions counted; matched on samples 1 and 2 of each chip | extracted | tt |
| manchester_jam (project row) | no wake | no wake | extracted | tt |
| manchester_jam_ones (project row) | 90% or more of the decisions taken | 100%, 75 of 75 | extracted | tt |
| coarse_reject (project row) | no wake through the first word | no wake, and no one-decision, on 0xB4 at 30 mV-equivalent (a 6.27 mV step) with RANGE high | extracted | tt |
| coarse_wake, coarse_bit_errors (project rows) | flag raised, 0 | raised at 20.75 us on 0xB4 at 80 mV-equivalent, 0 of 40 decisions counted | extracted | tt |
| track_switch (project row) | 80 kOhm or less | 2.7, 8.3 and 2.5 kOhm at the detector's operating point | schematic (a resistance, which the capacitance extraction does not change) | tt, slow, fast |
| track_switch_range, short_switch_range (project rows) | 40 kOhm or less | 3.2, 9.2 and 2.7 kOhm for each, the worst with DET and REP from 0.25 to 0.85 V | schematic | tt, slow, fast |
| divider_match (project row) | within 2% | -0.34, -0.99 and -0.35% | model, extracted | tt, slow, fast |
| gain_to_latch (project row) | 36 or more | 43.5, 46.8 and 37.6 | extracted | tt, slow, fast |
| sampler_divider (project row) | 0.85 or more | 0.861, 0.862 and 0.857 | extracted | tt, slow, fast |
| logic_bench | 0 failures | 0 of 636 records | RTL | |
| logic_reset | 0 unknown outputs | 0 of 332 checks | RTL | |
| latchup_ties, wide_metal_space and their _slicer and _det forms (project rows) | 0 | 0 on each of the three GDS files | drawn blocks | |
| preamp_gain (project row, `fw_core.toml`) | 36 or more | 50.6, 54.2 and 43.8 | extracted | tt, slow, fast |
| slicer_gain, slicer_divider (project rows, `fw_slicer.toml`) | 36 or more, 0.85 or more | 43.5, 46.8 and 37.6; 0.861, 0.862 and 0.857 | extracted | tt, slow, fast |
| pin_step (project row, `fw_det.toml`) | 8 to 13 mV | 10.57, 12.11 and 9.09 mV | extracted | tt, slow, fast |
| fw_core, fw_slicer and fw_det drc, lvs | zero errors, a match | zero errors in each; 62, 122 and 13 devices matched with 16, 26 and 9 ports | drawn blocks | |
| model_yield | 10 of 10,000 or fewer | 1, 0 and 1 | model, extracted | tt, slow, fast |
| model_false_wakes | 1 a minute or fewer | 7.3e-11, 3.9e-10 and 4.8e-9 | model, extracted | tt, slow, fast |
| manchester_yield (project row) | 10 of 10,000 or fewer | 0, 0 and 1 | model, extracted | tt, slow, fast |
| manchester_false_wakes (project row) | 1 a minute or fewer | 2.2e-29, 6.4e-28 and 9.7e-26 | model, extracted | tt, slow, fast |
| manchester_worst_part_false_wakes (project row) | 1 a minute or fewer | 1.6e-25, 3.9e-35 and 4.8e-14 at the middle code, the part 3 sigma toward more ones | model, extracted | tt, slow, fast |
| model_agreement | 15% or less | 4.19% (21.03 mV from the model, 21.95 mV from the transistor records) | model and extracted | tt |
| flow_routing | 0 | 0 | OpenROAD, routed | |
| flow_slack_slow, flow_slack_fast | 0 ns or more | 0.265 and 0.112 ns, both hold | OpenROAD, routed | Liberty slow and fast, 5% derate |

The same run printed these figures that gate nothing: the offset stretch row (0.3 mV) is met with 0.179 mV, and the model's sensitivity stretch row (25 mV) is missed with 29.2, 27.5 and 31.4 mV at tt, slow and fast. The offset after autozero has a sigma of 0.231 and 0.187 mV at slow and fast over the same 40 samples, and the offset before autozero, referred to REP - DET, a sigma of 4.89 mV at tt (extracted). The detector's attack time constant (tau_ns) is 48.0, 44.4 and 54.6 ns and its decay time constant 50.4, 46.9 and 57.4 ns at tt, slow and fast (rf bench, extracted detector), with the sampling caps on DET and REP throughout. The 100 MHz carrier that matches the 2.4 GHz step at 40 mV peak through the network's 201 fF series capacitance is 93.7, 93.0 and 94.8 mV a pin. The model's block runs give a threshold of 3.09, 3.30 and 2.87 mV at the middle code, 9.26, 9.91 and 8.62 mV at the coarse middle code, where no word of 10,000 at 80 mV is missed and the sensitivity is 42.8, 40.9 and 45.2 mV, and a noise of 387, 398 and 417 uV rms at the slicer input, a .noise estimate with kT/C by formula, and the records inject 16.1, 18.5 and 16.8 nA at DET and REP to carry it. The .noise of the charge held on Cs alone, through the real switches, is 208, 201 and 220 uV. The drawn blocks measure 14,002 um2 with 560 fF of extracted wiring (fw_slicer, of which the core takes 5,745 um2 and 400 fF) and 2,327 um2 with 204 fF (fw_det), and the controller takes 217 cells (5,206 um2, 77 flip-flops) in the flow. All six planted faults were caught: the bias leg that feeds the detector's tails typed four times too wide (detector_step, 7.40 to 8.05 mV, under 8 mV at tt and fast), a controller voting on the wrong pair of samples (logic_bench, 287 failures), VREF's resistor typed with the coarse leg's three units, which takes the model's middle code to about 9 mV and makes it miss 15 to 3,811 words (model_yield), the sampler's track and short gates typed as the minimum devices that they were before the repair (386 kOhm at slow in the switch sweep, track_switch_range), a latch cross-coupling wired to its own drain in the core's layout (lvs of fw_core), and the replica's wells tied to DET in the detector's layout (lvs of fw_det).

The model's lowest threshold code whose false-wake rate stays at one a minute or less, for the worst part within 3 sigma of the offset spread, and the sensitivity at that code (model bench, the same run):

| Mode | Offset spread | Lowest code, tt, slow, fast | Sensitivity at that code, tt, slow, fast |
|---|---|---|---|
| 8-bit | 0.72 mV (the specification's limits) | 4, 4, 4 | 29.0, 27.3, 31.2 mV |
| Manchester | 0.72 mV | 4, 3, 4 | 29.4, 26.4, 31.7 mV |
| 8-bit | 0.362 mV (measured) | 3, 3, 3 | 23.9, 22.6, 25.7 mV |
| Manchester | 0.362 mV | 2, 2, 2 | 22.0, 20.7, 24.2 mV |

The measured spread is the root sum of squares of the slicer's offset sigma (0.225 mV) and the detector's mismatch sigma (0.284 mV) in the sign-off run that preceded the Manchester mode. The Manchester mode allows one code less than the 8-bit mode at slow under the specification's spread and one less at every corner under the measured one. One false wake a minute needs a one-probability of 0.32 or less a sample in the Manchester mode against 0.09 in the 8-bit mode, and a constant carrier or a stuck slicer never wakes it.

Runs outside the sign-off, each with `signoff sim` and each made before the gain lever and the drawn front end, so on the first drawn core with the other blocks from their schematics (none has been run on the present design): the latch resolves in about 0.75 ns at slow (`sizing/latch_delay.sp`), and autozero starts 5.1 to 6.2 ns after the strobe (`benches/core_phase_timing.sp`). At 1.08 V, slow and cold, the reset switch at VCM measures 72 kOhm (`benches/core_switch_ron.sp`). Each is a schematic figure. The noise deck (`signoff sim sweeps/design.toml noise`, tt, extracted) predicts 291.8 uV on the sampling caps from 10 nA at DET and REP in 5 ns steps by the .ac transfer that the records use, and a 50 us transient of the same currents gives 288.5 uV. A word record with the bit edges 240 ns after a clock edge (`signoff sim sweeps/design.toml word_late`, tt, extracted) woke at 11.00 us with no wrong decision among the 30 counted, each bit's first sample lying 10 ns after its edge, and the correlator matched on samples 2 and 3. `make crossings` ran every block's shortest bench at the four crossings of the specification's ranges, and `make manchester` ran the Manchester and constant-carrier records at slow and fast (figures in the design notes). The controller as kit cells draws 8.26 uA of the supply current at tt with MODE high, against 4.69 uA for the 8-bit controller before the mode was added (`tests/cases/ctrl_gates.sp`).

## Running

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog, Yosys with read_slang, KLayout, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with numpy, and `signoff`, the project's sign-off tool. Two commands do all set-up on a fresh machine:

```
make word     # the word record at typical, printing WAKE and the bit decisions
make test     # the project's own tests, as CI runs them
```

`make all` builds the controller's views and draws the core into `build/gds/fw_core.gds`. `make signoff` runs `signoff run` on each configuration in `signoff/` (`farwake.toml` for every row, corner and mismatch sample, `fw_core.toml` for the drawn core), and `CORNER=slow make word` runs the word record at another corner. `make flow` takes the controller through the OpenROAD flow into `build/flow`, and `make plots` redraws the datasheet's plots from the last sign-off run (it installs matplotlib into the build's virtual environment). CI (`.ci/run`) builds everything from source, runs the whole sign-off on both configurations, prints `signoff/pending` and runs `make test`.

Runs outside CI have make targets or configurations of their own in `sweeps/`, so that CI does not run them. `make manchester` runs the Manchester and constant-carrier records at slow and fast. `make coarse` runs the coarse record at slow and fast, and at tt with RANGE low. `make codes` runs the slicer's search at every code of both ranges at tt, nominal, and prints each range's step and worst step error (`scripts/codes.py`). `make crossings` runs the rf, switch, slicer, model, word and carrier-free benches at the crossings of the specification's ranges, and `signoff sim sweeps/design.toml BENCH` runs the noise deck, the slicer core's switch, phase and injection runs and the word record with late bit edges.

## Sign-off

Only a last line of SIGNOFF PASS from `signoff` is signed off. In the sign-off run above `farwake.toml`, `fw_core.toml`, `fw_slicer.toml` and `fw_det.toml` all ended in SIGNOFF PASS, and every row, cell and fault of the specification is built and met. `signoff/pending` holds three rows of the project's own. The model's sensitivity misses the 25 mV stretch goal, which gates nothing. Two rows starting with 'tool:' record faults of signoff itself: its extraction around the shorted dummy switches, for which the slicer's nominal offset on the extracted block stands in, and its netlist label, which calls every figure of `farwake.toml` schematic while the drawn blocks are simulated extracted, for which the netlist column of the results above stands in.

The datasheet (`doc/datasheet.rst`) gives every figure with the run that made it. Its plots are made by `make plots` from the last sign-off run.

## CPU time

Each ngspice run uses one thread, and signoff runs the runs of every bench in parallel on all cores. The whole CI run, `time .ci/run` on a clean clone with an empty HOME, was measured on one 8-core machine of this kind on 2026-12-26, in back-to-back pairs with no other work on the machine, for commit 55bbda7, which came before the cheaper runs described in the design notes, and for this design:

| CI run | Wall time | User time |
|---|---|---|
| first pair, commit 55bbda7 | 22.0 min | 113.1 CPU-minutes |
| first pair, commit 40127a5 | 13.2 min | 71.1 CPU-minutes (63% of the former) |
| second pair, commit 214094b | 13.8 min | 76.3 CPU-minutes |
| second pair, commit 55bbda7 | 21.5 min | 108.9 CPU-minutes (the former is 70% of this) |
| third pair, commit 4e07697 | 12.8 min | 66.3 CPU-minutes |
| third pair, commit 55bbda7 | 23.2 min | 115.0 CPU-minutes (the former is 58% of this) |
| commit d61ba5d, with the coarse range | 16.1 min | 83.7 CPU-minutes |
| commit 581dfb7, the same code with later documents | 16.5 min | 87.0 CPU-minutes |
| commit 248c4b2, the drawn slicer block and detector (one slicer run stopped, rc 1) | 17.7 min | 91.6 CPU-minutes |
| commit 0d254c3, the same with the slicer runs' settings of the design notes (one slicer run stopped, rc 1) | 18.5 min | 97.0 CPU-minutes |
| commit 71d8177, the latches' step-control copies in the slicer runs (rc 0) | 17.6 min | 91.2 CPU-minutes |
| commit 166a790, the same benches with the layout scripts' shared drawing module and later documents (rc 0) | 19.4 min | 98.6 CPU-minutes |
| commit 1096857, the same benches with later documents and comments (rc 0) | 18.5 min | 97.5 CPU-minutes |

Commits 40127a5 and 214094b differ only in one test. Commit 4e07697 adds the slicer's step control of trtol 14, which took the slicer's 120 runs from 33 to 29 CPU-minutes. Commit d61ba5d adds the coarse range: a third search in every slicer run and a nominal run at tt for the coarse step ratio, and the coarse record at tt. The same code took 5 to 7% more or less time from run to run, in every bench alike, so the third pair's 58% lies below two thirds by more than that spread. The drawn blocks add their own three configurations (DRC, LVS, extraction and a short bench at three corners each, about 2 CPU-minutes together) and the extracted sampler and threshold array in every bench that holds the slicer. The user time stays under 100 CPU-minutes and the wall time under 30 minutes in every run. The last three runs simulated the same benches with the same figures, and the second took 5 to 15% longer in every bench (file times) than the first, so it had 1% to spare where the first had 9% and the third 2.5%. Their slicer runs take about 6% more Newton iterations a clock period with the latches' copies, the 10 ns step ceiling included (design notes); trtol 20, which would save 16%, stopped a run again. Commits 248c4b2 and 0d254c3 differ by 5.4 CPU-minutes (6%), within the 5 to 7% by which the same code varied from run to run.

Machines of this kind differ about twofold in speed: commit 55bbda7 took 38.2 minutes and 213 CPU-minutes on a slower one. On 2 cores the runs queue, so the wall time comes to about half the user time, about 46 to 50 minutes for commits 71d8177 and 166a790 on a machine like the one above and about 85 minutes on the slower one, against CI's stop at 120 minutes.

The times of the benches below are wall-clock times of single runs in the run of commit d61ba5d, read from the run folders' file times, with fw_core extracted; in the run of commit 71d8177 a slicer run took 22.9 s on average (46.3 CPU-minutes for the 121), the model bench 106 to 112 s and the rf bench 33 to 36 s. With all cores loaded a run takes longer than alone.

| Bench | Runs | One run | CPU minutes |
|---|---|---|---|
| slicer | 121 | 18.4 s | 37.2 |
| word | 3 | 132 s | 6.6 |
| model | 3 | 107 s | 5.3 |
| current | 1 | 268 s | 4.5 |
| quiet | 3 | 86 s | 4.3 |
| jam | 1 | 259 s | 4.3 |
| coarse | 1 | 260 s | 4.3 |
| agreement | 1 | 252 s | 4.2 |
| manchester | 1 | 213 s | 3.5 |
| rf | 3 | 28 s | 1.4 |
| flow | 1 | 65 s on 2 threads | 2.2 |
| core_gain | 3 | 13 s | 0.6 |
| detmatch | 40 | 0.4 s | 0.3 |
| ctrl, ctrlreset, rules, switch_ron | 1 or 3 each | 0.1 to 5 s | 0.1 |
| fw_core.toml (DRC, LVS, extraction, gain at three corners) | 1 | 25 s | 1 |
| planted faults | 5 | as their benches (rf, model and switch_ron at three corners) | 5.9 |

A slicer run searches code 0, code 4 and the coarse code 4 in 13.4, 15.2 and 15.2 clock periods on average at tt, slow and fast, and 19 clocks at most with the first one, and takes 18.4 s with all cores loaded. Before the coarse range it searched code 0 and code 4 in 11 to 12 periods and took 14.5 s, against 18 periods and 30 s for the search of commit 55bbda7. The record benches' times include their calibration at 2.4 GHz (about 30 s) and the held-slicer deck that sizes their noise (about 6 s). The model bench's time includes a nominal slicer run of code 0 alone for its divider, and the agreement bench's includes the model's block runs and its calibration before four records of about 25 s.
