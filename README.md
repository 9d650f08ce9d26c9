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

The benches are plain ngspice decks in `benches/`, except the word record and the rule measurement, which are commands. Signals, the clock and IREF reach the circuit through a source impedance with real edges, and each block is loaded by its next stage or by a stand-in of it. The word and carrier-free records inject a seeded Gaussian noise current at DET and REP (10.8 nA rms in 5 ns steps), sized from the .noise estimate of `sizing/noise.sp` (335 uV rms at the slicer input at tt), so that a threshold error shows as one-decisions.

| Bench | Record | Figures |
|---|---|---|
| rf | fw_bias and fw_det behind the 2.4 GHz matching network (inductors of Q 15), 1 us, 40 mV peak on each pin from 0.3 us, set by an .ac run and trimmed on a 150 ns trial | step_mv, tau_ns |
| detmatch | fw_bias and fw_det, no carrier, with mismatch | offset_mv (REP - DET) |
| slicer | the slicer with its detector and bias, no carrier, real phases; a successive approximation on the replica's gate bias inside one transient of 20 clocks finds the flip at code 0 and at code 4 | offset_mv, offset_raw_mv (referred to REP - DET through the measured sampler divider), threshold_mv |
| word | the rf record at this corner, then 100 MHz trials on a detector copy until its step matches within 0.3%, then the whole circuit with the controller in Icarus: 1.09 us of autozero, two carrier-free bits, the word 0xB4 with bit edges 90 ns after a clock edge, and 1 us of tail; the carrier reaches the pins through 1.1 kOhm and the network's 201 fF series capacitance | wake, bit_errors |
| quiet | the same record with no carrier | wake, ones |
| current | the whole circuit with the controller as the kit's transistor cells, no carrier, averaged from 1 to 4 us; IREF's 1 uA is counted as supply current | idd_ua |
| ctrl, ctrlreset | self-checking Icarus bench of the controller against its own reference model, and a reset test that counts unknown outputs | failures, unknown_outputs |
| rules | `scripts/kit_rules.py` on the drawn core: N+ areas outside a well farther than 20 um from a substrate tie (LU.b), and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines | lu_b_violations, wide_space_violations |
| core_gain (in `signoff/fw_core.toml`) | the extracted core between its real neighbours, a zero-input period and a 1 mV period, from GP - GN to the latch inputs | gain |

The word bench reads each registered decision on DOUT one period after its sample and replays the controller's window, votes and correlator on them. It prints which two samples of each bit the matching alignment voted on, and counts bit errors on that pair over the two lead-in bits and the eight word bits. Where nothing matched, it counts the pair with the fewest errors and says so. The carrier-free record counts its one-decisions the same way.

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
| threshold | 1.0 to 5.0 mV in every run | 2.14 to 3.72, 2.16 to 3.79 and 1.95 to 3.65 mV | extracted | tt, slow, fast, 40 samples each |
| supply_current | 60 uA or less | 22.4 uA | extracted | tt |
| logic_bench | 0 failures | 0 of 310 records | RTL | |
| logic_reset | 0 unknown outputs | 0 of 83 checks | RTL | |
| latchup_ties, wide_metal_space (project rows) | 0 | 0 and 0 | drawn core | |
| preamp_gain (project row, `fw_core.toml`) | 36 or more | 43.8, 48.6 and 36.9 | extracted | tt, slow, fast |
| fw_core drc, lvs | zero errors, a match | zero errors, 62 devices and 16 ports matched | drawn core | |
| model_yield, model_false_wakes, model_agreement | | not built | | |
| flow_routing, flow_slack_slow, flow_slack_fast | | not built | | |

The same run printed these figures that gate nothing: the offset stretch row (0.3 mV) is met with 0.225 mV, the offset before autozero, referred to REP - DET, has a sigma of 7.24 mV at tt (extracted), the detector's time constant (tau_ns) is 33.1, 29.2 and 39.6 ns at tt, slow and fast, and the 100 MHz carrier that matches the 2.4 GHz step at 40 mV peak through the network's 201 fF series capacitance is 88.4, 87.4 and 89.8 mV a pin. The drawn core measures 28,592 um2 with 1,511 fF of extracted wiring. All three planted faults were caught: a detector tail drawn four times too wide (detector_step), a controller voting on the wrong pair of samples (logic_bench), and a latch cross-coupling wired to its own drain in the layout (lvs).

