Design review
=============

The plan was checked against the specification before design work began, by working concrete cases through it without simulation. A second reading of the plan added case S1. A review of the first cut read the landed netlists and benches and ran copies of the benches with other stimuli, and added cases V1 to V7. A review of the drawn core, the model and the flow added cases F1 to F5, and a reading of the plan for the Manchester word, the coarse threshold range and more drawn blocks added cases P1 to P5. A review of the Manchester mode and the repaired sampler, which also measured the whole CI run on a clean clone, added cases M1 to M6. Making the slicer's runs cheaper after that review added case D1, and the slicer runs that stopped on the drawn slicer block added case D2. Each row names the test or run that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Adding the slicer and detector offsets linearly at three sigma each puts the zeros' effective threshold below zero at the fast corner, so the model would miss almost every word.
     - The model draws each word's part from one Gaussian offset whose sigma is the root sum of squares of the two limits (0.72 mV), in both signs, and prints the three-sigma part and the one-phase margin without gating them.
     - The model bench at tt, slow and fast in every sign-off run, which prints the misses of parts at +3 and -3 sigma (0 and 0 at tt, 15 and 0 at fast), and ``tests/test_model.py``, where offsets of both signs move the misses the right way.
   * - R2
     - high
     - A slope factor of 1.3 and the deep weak-inversion formula size the detector wrongly. With the kit's n of about 1.12 the step exceeds 13 mV when cold at low inversion, and falls under 8 mV when hot at the inversion coefficient the formula suggests.
     - The inversion coefficient is chosen from a swept step table of the kit's PMOS at the slow and fast corners.
     - ``sizing/det_step.sp`` and ``sizing/gmid_pmos.sp``; the rf bench at tt, slow and fast in every sign-off run.
   * - R3
     - medium
     - A detector-to-replica design sigma of 0.354 mV exceeds the 0.4 mV limit in 11 to 38% of 40-run estimates, because the tail term grows with n UT at 85 C.
     - Tails are sized for 0.15 mV or less at 85 C, for a design sigma of 0.30 mV, and every mismatch budget stays 25% under its limit.
     - The detmatch bench, 40 fixed-seed runs at tt in every sign-off run.
   * - R4
     - medium
     - The stages' time constants are far longer than the nanosecond release gaps, so the GP/GN and C1 release injection reaches the latch at nearly full gain instead of being stored. A threshold array on GP alone unbalances the node by 6%.
     - Injection is counted at full weight, the switches are matched minimum devices with one equalising switch and dummies, and a dummy array sits on GN.
     - The charge-injection run ``benches/core_injection.sp``; the slicer bench's offset over 40 runs.
   * - R5
     - medium
     - Stage gains of 7 and the Cs, C1 and C2 dividers leave only 32 to 36 from REP - DET to the latch, so a 12.5 mV latch offset is 0.35 mV at the input and the threshold window edge is only 3 sigma away.
     - Each stage has a gain of 7.1 or more, the effective gain is 36 or more and the latch offset sigma is 8 mV or less. The drawn front end reaches it with the lever of P4.
     - The core_gain bench and its row gain_to_latch at tt, slow and fast in every sign-off run, 43.5, 46.8 and 37.6 on the extracted slicer block; the slicer offset over 40 runs and threshold over 40 runs at three corners, on the same block.
   * - R6
     - medium
     - Ramped slicer runs, a 10 us current record with the controller as transistors, a long agreement bisection and unbudgeted faults would take far more CPU time than CI has.
     - Every bench is budgeted as runs times the time of one run: the slicer search is one transient, of 16 clocks or fewer in the sign-off run (a search still open after 40 fails), the current is averaged over four settled clock periods (first 3 us, cut to 1 us as in the design notes), and faults are aimed at the rf bench.
     - The CPU time of each bench, recorded in the README from the sign-off run.
   * - R7
     - low
     - An offset read as the replica gate ramp at the flip includes the detector's own mismatch, so the 0.3 mV stretch goal could never be met.
     - offset_mv is V(REP) - V(DET) at the flip, sampled at the GP/GN release, and threshold_mv is the change from idle, which includes the detector.
     - The slicer bench, and ``tests/test_slicer_search.py`` on known offsets of both signs.
   * - R8
     - low
     - With the wrong slope factor the time constant at DET came to 83 ns at 85 C, longer than the 60 ns that the vote timing assumes.
     - The time constant is read from the step run at every corner and kept under 60 ns at 85 C.
     - The rf bench prints tau_ns at every corner; the word bench's bit errors at fast.
   * - S1
     - high
     - The word, quiet and offset rows are bound to the extracted core, but the benches include the hand-written schematic of fw_core, so lost gain from routing at C1 and C2 would go unseen while every row passes.
     - fw_core is drawn, and since the front end was drawn the sampler, the threshold array and the core are one drawn block, fw_slicer, beside the drawn detector. Every bench that holds them includes their extracted netlists.
     - ``signoff/farwake.toml`` gives fw_slicer, fw_det and fw_core their layouts with capacitance extraction, so the slicer, word, carrier-free, current and model benches simulate the extracted netlists, and a missing netlist fails them. ``signoff/fw_core.toml``, ``signoff/fw_slicer.toml`` and ``signoff/fw_det.toml`` hold each block alone.
   * - V1
     - medium
     - The carrier-free record had no noise, so every sample saw the same input. With the threshold array disconnected, inverted or at code 0 the decisions were all 0 or all 1, the votes 0x00 or 0xFF, never the word, and the flag stayed low.
     - The word and carrier-free records inject a seeded Gaussian current (trrandom, 10.8 nA rms in 5 ns steps) at DET and REP, sized from the .noise estimate of ``sizing/noise.sp`` (335 uV rms at the slicer input at tt). Case F4 below now sizes the current at each corner. The carrier-free record prints its one-decisions, and the row asleep_ones holds them to 0.
     - The quiet bench and row asleep_ones at tt, slow and fast. On copies of the tree, quiet at tt (schematic) gave 26 ones of 46 decisions with the code at 0, and 23 of 46 with the threshold array removed, while the flag stayed low in both.
   * - V2
     - low
     - The word bench voted on the last two samples of each bit, but the correlator accepts the first of the four alignments that matches, and at tt it matched on the first two.
     - ``benches/word_bits.py`` replays the controller's 32-sample window, votes and gate, prints the pair of samples that matched and counts bit errors on that pair. With no match it counts the pair with the fewest errors and says so.
     - ``tests/test_word_bits.py`` on records with a known alignment. A word record with the bit edges 240 ns after a clock edge (``benches/word.py --bit-delay 240``, outside CI, tt, schematic) woke with no bit error on samples 2 and 3.
   * - V3
     - low
     - The 100 MHz records used 20 pF dc blocks, 100 times stiffer on the gates' common mode than the matching network, so the gate dip, the DET overshoot and the replica tail were absent.
     - The dc blocks are the network's 201 fF series capacitance, and the amplitude is calibrated as before (88.4 mV a pin at tt against 41.3 mV with 20 pF, schematic).
     - The word bench's calibration at every corner.
   * - V4
     - low
     - tau_ns is the attack time constant, but the decay after a one is slower (about 3.5 time constants to fall to 0.3 mV at fast), and a model would take the wrong one.
     - The rf bench stops the carrier at 1 us and prints the decay time constant (tau_decay_ns, 38.5, 35.7 and 44.2 ns at tt, slow and fast, schematic). The model takes its attack and decay time constants from its own block run, which starts and stops the carrier.
     - The rf and model benches at every corner in every sign-off run, and ``tests/test_model.py``, which fails if attack and decay are swapped.
   * - V5
     - low
     - offset_raw_mv was the first stage's stored offset referred to GP, without the divider from REP - DET to GP - GN.
     - The slicer search measures the divider in the same run and refers offset_raw_mv to REP - DET.
     - The slicer bench, and ``tests/test_slicer_search.py`` with dividers of 1 and 0.6.
   * - V6
     - medium
     - A slicer run took 88 s against 40 s, because a charge tolerance of 1e-16 C was set for the whole run to cure stalls in 5 of 120 runs.
     - The stall was found not to start at the bias diodes, and the device behind it was not found (see the design notes). The slicer deck uses trapezoidal integration and an abstol of 0.1 pA in place of the charge tolerance.
     - All 120 slicer runs of the sign-off run, and its CPU time in the README.
   * - V7
     - low
     - The controller's SPICE view is written by a 417-line parser of Yosys's Verilog, where Yosys's own write_spice gives the kit's pin order.
     - Yosys's write_spice writes the view (``scripts/ctrl_spice.tcl``), over port-only stubs of the kit's Verilog cell models so that each instance keeps the kit's pin order. ``scripts/ctrl_spice.py`` (149 lines) only appends VDD and VSS and the wire load estimate, refuses a cell whose Verilog and SPICE port orders differ (sg13g2_slgcp_1), and refuses an input that write_spice has left on a supply, since it writes an empty pin onto ground.
     - ``tests/test_ctrl_spice.py``, which runs Yosys on a small case and compares the result. The current bench gave 22.419 uA at tt with the new view (``signoff sim``, extracted), against 22.4 uA with the old one.
   * - F1
     - high
     - At slow MOS with fast passives, 1.08 V and -20 C, DET sits at 0.543 V and the minimum track gate measured 377 kOhm. Cs tracked DET only partly, the transient divider fell from 0.72 to 0.52, and the threshold read 3.61 mV against 2.65 mV from the capacitor ratio. The model's static divider did not see it.
     - The track and short gates are 0.5 um by 0.5 um NMOS and 1 um by 0.3 um PMOS, longer devices that conduct more near threshold in this kit. VB is not moved. The model takes the divider that the slicer's transient measures.
     - The switch_ron bench at tt, slow and fast in every sign-off run, with the row track_switch at the detector's operating point (80 kOhm or less, 8.1, 24.9 and 6.1 kOhm) and the rows track_switch_range and short_switch_range over DET and REP from 0.25 to 0.85 V (40 kOhm or less, 9.6, 27.7 and 6.4 kOhm, the slow worst at 0.59 V, ``signoff sim`` of 2026-12-26, schematic), and the model bench's row divider_match (transient within 2% of static, -0.24, -1.05 and -0.07%). ``make crossings`` gives 25.1 kOhm, a divider of 0.718 and a threshold of 2.62 mV at that crossing (design notes).
   * - F2
     - medium
     - The plan's budget of 36 from REP - DET to the latch was judged nowhere. The row in fw_core.toml starts from GP - GN and passes.
     - The core_gain bench, which reads the gain from REP - DET through the real sampler, runs in signoff/farwake.toml with the project row gain_to_latch, and with sampler_divider for the divider. The lever of P4 and the drawn slicer block meet both, so the row has left signoff/pending.
     - The core_gain bench at tt, slow and fast in every sign-off run: 43.5, 46.8 and 37.6, with a divider of 0.861, 0.862 and 0.857 (extracted slicer block); slicer_gain and slicer_divider in signoff/fw_slicer.toml on the block alone.
   * - F3
     - medium
     - bit_errors counted errors only on the pair of samples at which the correlator matched, so the word's bits could never read wrong.
     - Every decision whose sample lies 150 ns or more after its bit's or chip's edge is counted against what was sent, with each sample placed in a bit by its time, not by a count of four a bit. The matched alignment and its votes are printed apart.
     - ``tests/test_word_bits.py``, with a record whose first sample of every bit is wrong (ten errors, and it still wakes), bits of three and five samples, and a sample inside the 150 ns left out; the word and manchester rows in every sign-off run.
   * - F4
     - low
     - The records injected noise sized at tt on the schematic (335 uV) while the model's .noise estimate was 423, 408 and 463 uV at tt, slow and fast, and the two noise decks disagreed.
     - Each record bench sizes its noise current from its corner's .noise estimate through the .ac transfer to the charge held on Cs. Both decks now drive the detector through the matching network, and the difference that remains is explained with a run in the design notes.
     - The word, quiet, manchester and jam benches print record_noise_uv beside the current at every corner (419, 401 and 463 uV at tt, slow and fast); ``signoff sim sweeps/design.toml noise`` checks the sizing against a transient within 1.2%.
   * - F5
     - low
     - C1, C2 and the four load resistors are mirror-symmetric, not common-centroid within each pair, although the documents called them common-centroid.
     - The core was redrawn: C1 and C2 are each a common centroid of four halves, and the four load resistors stand as o1p, o2n, o2p, o1n with one current direction. The README and the datasheet describe the drawing as it is.
     - The offset over 40 samples on the extracted slicer block in every sign-off run (0.179 mV at tt, sign-off run of commit 71d8177); the nominal offset at each corner in the design notes; the layout picture.
   * - P1
     - high
     - A coarse reference tapped from the VREF string cannot reach three times VREF below VB, and a tap on the rhigh part or more rppd under VB would swing the coarse-to-fine ratio from 2.44 to 3.55 over the corners and lift DET out of the detector tails' headroom.
     - VREFC is a leg of its own: a 1 uA PMOS mirror leg into three of VREF's rppd units in series, decoupled by 0.34 pF to VREF's 76 ns time constant, and passed to the plate drivers by a select switch driven from RANGE. VB and the string above VREF are untouched.
     - The slicer bench's coarse search in every run of the sign-off (threshold_coarse at tt, slow and fast, 40 samples each; coarse_step_ratio at tt); the rf bench's detector_step, unchanged; ``make codes`` (2.975 times the fine step at tt, design notes).
   * - P2
     - high
     - The stage-4 additions would take the sign-off run over 30 minutes on 8 cores, and a third search would take the slicer's transient from 19 to about 28 clocks.
     - The Manchester, constant-carrier and coarse records run at tt in the sign-off and at slow and fast by ``make manchester`` and ``make coarse``; the current bench runs once, in the Manchester mode. The coarse search starts at the fine flip scaled by VREFC / VREF with a 96 uV first step, so a slicer run takes 14 to 16 clocks on average and 19 at most.
     - The CPU table in the README from the whole CI run, and the slicer's clocks in that run.
   * - P3
     - medium
     - The Manchester mode was said to let the threshold sit lower, while a part at -3 sigma of the specification's spread still needs the middle code.
     - The mode's gain is stated as immunity to a constant carrier and a stuck slicer, plus about 0.4 mV of threshold margin. The model prints the lowest code and its sensitivity in both modes under the specification's spread and a measured one.
     - The model bench at tt, slow and fast in every sign-off run; the datasheet's code table.
   * - P4
     - medium
     - The gain and divider targets of the drawing: on the schematic, with no wiring, the gain from REP - DET to the latch was 35.7 at fast, and a divider of 0.80 with Cs of 214 fF left about 6.5 fF for GP's wiring. Drawing alone could not reach either.
     - Cs and the threshold units doubled together (VREF Ct / Cs unchanged), the second-stage pair at 3 um x 0.3 um for a larger C1 divider, the detector's hold caps cut to 4 um, and the sampler's switches given three fingers to settle the larger Cs: 40.1 at fast on the schematic. The targets were then set to a divider of 0.85 and a gain of 36 on the extracted block, and the sampler, the array and the core were drawn as one block in 14,002 um2, under the 28,592 um2 of the first core alone.
     - gain_to_latch and sampler_divider at tt, slow and fast, extracted, in every sign-off run; divider_match (within 1% at every corner); the rf bench's decay time constant at fast (58.2 ns, under 60 ns).
   * - P5
     - medium
     - The Manchester current row at 60 uA could not fail at the 30 uA budget, and coarse-range rows would pass with RANGE unwired.
     - The project row supply_current_budget holds the current in the Manchester mode to 30 uA. The coarse record drives RANGE through the top level's pin: a word at 30 mV, whose step lies between the two middle codes' thresholds, then the word at 80 mV. The row coarse_reject holds the flag low through the first word, and coarse_wake and coarse_bit_errors judge the second.
     - The current bench at tt in every sign-off run; the coarse bench at tt in every sign-off run; ``make coarse`` at slow and fast, and at tt with RANGE low, where the first word woke the receiver at 10.75 us (design notes).
   * - M1
     - high
     - The whole CI run on a clean clone with an empty HOME took 38.2 minutes of wall time and 213 CPU-minutes of user time on an 8-core machine. The 120 slicer runs took about two thirds of it, the current run was the longest single run, and a machine with 2 cores would have needed about 110 minutes against CI's stop at 120.
     - Every row, corner, sample, seed, record and planted fault is kept, and each run is cheaper. The slicer's code-4 search starts at its flip as VREF predicts it, each search stops once its bracket is 18 uV (code 0) or 36 uV (code 4) wide, the step ceiling is 5 ns and trtol is 14. The current bench averages four settled clock periods. The records with noise integrate trapezoidally with a 5 ns step ceiling, and the agreement bench steps 5% out from the model's prediction. Each lever, taken or not, is in the design notes with its saving and its effect.
     - ``time .ci/run`` on a clean clone with an empty HOME, in three back-to-back pairs on one 8-core machine on 2026-12-26: 22.0, 21.5 and 23.2 minutes and 113.1, 108.9 and 115.0 CPU-minutes for commit 55bbda7; 13.2 and 13.8 minutes and 71.1 and 76.3 CPU-minutes (63% and 70%) before the slicer's trtol of 14, and 12.8 minutes and 66.3 CPU-minutes (58%) with it (README's CPU table); the values.csv files of the third pair compared row by row and sample by sample in the design notes.
   * - M2
     - medium
     - The track_switch row (80 kOhm) could not catch the fault that it was added for. At the slow corner DET sits at 0.631 V, where the minimum gates read 58 kOhm, and they read 377 kOhm only at the slow-MOS, fast-passives crossing, which CI does not run. The documents gave the repaired gate's range two ways, and no committed run made either.
     - The switch bench drives DET and REP together from 0.25 to 0.85 V and prints the worst track and short resistance and the level of each. The project rows track_switch_range and short_switch_range hold both to 40 kOhm at tt, slow and fast, beside track_switch, which stays. The documents give the range once, from that run.
     - The switch_ron bench at tt, slow and fast in every sign-off run (9.6, 27.7 and 6.4 kOhm); the planted fault sampler_min_switches, whose minimum gates read 386 kOhm at 0.53 V at slow while track_switch passes them at 58.4 kOhm (``signoff sim`` on a patched copy, 2026-12-26, schematic); ``tests/test_switch_ron.py``, with ideal switches whose worst lies at either end of the sweep or inside it, and decks without plates or without DET.
   * - M3
     - medium
     - manchester_jam gated only the flag. With WORD = 0xFF in the Manchester mode all-zero decisions cannot wake either, so the row passed with the carrier lost or the slicer never deciding one. The readers also counted the three clock edges before the controller's first take, where DOUT is held at 0.
     - The readers count only the decisions that the controller took, in the word count and in the count of ones. The jam bench prints its one-decisions as a share of those, and the project row manchester_jam_ones holds the share at 90% or more.
     - The jam bench at tt in every sign-off run (75 of 75 decisions one, sign-off run of 2026-12-26); ``tests/test_word_bits.py``, with records whose leading edges were not taken, a share of exactly 90%, and missing or garbled columns, which fail.
   * - M4
     - low
     - manchester_false_wakes, at the fixed 1.0 mV threshold with no offset, reaches one a minute only at 2.08 mV of noise against 0.75 mV for the 8-bit rate, so model_false_wakes always fails first, and no row looks at the part whose one-probability squared is near 1/2.
     - The model prints the Manchester rate at the middle code of the worst part within 3 sigma of the specification's 0.72 mV spread, found as the code search finds it, and the project row manchester_worst_part_false_wakes holds it to one a minute at every corner. The fixed-threshold figure and its row stay.
     - The model bench at tt, slow and fast in every sign-off run (1.1e-18, 2.3e-30 and 4.3e-9 a minute, ``signoff sim`` of 2026-12-26, model with block parameters from the extracted core); ``tests/test_model.py``, with the peak inside the spread and beyond either end of it, against a scan of the spread in both orders.
   * - M5
     - low
     - signoff's spec table and values.csv label every figure of ``signoff/farwake.toml`` 'schematic', while every bench that holds fw_core simulates its extracted netlist.
     - The sign-off run of 2026-12-26 shows it ('met on the schematic' for every row, and fw_core 'extracted by Magic' with 307 capacitors in the run's netlists folder), so the project row netlist_labels, whose reason starts with 'tool:', stands in ``signoff/pending``. The README's netlist column gives which figures are extracted.
     - The netlists folder and values.csv of the sign-off run; CI's printed pending list.
   * - M6
     - low
     - ``signoff/pending`` held no row for the second threshold range, which is not built.
     - The row coarse_range, under a key with no colon, stands in ``signoff/pending`` until the range is built.
     - CI's printed pending list.
   * - D1
     - medium
     - The planted fault thresh_unit_decimal was caught through model_yield, which needs the model to run at every corner. Under the fault the model's transient divider was a fit of the code-0 periods of a broken array, whose GP - GN swing jumps by about 270 uV between periods 8 uV of input apart. At fast it read 0.685 with trtol 7, 0.506 with 10 and 2.48 with 14; above 1 the model refuses it, model_yield gives no value there, and the fault is not caught. A slicer run with trtol 14 throughout made a clean-clone CI run fail this way.
     - The model's one nominal slicer run a corner keeps the default trtol of 7; the slicer bench's 120 runs take trtol 14 with xmu 0.4. The threshold array is now drawn, so that fault became vref_three_units in VREF's resistor, which leaves the array whole. The fit itself was not made robust to a broken array.
     - The planted fault vref_three_units in every sign-off run (15 to 3,811 words missed in the run of commit 71d8177); the hand runs of the old fault's slicer deck at fast with trtol 7, 10 and 14 (2026-12-26), recorded in the design notes' CI cost section.
   * - D2
     - high
     - On the drawn slicer block one to four of the 120 slicer mismatch runs stopped in every sign-off run with a time step too small, so the offset and threshold rows had no value. The latch and the set-reset latch after it regenerate on nodes of a few fF, whose charge is under ngspice's charge tolerance, so the step grew to about twice the latch's time constant; the Newton matrix was then nearly singular, the iterate ran to kilovolts, PSP returned NaN, and every retry of the OSDI devices started from it. The same long steps put about 40 uV rms of integration error into each flip.
     - The slicer deck copies sn - rn and Q - QB onto 1 pF each through tanh sources with a 0.3 V knee, whose charge the step control sees, so that the step follows each latch as it parts.
     - The 120 slicer runs of every sign-off run (none stopped in the run of commit 71d8177); hand runs of the 120 decks of the sign-off set and of 120 with other seeds, none of which stopped (design notes, the note on the slicer runs that stopped).
   * - D3
     - medium
     - Released 0.3 us after a 0.2 us supply ramp, the unsettled bias tree gives one-decisions with no carrier; WORD 0xC0 wakes.
     - RST_N held low 10 us after power-up, a condition of use.
     - Power-up runs; no project bench.

The first review did not check whether the reset and track switches turn on at VCM and DET at 1.08 V, slow and cold. The run ``benches/core_switch_ron.sp`` shows that an NMOS switch alone is off there (1.8 GOhm at VCM), so every reset and track switch is a transmission gate. The reset gate measures 72 kOhm at VCM and the repaired track gate 24.9 kOhm at DET (schematic, slow corner), and case F1 below covers the track gate at the crossings.
