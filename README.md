# farwake

farwake is an always-on wake-up receiver for 2.4 GHz on-off keying, on IHP SG13G2. The carrier reaches a weak-inversion PMOS envelope detector through a lumped matching network. An autozeroed slicer compares the detector's output with that of a matched replica four times per bit, and a controller correlates the decisions with an 8-bit word at 1 Mb/s and raises WAKE on a match. The design point is 40 mV peak on each detector input, from 1.08 to 1.32 V and from -20 to 85 C.

The slicer is what sets the design apart. Two rppd-loaded NMOS preamplifier stages store their own output offset on cap_cmim capacitors while their inputs are reset, then drive a StrongARM latch, whose offset is divided by the preamplifier gain. The threshold is a capacitor ratio. A binary cap_cmim array on the slicer's input node steps from VREF to VSS at the start of each amplify phase, so the threshold referred to the detector output is VREF Ct / Cs, whatever the preamplifier gain.

```
 RFP ──┐                       ┌──────── fw_thresh ◄── THR[2:0], VREF
 RFN ──┤ fw_det   DET ┐        │ GP
       │ (pair +      ├─ fw_sampler ── GP/GN ── fw_core ── Q ──► farwake_ctrl ──► WAKE, DOUT
  VB ──┤  replica) REP┘   (Cs, track,   (preamp 1, C1, preamp 2,       ▲   │
       └───────┘           short)        C2, StrongARM + SR latch)     │   │ SMP, LATR, AZR
 IREF ─► fw_bias ─► VB, VREF, IDET, ICORE              ▲               │   ▼
                                                   fw_phase ◄──────────┴─ CLK, RST_N, WORD[7:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| RFP, RFN | analog in | detector gates, driven in antiphase by the matching network |
| IREF | analog in | 1 uA reference current from the bench |
| CLK | in | 4 MHz, one sample per period |
| RST_N | in | asynchronous reset, active low |
| WORD[7:0] | in | wake-up word, bit 7 sent first |
| THR[2:0] | in | threshold code, 0.75 mV a step at the detector output, 4 is the middle code |
| WAKE | out | rises on a match and stays high until reset |
| DOUT | out | the latest slicer decision, registered |

## Blocks

Every analog block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. `cells/farwake.spice` is the analog top level (`farwake_afe`), which the benches include together with the controller. The controller is `rtl/farwake_ctrl.sv`. The sizing decks are in `sizing/`. fw_core is drawn (see Layout), and every bench that instantiates it simulates its extracted netlist. The other blocks are simulated from their schematics.

| Block | Contents |
|---|---|
| fw_bias | NMOS diode for IREF, mirrors to the detector (IDET) and the slicer core (ICORE, 1 uA), VB for the detector gates, VREF = 1 uA x 75 kOhm rppd |
| fw_det | sg13_lv_pmos source-coupled pair (38 um / 2.1 um a device, inversion coefficient 0.07) on RFP/RFN with its n-well on DET, identical replica with output REP, 0.5 uA PMOS tails, rhigh gate bias of 200 kOhm |
| fw_sampler | 214 fF cap_cmim sampling caps, transmission-gate track switches from DET and REP, a short switch between the input plates |
| fw_thresh | binary array of 2.1 fF cap_cmim units on GP, selected by THR, and a dummy array on GN with its plates at VSS |
| fw_core | GP/GN reset to VCM and one equalising switch, two rppd-loaded NMOS stages (270 kOhm, 4 uA tails), C1 and C2 of 100 fF with resets to VCM and VCML, StrongARM latch and SR latch; VCM and VCML are made here, beside the devices that they track |
| fw_phase | orders the switch edges from the controller's three phase requests with long-channel delay taps |
| farwake_ctrl | phase requests, 32-sample decision window, a vote on the two newest samples of each group of four, correlator against WORD at every sample, WAKE |

The controller's phase requests are each the XOR of two flops clocked on opposite edges, so no request can glitch. fw_phase releases the GP/GN reset (the sampling instant), the C1 reset, the C2 reset and the track switches in that order at the rising edge, at least 1 ns apart, then closes the short switch and steps the threshold array. The latch regenerates at the falling edge, and autozero starts 5 to 6 ns after it.

No block contains a feedback amplifier or a self-biased loop. Every current is a mirror of IREF and the preamplifiers are open loop with resistor loads, so no stability or start-up figure applies.

## Layout

fw_core is drawn by `layout/fw_core.py`, a KLayout script that places the kit's PCells and draws its own wires (`make gds` writes `build/gds/fw_core.gds`, which is not committed). The devices stand in nine rows, each terminal on a Metal2 track of its net, and the nets meet on Metal3 trunks in a channel on the left. The input pairs of both stages are split into four fingers a side as `dummy a b b a dummy b a a b dummy`, and the latch inputs likewise, so each pair has a common centroid and dummies at its ends. Every finger of a matched device, and each of the four load resistors, carries its current in the same direction. C1 and C2 share one common-centroid row between dummy capacitors. Each net of a pair has its complement's neighbours, its two tracks run side by side between grounded shields, and every clock and bias track runs under the whole of the pair, so the extracted core adds no systematic offset.

![fw_core layout](doc/fw_core_layout.png)

`signoff/fw_core.toml` judges the drawn core alone: zero errors in the kit's DRC deck, an LVS match, the capacitance extraction that every other bench simulates, the gain row and a planted layout fault. `scripts/kit_rules.py` measures two of the kit's rules on the same GDS as a second check: every part of an N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines.

## Benches

The benches are plain ngspice decks in `benches/`, except the word record, the model, the agreement bisection, the controller's flow and the rule measurement, which are commands. Signals, the clock and IREF reach the circuit through a source impedance with real edges, and each block is loaded by its next stage or by a stand-in of it. The word and carrier-free records inject a seeded Gaussian noise current at DET and REP (10.8 nA rms in 5 ns steps, `benches/record_noise.inc`), sized from the .noise estimate of `sizing/noise.sp` (335 uV rms at the slicer input at tt), so that a threshold error shows as one-decisions. The agreement records leave it out.

| Bench | Record | Figures |
|---|---|---|
| rf | fw_bias and fw_det behind the 2.4 GHz matching network (inductors of Q 15), 40 mV peak on each pin from 0.3 us to 1 us, set by an .ac run and trimmed on a 150 ns trial, then 0.2 us without carrier | step_mv, tau_ns (attack), tau_decay_ns |
| detmatch | fw_bias and fw_det, no carrier, with mismatch | offset_mv (REP - DET) |
| slicer | the slicer with its detector and bias, no carrier, real phases; a successive approximation on the replica's gate bias inside one transient of 20 clocks finds the flip at code 0 and at code 4 | offset_mv, offset_raw_mv (referred to REP - DET through the measured sampler divider), threshold_mv |
| word | the rf record at this corner, then 100 MHz trials on a detector copy until its step matches within 0.3%, then the whole circuit with the controller in Icarus: 1.09 us of autozero, two carrier-free bits, the word 0xB4 with bit edges 90 ns after a clock edge, and 1 us of tail; the carrier reaches the pins through 1.1 kOhm and the network's 201 fF series capacitance | wake, bit_errors |
| quiet | the same record with no carrier | wake, ones |
| current | the whole circuit with the controller as the kit's transistor cells, no carrier, averaged from 1 to 4 us; IREF's 1 uA is counted as supply current | idd_ua |
| model | the model's block runs at this corner (`benches/model_det.sp`: detector steps at 15, 25, 40 and 60 mV in one 2.4 GHz run with the carrier's start and stop; `benches/model_slicer.sp`: VREF, the threshold array's and sampling capacitors' shares of GP by .ac, .noise of the detector and the first stage), then `model/farwake_model.py` on 10,000 fixed-seed words | missed_words, false_wakes_per_min, sensitivity_mv, and the parameters |
| agreement | the model's block runs at tt and its smallest detected amplitude on the two-bit record, the rf record at that amplitude, 100 MHz trials to match its step, then six noise-free two-bit records of the whole circuit (3.51 us each), stepping 20% from the prediction until detected and missed amplitudes bracket the threshold, then halving | error_pct, model_mv, transistor_mv |
| ctrl, ctrlreset | self-checking Icarus bench of the controller against its own reference model, and a reset test that counts unknown outputs | failures, unknown_outputs |
| flow | `flow/run.sh`: the kit's stock OpenROAD flow on `rtl/farwake_ctrl.sv` (`flow/config.mk`, `flow/constraint.sdc`), 250 ns clock with a 5% derate, timed and repaired at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners; `scripts/flow_figures.py` reads the flow's own metrics | route_violations, worst_slack_slow_ns, worst_slack_fast_ns |
| rules | `scripts/kit_rules.py` on the drawn core: N+ areas outside a well farther than 20 um from a substrate tie (LU.b), and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines | lu_b_violations, wide_space_violations |
| core_gain (in `signoff/fw_core.toml`) | the extracted core between its real neighbours, a zero-input period and a 1 mV period, from GP - GN to the latch inputs | gain |

The word bench reads each registered decision on DOUT one period after its sample and replays the controller's window, votes and correlator on them. It prints which two samples of each bit the matching alignment voted on, and counts bit errors on that pair over the two lead-in bits and the eight word bits. Where nothing matched, it counts the pair with the fewest errors and says so. The carrier-free record counts its one-decisions the same way.

## Model

`model/farwake_model.py` predicts what the transistor records are too short to show. Its detector step follows k n UT ln I0(A / n UT), fitted to steps simulated at 15, 25, 40 and 60 mV, with first-order attack and decay time constants from the carrier's start and stop in the same run. The threshold is VREF Ct / Cs, from an .op and .ac of the slicer held in its amplify state, and the noise at the slicer input is the .noise estimate of the detector and the first stage with kT/C of the GP/GN release added by formula. Each word is received by a part drawn from one Gaussian offset of 0.72 mV sigma, the root sum of squares of the specification's offset and detector-to-replica limits, in both signs. Each sample compares envelope, offset and noise with the threshold, and the decisions pass through the controller's window, votes and correlator as the RTL has them. The model bench runs its two block decks at each corner through signoff's netlists, so fw_core is extracted there too, and then receives 10,000 fixed-seed words at random bit phases. `doc/datasheet.rst` gives the equations and the predictions.

## Results

Every figure below comes from the sign-off run of 2026-12-25 (`.ci/run` on a clean clone, `signoff run` on `signoff/farwake.toml` and `signoff/fw_core.toml`). Rows marked extracted simulate the extracted netlist of the drawn fw_core (capacitance only) with the other blocks from their schematics, which carry junction areas and estimated wire loads. Rows marked schematic use no drawn block.

| Row | Limit | Result | Netlist | Corners and samples |
|---|---|---|---|---|
| wake_typical, wake | flag raised | raised in each run, at 10.75 us of the 12.09 us record | extracted | tt, slow, fast |
| bit_errors | 0 | no error in the 10 bits, votes on samples 1 and 2 of each bit | extracted | tt, slow, fast |
| asleep | no wake | no wake | extracted | tt, slow, fast |
| asleep_ones (project row) | 0 | 0 of 46 decisions | extracted | tt, slow, fast |
| detector_step | 8 to 13 mV | 10.59, 12.12 and 9.14 mV | schematic | tt, slow, fast |
| detector_match | sigma 0.4 mV or less | 0.284 mV | schematic | tt, 40 samples |
| offset | sigma 0.6 mV or less | 0.225 mV | extracted | tt, 40 samples |
| threshold | 1.0 to 5.0 mV in every run | 2.14 to 3.72, 2.16 to 3.79 and 1.95 to 3.65 mV (tt, slow, fast) | extracted | tt, slow, fast, 40 samples each |
| supply_current | 60 uA or less | 22.4 uA | extracted | tt |
| logic_bench | 0 failures | 0 of 310 records | RTL | |
| logic_reset | 0 unknown outputs | 0 of 83 checks | RTL | |
| latchup_ties, wide_metal_space (project rows) | 0 | 0 and 0 | drawn core | |
| preamp_gain (project row, `fw_core.toml`) | 36 or more | 43.8, 48.6 and 36.9 | extracted | tt, slow, fast |
| fw_core drc, lvs | zero errors, a match | zero errors, 62 devices and 16 ports matched | drawn core | |
| model_yield | 10 of 10,000 or fewer | 1, 0 and 1 | model, extracted | tt, slow, fast |
| model_false_wakes | 1 a minute or fewer | 1.0e-8, 1.6e-9 and 7.6e-7 | model, extracted | tt, slow, fast |
| model_agreement | 15% or less | 0.62% (20.72 mV from the model, 20.85 mV from six transistor records) | model and extracted | tt |
| flow_routing | 0 | 0 | OpenROAD, routed | |
| flow_slack_slow, flow_slack_fast | 0 ns or more | 0.269 and 0.114 ns, both hold | OpenROAD, routed | Liberty slow and fast, 5% derate |

The same run printed these figures that gate nothing: the offset stretch row (0.3 mV) is met with 0.225 mV, and the model's sensitivity stretch row (25 mV) is missed with 29.1, 27.2 and 31.2 mV at tt, slow and fast. The offset before autozero, referred to REP - DET, has a sigma of 7.24 mV at tt (extracted). The detector's attack time constant (tau_ns) is 33.1, 29.2 and 39.6 ns and its decay time constant 38.5, 35.7 and 44.2 ns at tt, slow and fast (schematic). The 100 MHz carrier that matches the 2.4 GHz step at 40 mV peak through the network's 201 fF series capacitance is 88.4, 87.4 and 89.8 mV a pin. The model's block runs give a threshold of 3.00, 3.19 and 2.78 mV at the middle code and a noise of 423, 408 and 463 uV rms at the slicer input (a .noise estimate with kT/C by formula, which integrates the detector's noise to 10 GHz and so lies above the 335 uV of `sizing/noise.sp`). The drawn core measures 28,592 um2 with 1,511 fF of extracted wiring, and the controller takes 119 cells (2,772 um2) in the flow. All four planted faults were caught: a detector tail drawn four times too wide (detector_step), a controller voting on the wrong pair of samples (logic_bench), a latch cross-coupling wired to its own drain in the layout (lvs), and threshold capacitors typed ten times too wide, which take the middle code to 26.6 to 30.8 mV and make the model miss all 10,000 words at every corner (model_yield).

Runs outside the sign-off, each with `signoff sim`: the gain run (`signoff sim sweeps/design.toml core_gain`) gives 32.2, 36.0 and 26.7 from REP - DET to the latch at tt, slow and fast on the extracted core, against 41.5, 45.1 and 35.7 on the schematic, so it falls short of the 36 that the plan budgets (see the design notes and `signoff/pending`). The latch resolves in about 0.75 ns at slow (`sizing/latch_delay.sp`), and autozero starts 5.1 to 6.2 ns after the strobe (`benches/core_phase_timing.sp`). At 1.08 V, slow and cold, the reset switch at VCM measures 72 kOhm and the track switch at DET 58 kOhm (`benches/core_switch_ron.sp`). Each is a schematic figure. The .noise estimate of the detector and slicer (`sizing/noise.sp`, tt, schematic) is 335 uV rms at the slicer input. A word record with the bit edges 240 ns after a clock edge (`benches/word.py --bit-delay 240`, tt, schematic) woke with no bit error on samples 2 and 3. `make crossings` ran every block's shortest bench at the four crossings of the specification's ranges with no failure (figures in the design notes). The controller as kit cells draws 4.69 uA of the supply current at tt (`tests/cases/ctrl_gates.sp`).

## Running

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog, Yosys with read_slang, KLayout, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with numpy, and `signoff`, the project's sign-off tool. Two commands do all set-up on a fresh machine:

```
make word     # the word record at typical, printing WAKE and the bit decisions
make test     # the project's own tests, as CI runs them
```

`make all` builds the controller's views and draws the core into `build/gds/fw_core.gds`. `make signoff` runs `signoff run` on each configuration in `signoff/` (`farwake.toml` for every row, corner and mismatch sample, `fw_core.toml` for the drawn core), and `CORNER=slow make word` runs the word record at another corner. `make flow` takes the controller through the OpenROAD flow into `build/flow`, and `make plots` redraws the datasheet's plots from the last sign-off run (it installs matplotlib into the build's virtual environment). CI (`.ci/run`) builds everything from source, runs the whole sign-off on both configurations, prints `signoff/pending` and runs `make test`.

Runs outside CI have configurations of their own in `sweeps/`, so that CI does not run them. `make crossings` runs the rf, slicer, word and carrier-free benches at the crossings of the specification's ranges, and `signoff sim sweeps/design.toml BENCH` runs the noise deck and the slicer core's gain, switch, phase and injection runs.

## Sign-off

Only a last line of SIGNOFF PASS from `signoff` is signed off. Both configurations ended in SIGNOFF PASS in the sign-off run above, so every row, cell and fault of the specification is built and met there. `signoff/pending` still holds three rows of the project's own. The gain from REP - DET to the latch falls short of the 36 that the plan budgets on the extracted core, although no row gates it. The model's sensitivity misses the 25 mV stretch goal, which gates nothing. One row starting with 'tool:' records a fault of the extraction around the shorted dummy switches, for which the slicer's offset on the extracted core stands in.

The datasheet (`doc/datasheet.rst`) gives every figure with the run that made it. Its plots are made by `make plots` from the last sign-off run.

## CPU time

Each ngspice run uses one thread, and signoff runs the runs of every bench in parallel on all cores. The times are wall-clock times of single runs in the sign-off run above, on 8 cores, with fw_core extracted. The whole CI run took 24 minutes.

| Bench | Runs | One run | CPU minutes |
|---|---|---|---|
| slicer | 120 | 45 s | 90 |
| word | 3 | 240 s | 12.0 |
| quiet | 3 | 167 s | 8.3 |
| current | 1 | 372 s | 6.2 |
| agreement | 1 | 370 s | 6.2 |
| model | 3 | 95 s | 4.8 |
| rf | 3 | 41 s | 2.0 |
| flow | 1 | 64 s on 2 threads | 2.1 |
| detmatch | 40 | 0.5 s | 0.3 |
| ctrl, ctrlreset, rules | 1 each | 0.3 to 2 s | 0.1 |
| fw_core.toml (DRC, LVS, extraction, gain at three corners) | 1 | 30 s | 1 |
| planted faults | 4 | as their benches (rf and model at three corners) | 7 |

A slicer run takes 45 s on average with all cores loaded (52 s at most), against the 40 s budgeted. The extracted core adds about 300 capacitors, and the slicer deck keeps an abstol of 0.1 pA, which one run needs to pass a stall at the autozero edge (see the design notes). The word bench's time includes its calibration runs, and the agreement bench's includes the model's block runs and its calibration (about 2 minutes) before six records of about 40 s.