Runs outside the sign-off, each with `signoff sim`: the gain run (`signoff sim sweeps/design.toml core_gain`) gives 32.2, 36.0 and 26.7 from REP - DET to the latch at tt, slow and fast on the extracted core, against 41.5, 45.1 and 35.7 on the schematic, so it falls short of the 36 that the plan budgets (see the design notes and `signoff/pending`). The latch resolves in about 0.75 ns at slow (`sizing/latch_delay.sp`), and autozero starts 5.1 to 6.2 ns after the strobe (`benches/core_phase_timing.sp`). At 1.08 V, slow and cold, the reset switch at VCM measures 72 kOhm and the track switch at DET 58 kOhm (`benches/core_switch_ron.sp`). Each is a schematic figure. The .noise estimate of the detector and slicer (`sizing/noise.sp`, tt, schematic) is 335 uV rms at the slicer input. A word record with the bit edges 240 ns after a clock edge (`benches/word.py --bit-delay 240`, tt, schematic) woke with no bit error on samples 2 and 3. `make crossings` ran every block's shortest bench at the four crossings of the specification's ranges with no failure (figures in the design notes). The controller as kit cells draws 4.69 uA of the supply current at tt (`tests/cases/ctrl_gates.sp`).

## Running

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog, Yosys with read_slang, KLayout, Python 3, and `signoff`, the project's sign-off tool. Two commands do all set-up on a fresh machine:

```
make word     # the word record at typical, printing WAKE and the bit decisions
make test     # the project's own tests, as CI runs them
```

`make all` builds the controller's views and draws the core into `build/gds/fw_core.gds`. `make signoff` runs `signoff run` on each configuration in `signoff/` (`farwake.toml` for every row, corner and mismatch sample, `fw_core.toml` for the drawn core), and `CORNER=slow make word` runs the word record at another corner. CI (`.ci/run`) builds everything from source, runs the whole sign-off on both configurations, prints `signoff/pending` and runs `make test`.

Runs outside CI have configurations of their own in `sweeps/`, so that CI does not run them. `make crossings` runs the rf, slicer, word and carrier-free benches at the crossings of the specification's ranges, and `signoff sim sweeps/design.toml BENCH` runs the noise deck and the slicer core's gain, switch, phase and injection runs.

## Sign-off

Only a last line of SIGNOFF PASS from `signoff` is signed off. `signoff/fw_core.toml` ends in SIGNOFF PASS. The project is not signed off yet, since `signoff/farwake.toml` ends in SIGNOFF OPEN, and every row, cell and fault of the specification that is not built or not met stands in `signoff/pending` with its reason: the Python model and its rows, the controller's OpenROAD flow, the model fault and the datasheet. The gain from REP - DET to the latch, which the plan budgets but no row gates, stands there too. One row there starts with 'tool:', for a fault of the extraction around the shorted dummy switches.

## CPU time

Each ngspice run uses one thread, and signoff runs the runs of every bench in parallel on all cores. The times are wall-clock times of single runs in the sign-off run above, on 8 cores, with fw_core extracted. The whole CI run took 22 minutes.

| Bench | Runs | One run | CPU minutes |
|---|---|---|---|
| slicer | 120 | 49 s | 97 |
| word | 3 | 238 s | 11.9 |
| quiet | 3 | 175 s | 8.7 |
| current | 1 | 335 s | 5.6 |
| rf | 3 | 36 s | 1.8 |
| detmatch | 40 | 0.5 s | 0.3 |
| ctrl, ctrlreset, rules | 1 each | 2 to 10 s | 0.3 |
| fw_core.toml (DRC, LVS, extraction, gain at three corners) | 1 | 30 s | 1 |
| planted faults | 3 | as their benches | 2 |

A slicer run takes 49 s on average with all cores loaded (84 s at most), against the 40 s budgeted and the 45 s aimed at for the extracted core. The extracted core adds about 300 capacitors, and the slicer deck keeps an abstol of 0.1 pA, which one run needs to pass a stall at the autozero edge (see the design notes). The word bench's time includes its calibration runs.
