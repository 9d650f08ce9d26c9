Design notes
============

Each note gives a failure met while the design was built, its cause and the fix. The figures come from `signoff sim` runs of the named decks or from the sign-off runs of 2026-12-25, and are schematic figures unless the note names the extracted core or the model.

Bias tree and detector
----------------------

Mirror error in the bias tree
   The first NMOS units (1.5 um by 6 um) ran in weak inversion, and their drains sat 0.3 to 0.4 V away from the diode's, so ICORE came out at 1.11 uA and VREF at 83.6 mV. The units are now 0.5 um by 20 um in strong inversion, with a wider PMOS diode (8 um by 20 um), which keeps ICORE within 1.6% of 1 uA at every corner.

Reference current lost in the bench
   A 20 MOhm source resistance on IREF took 2.6% of the current. The benches now use 100 MOhm.

Slow tail on the detector step
   When the carrier starts, DET pulls the detector gates down by about 2.5 mV through the gate-source and gate-bulk capacitance. The gates pull on VB through their bias resistors, and the replica followed VB with a 350 ns time constant. The VB decoupling capacitor was raised from 150 fF to 2 pF.

Overshoot of the detector step
   The same gate dip makes DET overshoot for 100 to 140 ns while the gates recover through their 200 kOhm resistors. The peak is 11.7 mV against a settled 10.6 mV at tt, and 14.4 mV against 12.1 mV at slow, where it lies above 13 mV for about 150 ns. The step settles within 1% by 700 ns. The overshoot goes the safe way (more signal for a one, below idle after the carrier stops), so it was left in. A capacitor on each gate would halve the dip but costs a factor of 1.7 in network gain, and a smaller bias resistor breaks the 100 kOhm minimum at the fast corner. The detector_step row is judged on the settled value.

Pin amplitude from the ac analysis alone
   Setting the 2.4 GHz source from an .ac gain left the pins 0.5 to 1% low, because the gate capacitance moves once DET settles with the carrier on. The rf bench now trims the amplitude on a 150 ns trial with the carrier on, and the pins land within 0.3% of 40 mV. A 30 ns trial was too short and came out 1% high.

Planted detector fault that was not caught
   The first slip tried, the input pair's bulk tied to VDD, leaves the step at 8.10 mV at fast, inside the limits. The planted fault is now a tail drawn four times too wide, which gives 7.74, 7.22 and 7.34 mV at tt, slow and fast.

Whole circuit
-------------

Operating point lost with the co-simulation bridges
   With reltol at 1e-4 the whole-circuit record found no operating point once the dac bridges from the controller were in, although each part converged alone. The record decks keep the default reltol with the gear method.

Operating point lost at the slow corner
   At 1.08 V, slow and cold, the word and carrier-free records found no operating point with the latch started by .ic, although tt and fast converged. The record decks set rshunt to 1e12, after which the word record at slow woke with no bit error (signoff sim, slow corner, schematic).

Bit errors that could never occur
   The word bench counted bit errors on the pair of samples at which the correlator matched, so the eight word bits always read right and only the two lead-in zeros could add an error. ``benches/word_bits.py`` now counts every decision whose sample lies 150 ns or more after its bit's or chip's edge against what was sent, with each sample placed in a bit by its time, so a bit of three or five samples is counted as it comes. The matched alignment and its votes are printed apart. A test record with the first sample of every bit wrong gives ten errors and still wakes.

Record noise sized at one corner
   The word and carrier-free records injected 10.8 nA at DET and REP, sized once at tt from a noise deck that drove the detector gates from VB alone, while the model's own .noise estimate, with the gates behind the matching network, was 423, 408 and 463 uV at tt, slow and fast. Each record bench now runs the model's held-slicer deck at its own corner and sizes the current from that corner's estimate and the deck's .ac transfer from a current at DET and REP to the charge held on the sampling caps. A current held at each random value for 5 ns has a density of 2 i^2 T well below 200 MHz, so the variance on the caps is 2 i^2 T times the integral of the transfer squared. The noise deck checks this at tt against a 50 us transient of the same trial currents: 291.8 uV predicted and 288.5 uV simulated at 10 nA, within 1.2% (``signoff sim sweeps/design.toml noise``, extracted core). The records now inject 15.5 nA at fast for 463 uV.

Two noise decks that disagreed
   The old noise deck gave 335 uV (schematic) at the slicer input against the model's 423 uV. It drove the detector gates from VB alone, where the model's deck has the matching network, which raised the detector's own noise from 331 to 405 uV, and it took the sampled charge in place of the model's sum of the detector's noise and kT/C. Both decks now drive the gates through the network and give the same detector noise, 331 uV at tt. The model's estimate adds the detector's noise at its output, integrated to 10 GHz, to the kT/C of the whole GP capacitance (403 uV for the two), while the .noise of the charge held on Cs, which sees the detector only through the track and reset switches and already holds their kT/C, is 276 uV. The difference is the detector's noise above the switches' bandwidth and the part of kT/C that both count. The model's deck prints both figures, and the model and the records use the estimate, the larger.

Decisions counted before the controller's first take
   The readers counted a decision at every clock edge, including the three before the controller's first take, where DOUT is held at 0. The constant-carrier record read 75 ones of 78 decisions and the carrier-free record 46 decisions, where the controller took 75 and 43. The word count and the count of one-decisions now skip every decision that the controller did not take (LATR low a quarter period before its register edge). All-zero decisions cannot wake on WORD = 0xFF in the Manchester mode either, so the jam bench prints its one-decisions as a share of those taken (ones_pct), and the project row manchester_jam_ones holds the share at 90% or more. It reads 100% at tt (``signoff sim signoff/farwake.toml jam --corner tt --samples 0``, 2026-12-26, extracted).

One analysis per co-simulation
   ngspice's d_cosim runs Icarus once. A second analysis in the same deck, even an .op or .ac, ends with "This VVP simulation has already run and can not be reused". The word bench therefore sets its 100 MHz amplitude in decks of its own before the record, as a command bench.

Slicer
------

Gain to the latch too low at the fast corner
   The first cut gave 29 from REP - DET to the latch at fast, against 36 needed. Each stage gave only about 8 at tt, because the 0.5 um input pairs have a low output resistance, and the second stage's Miller capacitance pulled the C1 divider down to 0.67. C1 and C2 were raised to 100 fF and the loads to about 270 kOhm. The gain run then gave 41.1, 44.2 and 37.8 at tt, slow and fast, which the next gain run found overstated.

Step control stalled at the strobe
   In 2 of 40 mismatch runs the simulation stopped with a time step too small, at a strobe or at the start of the run, on the floating sampled nodes. The slicer deck sets rshunt to 1e12, whose leakage on those nodes is under 1 uV a period.

Release gap under 1 ns at the fast corner
   One gap of the ordered release was 0.92 ns at fast. The delay devices of fw_phase were lengthened from 1 um to 1.3 um, and the gaps are now 1.46 to 1.76 ns at fast.

Step control stalled at a phase-request edge
   In the first sign-off run, 5 of 120 slicer mismatch runs stopped with a time step too small just after a clock edge, and ngspice named IREF or IDET. A charge tolerance of 1e-16 C cured them but took a run from 33 s to 88 s. Without it, 3 of 40 runs at fast stalled again (seeds 27, 28 and 40), each 0.15 ns into a phase-request edge, with Newton failing at every step size. The bias nodes are not the cause: 1 or 5 pF on IREF, IDET and PDIODE only moved the named node from one bias node to the next, and a 1% change in one request's source resistance named another node at the same instant. A charge tolerance of 1e-15 C or less, gear of order 1, a 0.5 ns step limit, a 0.05 ns shift of one edge or trapezoidal integration each avoided the stall, and the device behind it was not found. The slicer deck now uses trapezoidal integration with the default tolerances, and reads GP and GN as 20 ns averages, because point readings under trapezoidal integration scattered the divider from 0.73 to 0.92. Offsets and thresholds agree with gear within a few microvolts, and all 40 runs completed at tt, slow and fast in 31 to 42 s each (schematic). On the extracted core one run of 120 still stopped in the first CI run of the drawn core (fast, sample 16, 7 ns after the strobe, ngspice naming IREF). An abstol of 0.1 pA carried it through, at 50 s against 33 s for that run, as did a charge tolerance of 1e-15 C (84 s) and gear of order 1 (182 s), so the slicer deck now sets abstol to 1e-13.

Gain to the latch overstated by the gain run
   The first gain run read REP - DET 1 ns after the sampling edge, where it had already fallen to 0.946 mV of its 0.997 mV, and counted the switches' unequal injection (2.15 mV at the latch inputs at fast) as gain. It gave 41.1, 44.2 and 37.8 at tt, slow and fast. ``benches/core_gain.sp`` now amplifies a zero-input period and a 1 mV period and takes the difference, with the input read before the edge. On the schematic it gives 41.5, 45.1 and 35.7 (``signoff sim sweeps/design.toml core_gain --schematic``), so the fast corner is 1% under the 36 that the plan budgets. A latch offset sigma of 8 mV then refers to 0.224 mV at the input against the 0.22 mV budgeted, and the offset and threshold rows, which measure the whole slicer, judge the result. No circuit change was made for it.

First-stage gain read from one period
   The slicer search read the first stage's gain, which refers the offset before autozero to the input, from the one search period with the largest input below 3 mV. The switches' injection at the stage output (about 0.5 mV at fast) was then divided by a small input, and in the first sign-off run with the drawn core three of 40 runs at fast gave gains of 1.0, 2.3 and -1.4, and offsets before autozero up to 114 mV. The gain is now the slope of output against input over the nine code-0 periods, whose intercept takes the injection. The same three runs then read 6.9, 8.2 and 6.4, and the test case with 2 mV of injection, which the old reading failed, passes.

NMOS reset switches off when cold
   At 1.08 V, slow and cold, an NMOS switch alone at VCM (0.67 V) measured 1.8 GOhm. Every reset and track switch is a transmission gate. The reset gate measures 72 kOhm at VCM there (``benches/core_switch_ron.sp``, schematic), and the track gate, as repaired below, 24.9 kOhm at DET.

Track and short switches nearly off at mid-supply
   The track and short gates were minimum devices (0.3 um NMOS, 0.6 um PMOS, both 0.13 um long). With slow MOS, fast passives, 1.08 V and -20 C the low VB string puts DET at 0.543 V, where both devices sit near threshold, and the track gate measured 377 kOhm. Cs then tracked DET only partly in its 119 ns window, the divider from REP - DET to GP - GN measured in the slicer's transient fell to 0.52 against 0.72 static, and the threshold read 3.61 mV against 2.65 mV from the capacitor ratio. The slow corner lost 4.6% of its divider the same way. The kit's 0.13 um devices have the highest threshold of their type, so a longer device conducts more per width near threshold: at 0.55 V, slow and cold, a 1 um NMOS passes 4.2 uS at 0.13 um and 63 uS at 0.5 um. All six devices are now 0.5 um by 0.5 um NMOS and 1 um by 0.3 um PMOS, and the note on the switch row below gives their resistance over DET's range. What the track switches inject is removed when the short sets both plates equal, and they add 0.45 fF to DET. The crossing's threshold is 2.62 mV and its divider 0.718 (slicer bench, extracted core), and the transient divider lies within 1.1% of the static one at every corner (model bench, extracted core).

Switch resistance read from a replaced plot
   The first switch bench saved the track readings of one operating point and printed them after a second, by which time ngspice had replaced the plot and the readings were gone. Each reading is now printed right after its own operating point. The short was first read with both plates floating, where leakage left them at 0.465 V against DET's 0.631 V, so its run ties one plate to REP through a resistor that steps from 1e15 to 1 Ohm.

Switch row that the minimum gates passed
   The track_switch row (80 kOhm or less) reads the track gate at the detector's own operating point. At the slow corner DET sits at 0.631 V, away from the level where both halves of the gate conduct least, and the minimum gates read 58.4 kOhm there, so the row passed them. The switch bench now also drives DET and REP together from 0.25 to 0.85 V in 10 mV steps, each through 1 Ohm from one source, and prints the worst track and short resistance with the level at which it occurs. The project rows track_switch_range and short_switch_range hold both worsts to 40 kOhm at tt, slow and fast. track_switch stays as it was. The range covers DET's level at every corner and crossing (0.333 to 0.638 V) with margin.

   The run of 2026-12-26 (``signoff sim signoff/farwake.toml switch_ron --corner tt,slow,fast``, schematic) is given below, beside the same run on a copy with the minimum gates of the sampler before the repair (the patch of the planted fault sampler_min_switches, which carries exactly those devices). The minimum gates miss the new rows at the slow corner and still meet track_switch. Each track side and the short read alike, since their devices are the same. The crossings (``signoff sim sweeps/crossings.toml switch_ron``, the same day, schematic) give a worst of 27.7 kOhm at 0.59 V at slow_passives_fast and 9.9 kOhm or less at the other three, and the minimum gates read 386 kOhm at slow_passives_fast and 30.7 kOhm at slow_cold_high.

   .. list-table::
      :header-rows: 1

      * - Corner
        - DET
        - track, at DET
        - worst track and short, at
        - minimum gates: track at DET, worst at
      * - tt
        - 0.492 V
        - 8.05 kOhm
        - 9.59 kOhm, 0.68 V
        - 13.7 kOhm, 19.0 kOhm at 0.59 V
      * - slow
        - 0.631 V
        - 24.9 kOhm
        - 27.7 kOhm, 0.59 V
        - 58.4 kOhm, 386 kOhm at 0.53 V
      * - fast
        - 0.336 V
        - 6.07 kOhm
        - 6.42 kOhm, 0.50 V
        - 3.87 kOhm, 6.08 kOhm at 0.65 V

Code-4 search that could not reach a far flip
   The first CI run of the shorter search (2026-12-26, clean clone) failed the planted fault thresh_unit_decimal. With the array ten times too large the code-4 flip lies near 13 mV, 10 mV from where the search starts at 0.0401 VREF, and steps of 32 uV doubling from there, then the halvings, needed more than the 24 clock edges that the search then allowed. The slicer run of the model bench failed, so model_yield gave no figure instead of failing. A search may now take 40 edges and fails only once its target lies 40 mV from its start. Under the fault the search closes in 28 or 29 edges at the three corners with thresholds of 12.3 to 13.5 mV, normal runs are unchanged, and ``tests/cases/slicer_ideal_far.sp`` starts 9 mV from its flip.

Flip that depends on the decision before it
   The slicer's flip moves with the decision of the period before, so the flip that a search finds depends on its path. In the landed search (nominal, tt, extracted core, code 4) 3.0576 mV at REP - DET decided zero after a zero. In the new search 3.0504 mV decided one after a one, 3.0349 mV zero after a one, and 3.0672 mV one after a zero. The flip after a one therefore lies 7 to 32 uV below the flip after a zero. Run on the 40 tt samples with first steps of 0.2 mV and a first code-4 guess of 2.9 mV, in place of 0.25 mV and 3.0 mV, the landed search itself moved offsets by up to 17 uV (8.1 uV rms) and thresholds by up to 55 uV (20.2 uV rms, 13 of 40 beyond 20 uV), which is the run-to-run noise of the measurement whatever the search. The cause in the circuit was not looked for, and nothing was changed, because the threshold window (1.0 to 5.0 mV) and the offset limit (0.6 mV sigma) are far wider.

Slicer core layout
------------------

The entries below describe the first drawing of the core, which has since been redrawn compactly (see Drawn front end and detector).

Offset from tracks beside the switch rows
   In the first drawing the Metal2 track nearest each switch row coupled 0.15 to 0.19 fF to that row's NMOS gate lines (E0B, R0), which step at every phase edge, and left 0.79 mV between GP and GN. The tracks were reordered so that no signal track runs beside a switch gate line, which brought it to 0.06 mV (zero-input period of ``benches/fw_core_gain.sp``, extracted, tt).

Systematic offset of the extracted core
   The first extracted core gave a slicer offset of -0.594 mV and a threshold of 2.43 mV at tt with no mismatch (slicer bench, nominal), against about 0 and 3.07 mV on the schematic. The coupling of the pairs was unequal, for example 6.53 fF from GP to ICORE against 1.12 fF from GN, and ICORE (VCM) moves at the phase edges. Every differential row is now drawn so that each net's neighbours are its complement's neighbours. Both tracks of a pair run the same length between grounded shields, and every other track runs under the whole of each pair. GP and GN see 26.76 and 26.78 fF in all, and 0.751 and 0.755 fF to ICORE (``signoff extract signoff/fw_core.toml``). Smaller differences are left on the second-stage and latch inputs, which follow a stage of gain (1.50 against 2.94 fF from i2p and i2n to ICORE, 1.47 against 2.92 fF from lp and ln to vcml), because evening them out cost about 1.3 of gain at fast. The slicer gives +0.029 mV and 3.060 mV at tt, -0.004 mV and 2.808 mV at fast, and -0.057 mV and 3.242 mV at slow (slicer bench, extracted, nominal). The area grew from 13,918 to 28,592 um2.

Matched devices drawn in both directions
   The mirrored rows first drew the right half of each pair backwards, so half of each matched device's fingers carried current one way and half the other. The input pairs, the latch inputs, the cross-coupled latch devices and the four load resistors are now repeated by translation, with every finger's source on the same side, as ``dummy a b b a dummy b a a b dummy`` in the input pairs. The dummy between the halves keeps each pair's last drain beside the same neighbour: without it o2p and o2n differed by 0.70 fF to the tail node s2, and with it by 0.10 fF. The tails, the switches, the SR latch and the offset capacitors stay mirrored, since they carry no matched current or none in a set direction.

Gain lost with the stray feedback
   The first drawing had 4.8 and 6.4 fF between each second-stage input and the output of its own side (i2p to o2p, i2n to o2n), which raised the gain by accident. Without it the gain from GP - GN to the latch fell to between 23 and 30 at fast in trial drawings. The second-stage and latch inputs now run between two lines of their offset capacitor's other plate, whose coupling adds to C1 and C2. The core row gives 43.82, 48.61 and 36.94 at tt, slow and fast (``signoff run signoff/fw_core.toml``, extracted), so the fast corner has 2.6% margin over the 36 that the row asks.

Gain to the latch lost to the input wiring
   On the extracted core the gain from REP - DET to the latch inputs is 32.2, 36.0 and 26.7 at tt, slow and fast (``signoff sim sweeps/design.toml core_gain``), against 41.5, 45.1 and 35.7 on the schematic and the 36 that the plan budgets. The 26.8 fF of wiring and shields on each of GP and GN take the Cs divider from 0.82 to 0.73, and the wiring on the second-stage and latch inputs lowers the C1 and C2 dividers. The latch offset is then divided by less, but the offset sigma on the extracted core is 0.225 mV and the threshold stays within 1.95 to 3.79 mV over 120 runs, so the rows that gate the slicer are met. Larger sampling capacitors and a shorter route from the sampler to the core restored it in the drawn slicer block (see Drawn front end and detector).

Junctions of the shorted dummy switches
   The four dummies beside the equalising switch have their source tied to their drain. Magic then writes that terminal with no area, and its SPICE writer gives the whole Metal1 area of the node to the first such dummy that it visits and none to the other. In the first drawing this put 10.75 um2 on XD0N (on GN) and 7.15 um2 on XD0PP (on GP). GP and GN are now wired identically, so both nodes carry the same 3.82 um2 on their NMOS dummies. Which device type receives the area still depends on the visiting order, so the case stays in signoff/pending, and the slicer's offset on the extracted core is what would show an imbalance.

Drawn front end and detector
----------------------------

Gain lever before the drawing
   With no wiring at all the schematic gave 35.7 from REP - DET to the latch at fast (Cs divider 0.819, first stage 7.75, C1 divider 0.761, second stage 7.75, C2 divider 0.954; ``signoff sim signoff/farwake.toml core_gain --corner fast --samples 0 --schematic``, 2026-12-26), so no drawing could reach 36. Cs and the threshold units were scaled together by 1.5, 2 and 2.5 in area, which gave 37.2, 38.1 and 38.6 at fast: the divider saturates, because the C1 divider then limits. The second-stage pair's gate is most of what C1 drives, so it was tried at 4 um x 0.25 um, 2 um x 0.5 um, 2 um x 0.25 um (the run stopped with a time step too small), 3 um x 0.35 um and 3 um x 0.3 um with Cs doubled: 39.2, 37.8, none, 39.8 and 40.1. A narrower pair at 0.5 um loses gm, since it leaves weak inversion. Narrowing the first-stage pair to 2 um raised the divider to 0.871 but cost 13% of the first stage's gain (33.1 in all). Cs doubled with the second-stage pair at 3 um x 0.3 um was taken: 40.1 at fast on the schematic, with the C1 divider at 0.824. At 0.67 uA/um the 0.3 um device has a gm/ID of 24.5, as the 4 um x 0.5 um pair had at 0.5 uA/um (``sizing/gmid_nmos.sp``, tt). Doubling Cs adds about 430 fF to DET and REP while they track. The detector's hold caps were cut from 8 um to 4 um squares, which holds its decay time constant at 55.4 ns at fast against 44.2 ns before (rf bench, schematic), under the 60 ns that the votes allow. The drawing's targets were then set from it: a divider of 0.85 or more at every corner (about 10 fF of wiring on each of GP and GN), and a gain of 36 or more, so the drawn core may lose up to 7% of its own gain.

Coarse ratio of a paired-unit array
   Doubling the threshold units was first done by placing two 1.14 um squares for each unit, with each half of Cs an 11.9 um square, which keeps VREF Ct / Cs exactly as before. The slicer at tt then read 3.13 mV at the fine middle code and 8.79 mV at the coarse one, a ratio of 2.81 against 3.09 on the landed schematic (slicer bench, nominal, schematic). A 26 um decoupling cap on VREFC in place of 15 um changed nothing (2.81). With single 1.61 um units the same bench read 2.90 and 8.83 mV (ratio 3.05), and with the paired units and the old 8 um hold caps 2.94 and 9.07 mV (ratio 3.09), so the paired units and the smaller hold caps together moved the fine flip by 0.23 mV. Its cause was not found; the single 1.61 um unit was kept, as in the flips before.

Code-0 offset from the dummy plates
   With the lever the slicer's nominal offset at fast was -0.188 mV on the schematic, against -0.073 mV before it (slicer bench, schematic). It grew as DET and REP lost capacitance: -0.142 mV with the old 8 um hold caps, -0.281 mV without the n-well junctions. Moving the second-stage pair back or the sampling caps to one 11.9 um square each changed it little (-0.186 and -0.131 mV), and the GN dummies' plates on VREF in place of VSS changed nothing (-0.188 mV). The GP units' plates hang on driven nodes whose gating cells see every SH edge, while the GN dummies' plates sat on VSS. The dummies now sit on the plate node of a fourth gating cell whose bit is tied low, with its own driver pair, which gives +0.066, +0.011 and -0.002 mV at fast, tt and slow (schematic). On the extracted block with the three-finger sampler switches the nominal offset is +0.016, -0.016 and +0.120 mV at tt, slow and fast (``signoff sim signoff/farwake.toml slicer --corner C --samples 0``, 2026-12-26), so the fast corner is 0.02 mV over the 0.1 mV that the drawing aimed at. It was +0.065 mV with two-finger switches, whose short could not be drawn as its own mirror image. It was not pursued further, because the offset rows judge the spread over 40 samples and the threshold window is far wider. With the latches' step-control copies in the slicer deck (see the note on the slicer runs that stopped) the same runs read +0.023, -0.005 and +0.062 mV at tt, slow and fast (``signoff sim signoff/farwake.toml slicer --corner tt,slow,fast --samples 0``, commit 71d8177), within the 0.1 mV: most of the 0.12 mV at fast had been the latch's integration error.

N-well junctions of the detector
   The schematic carried each output's n-well junction as an ideal 60 fF. LVS refuses an ideal capacitor in a drawn cell, and refused the kit's cparasitic too. Magic's extraction gives no n-well capacitance to the substrate: widening the DET wells by 28.6 um2 moved DET's capacitance to VSS by -0.15 fF (``signoff extract signoff/fw_det.toml fw_det``). Every deck that holds the detector now adds ``benches/det_wells.inc``: the area and edge capacitance of the kit's n-well diode (ddnwpsub) for the four drawn wells of 10.84 um by 11.91 um, about 61 fF an output at zero bias. The whole kit diode, with its leakage branches, was used first; two slicer runs that stopped with it named its inner node, but the cause lay in the latch's step control (below), and the capacitance alone stays. Without it the rf bench read attack time constants of 38.6, 34.6 and 45.5 ns against 42.1, 37.5 and 49.8 ns at tt, slow and fast (schematic).

Detector drawing
   With 0.6 um between the rhigh bodies, DRC failed pSD.b, EXTB.b, EXTB.c, Sal.b and Sal.d, and no smaller gap lets every implant and block layer merge, so the resistors stand 0.9 um apart. The tails at 0.6 um failed pSD.b and stand 0.7 um apart. The first extraction gave 21.8 fF on RFP and 25.4 fF on RFN, because RFN's track ran beside the resistor row's ground track and RFP's beside the short VB track. A grounded track below RFP brings them to 26.2 and 25.7 fF. The drawn detector's step on its own pins is 10.57, 12.11 and 9.09 mV at tt, slow and fast against 10.57, 12.10 and 9.09 mV on its schematic (``signoff run signoff/fw_det.toml``), and extraction adds 38.57 fF to DET and 38.21 fF to REP, 3.80 fF of it between the two.

Compact core
   The first drawing ran every net on its own track along each device row, which cost the two stages 17% of their gain at fast once the new second-stage pair was in it (37.98 against 45.89, ``signoff sim signoff/fw_core.toml core_gain --corner fast --samples 0`` on a scratch copy). Each stage now stands about its own axis with its reset switches below it, and the input gates land on two straps that change places at the axis. In the first compact draft i2p against i2n (3.0 fF) and lp against ln (3.1 fF) held the gain at 38.65 at fast, and sn to x2 against rn to x1 (2.66 against 0.12 fF) gave -0.737 mV of offset at tt (slicer bench, extracted); the twisted two-layer bus and a symmetric strap order in the latch removed both. E0 coupled 0.231 fF to GP against 0.059 fF to GN until the switch drops moved beside the row and a substrate tie went under the stubs (0.004 fF apart now). Metal4 of the top plate's net under each offset cap's bottom plate, and strips of it in the gaps, took the fast gain from 40.4 to 43.6, and o1p against o2n (2.65 fF) cost 0.34 of gain until the VSS trunk ran between them. The core measures 5,745 um2 with 400 fF of wiring, against 28,592 um2 and 1,511 fF, and its gain row reads 50.5, 54.2 and 43.8 (``signoff run signoff/fw_core.toml``). GP and GN carry 3.10 and 2.96 fF inside it against the 3 fF aimed at, of which the PMOS switch row and its riser take 0.93 fF of GP's. The gain bench stopped once at tt with a time step too small at the 1375 ns edge, ngspice naming IREF, and now takes the slicer deck's abstol of 1e-13 (50.5354 against 50.5356 on a hand run with and without it).

Sampling caps and threshold units in one array
   The four Cs halves stand in two columns with GP upper left and lower right, and the two rows of units lie between them, each tabbed in TopMetal1 to the Cs half of its own net. In the first drawing the inner units and the caps' inner edges stood about 5 um apart and GP and GN had 1.94 fF between them outside the core. The inner units now sit 4.94 um off the centre line, beyond the extraction's 8 um halo, and GP and GN cross once in Metal5 and Metal4 with both paths one length, which leaves 0.75 fF. One 11.9 um cap_cmim extracts with 1.62 fF from its top plate to the substrate and 2.67 fF from its bottom plate, so the top plate is on GP and GN. Each top plate is framed on three sides by TopMetal1 tied to its own bottom plate, which turns its fringe into sampling capacitance: GP's load to VSS outside the core fell from 6.76 to 4.63 fF. The cmim PCell draws a 1.26 um TopMetal1 patch on a 1.61 um unit, which fails TM1.a (1.64 um), so each unit carries its own 1.64 um patch. The ntap1 PCell's nBuLay reaches 0.24 um beyond its active, and NBL.e wants 1.0 um from it to other N+ active, so the sampler's PMOS row stands 1.4 um above its NMOS row.

Faults that no longer reached the simulation
   Two planted circuit faults patched the schematics of blocks that are now drawn, the detector's tails (det_tail_4x) and the threshold units (thresh_unit_decimal). A drawn block is simulated from its extraction, so a patch to its schematic alone would only break LVS. The detector fault now widens the bias tree's leg that feeds the detector's tail diode (det_bias_4x), which puts the same 2 uA in each tail: the rf bench read 7.89, 8.06 and 7.40 mV at tt, slow and fast with it (extracted detector), so detector_step fails at tt and fast.
   The threshold array is drawn too, so the model's fault (thresh_unit_decimal, the units typed ten times too wide) now patches VREF's resistor instead (vref_three_units, the coarse leg's three units typed into VREF), which triples the threshold at every fine code. A model bench on a patched copy read 9.16 and 8.47 mV at the middle code and missed 863 and 4,029 words of 10,000 at tt and fast (``signoff sim signoff/farwake.toml model --corner tt,fast --samples 0``, 2026-12-26, before the held divider below). A consistent patch of the units in both the schematic and the layout script was tried first: units of 3.61 um overlapped the array's wiring and the block no longer matched its schematic.

Sampler unsettled at slow
   With the sampling caps doubled and the switches as before, the model bench read the slicer's transient divider 5.55% under the held one at slow (0.816 against 0.864, ``signoff sim signoff/farwake.toml model --corner tt,slow,fast --samples 0``, extracted block), against 1.3% and 0.7% at tt and fast, so divider_match failed there. On the schematic at slow, wider track gates alone took the transient divider from 0.835 to 0.862 (two fingers) and 0.872 (three), and widening the short as well, which moves the held difference onto GP - GN, mattered as much. With two fingers on all six devices the extracted block read 2.13% under at slow. Each switch now has three fingers of the old size.

Static divider from copies of the schematic's caps
   Once the front end was drawn, the model's static divider, which placed copies of the schematic's sampling caps and units on probes, read 0.902 against a transient 0.849 at tt (-5.8%). The drawing adds capacitance that the copies lack: the frames round each sampling cap's top plate (7.8 fF a side) and the units' TopMetal1 tabs. The held slicer deck now drives opposite currents into the input plates through the closed short and reads GP - GN over xp - xn on the block as extracted, which gave 0.860 against 0.849 at tt. The threshold itself never used the copies: it is VREF times the share of GP - GN that the code's plates move, over the transient divider. The copies of the sampling caps then served nothing and were removed with their probe; the array's copy stays, since its capacitance over the array's share gives GP's capacitance for the kT/C of the noise estimate.

Model refused the dummy bit
   With the GN dummies on the dummy bit's plate node, the model refused the held slicer's run ("threshold array shares of GP out of order"): its shares were GP - GN per volt on VREF as magnitudes, which assumed dummies at VSS, and code 0 now reads almost nothing. The shares are now signed and the whole array's span is read from code 0 to code 7, which gives the same threshold with the dummies on either node (``tests/test_model.py``).

Slicer runs that stopped on the drawn block
   Until the copies below, every sign-off run with the drawn slicer block stopped one to four of the 120 slicer runs with a time step too small, at a phase-request edge or 0.6 ns into the transient, ngspice naming the detector's n-well junction or a node of the bias tree (IREF, ICORE, PDIODE). Integration settings tried one after another (trtol 7 to 14, gear, xmu 0.4, rshunt 10 GOhm, abstol 0.1 and 1 pA, vntol 10 uV, itl4, the wells as their capacitance alone) each let the stopped decks through and stopped others in the next run. The named node was not the cause: ngspice keeps it from an earlier failed iteration, and with its debug output a stopped deck (fast sample 24, with the wells as linear capacitors) printed NaN at IREF at each retry. A wrapper round the OSDI models' evaluation, a diagnostic preload outside the project, showed the failing step: 0.5 ns after the latch strobe the step had grown to 146 ps and was tried at 292 ps, and on its first Newton iterate the latch's PSP devices saw sn, rn, Q and QB at -1600 to +720 V, and NaN came out of the PSP junctions once the iterate reached 6e7 V. The latch's nodes hold a few fF, under the charge tolerance of 10 fC, so the truncation error did not see them, while sn and rn parted with a time constant of 80 to 135 ps (from the accepted points). A trapezoidal step near twice that time constant leaves the Newton matrix nearly singular. ngspice's OSDI devices start each Newton iteration from the last iterate, not from a prediction out of the accepted states, so every retry at an eighth of the step started from the NaN, down to the least step.

   The slicer deck now copies the differences sn - rn and Q - QB (the set-reset latch after it regenerates too) onto 1 pF each through behavioural sources that load nothing, each through a tanh with its knee at 0.3 V so that a settled latch costs no steps. That charge is above the tolerance, so the step control follows each latch as it parts. With the knee at 50 mV and the latch's copy alone, all 120 decks of the sign-off set ran and so did 120 decks with the seeds moved (11 to 19 and 110 to 140 in place of 1 to 40); with Q - QB copied too and a step ceiling of 10 ns, one of the sign-off set stopped (slow, sample 9): its sn and rn were 40 mV apart and still near mid-rail, where the knee had already flattened the copy, and the next step blew up in the set-reset latch. With the knee at 0.3 V all 120 decks of the sign-off set ran, where the same decks without the copies had stopped one (tt, sample 40) and five with the wells as linear capacitors, and so did the 120 decks with the seeds moved (hand runs of signoff's decks, 2026-12-26) and the 120 slicer runs of the clean-clone CI run of commit 71d8177. The copies moved the flips by 37 uV rms (offset), 42 uV rms (threshold) and 64 uV rms (coarse threshold) against the runs without them, with means within 6 uV: the latch's own integration error. On eight decks (seven of them with the wells as linear capacitors) the latch's copy matched runs with a charge tolerance of 1 fC within 7 uV, which take about 1.7 times as long, while the two of those decks that ran without it lay 94 and 103 uV away. The slicer runs now take 1082 Newton iterations a clock period against 1025, with the step ceiling raised from 5 to 10 ns, which takes about 3% fewer. With the copies, trtol 20 in place of 14 took 16% fewer iterations a period on ten decks, with the flips within 11 uV (offset) and 36 uV (threshold) of trtol 14, but stopped one run of the sign-off set (fast, sample 34): at the first strobe the latch's iterate already ran to 35 V, because the step that the copies allow grows with trtol and the parting begins within one step. trtol stays at 14. The other decks that hold the latch (the records, core_gain and the current and agreement benches) carry no copy: they decide with the signal well away from the flip, except where noise or the agreement bench's bracket brings a sample near it, and none of them stopped in the sign-off runs of the drawn design.

Inner nets of the drawn slicer block
   GP and GN are inner nets of fw_slicer now, and the benches probe them as v(xslicer.gp) and the core's nets as v(xslicer.xcore.o1p). signoff renames the latter in its own decks to the extracted block's flat names (xslicer.xcore_o1p), but not in the decks that the model writes, so the model renames them itself when the netlist's fw_slicer is flat. The core placed in the block at a position off the 5 nm grid put every core shape off the grid in DRC, so the placement is snapped.

Manchester records at slow and fast
-----------------------------------

The Manchester word and the constant-carrier record run at tt in the sign-off and at slow and fast by ``make manchester``. In the run of 2026-12-26 (``signoff sim signoff/farwake.toml manchester jam --corner slow,fast --samples 0``, fw_core extracted, the other blocks from their schematics) the Manchester word 0xB4 woke at 18.75 us at both corners with no wrong decision among the 72 counted, the correlator matching on samples 1 and 2 of each chip, and the constant carrier against WORD = 0xFF gave no wake with all 75 decisions that the controller took one. The records carried 401 and 463 uV of noise at slow and fast, from 14.87 and 15.56 nA injected.

Coarse threshold range
----------------------

RANGE high steps the same binary array from VREFC in place of VREF. VREFC is a leg of its own in fw_bias: a fourth 1 uA PMOS mirror leg, whose drain sits near that of the leg feeding VB, into three rppd units of VREF's own geometry in series. The model bench reads 225.8 mV against VREF's 75.3 mV at tt, a ratio of 2.999 (``signoff sim signoff/farwake.toml model --corner tt --samples 0``, 2026-12-26, schematic bias tree). A 15 um square cap_cmim (0.34 pF) gives the leg VREF's time constant, 76 ns, so the plates' recharge after each step settles within the period. Two NMOS switches (1 um by 0.13 um) pass VREF or VREFC to the plate drivers, and an inverter in fw_thresh drives the second from RANGE. VB and the string above VREF are not touched, and the rf bench reads the same detector step as before (10.5917 mV at tt, schematic). The leg adds 1.0 uA: the current bench reads 26.867 against 25.868 uA at tt in the Manchester mode (extracted core).

Coarse flips under the plain ratio
   In the first 120 slicer runs with the coarse search (2026-12-26, extracted core) the coarse middle code flipped 60, 103 and 25 uV on average under its start at the fine flip times VREFC / VREF, at tt, slow and fast, 0.4 to 1.0% of 9 mV, with a spread of 37 to 43 uV. The coarse plates draw three times the charge from a leg of three times the resistance, so VREFC droops about three times as far as VREF at each recharge, which takes the ratio of the thresholds to 2.94 to 3.02 in those runs. At fast the search also took 5 periods on average in place of 3, because after the replica's 6 mV jump its tail landed each decision up to 10 uV past its aim, so brackets of one 64 uV step read a little wider than the 72 uV at which they were to close. The search now starts 0.65% under the plain ratio, the mean of the three corners, steps by 96 uV and closes at 110 uV. At fast it took 3.8 coarse periods on average and 19 clocks at most.

Mismatch samples drawn afresh
   The devices added to fw_bias and fw_thresh come before the rest of the circuit in the netlist, so every later device draws another mismatch value, and each sample number is a different part from the one before the range was added. The first 120 runs with the coarse search (the runs of the note above) gave an offset sigma of 0.216 mV at tt against 0.225 mV, and the fine threshold of every run within 2.01 to 4.17 mV against 1.94 to 3.72 mV, the highest at slow sample 33, a part whose code-0 flip lies 0.90 mV above its idle difference. The fine array itself moved little: the nominal threshold at tt is 3.0485 against 3.0654 mV, with the VREF switch now in series with the plate drivers' recharge.

Reject word too near the coarse threshold at slow
   The first reject word, at 32 mV, stepped 6.97 mV at tt, 8.05 mV at slow and 5.96 mV at fast, against midway points of 6.05, 6.34 and 5.60 mV between the mean fine and coarse thresholds of the 40 runs at each corner. At slow the overshoot of the detector at the carrier's start (see the note on the overshoot) lifted one decision of the first word above the coarse threshold, which the row then counted as a bit error, although the flag stayed low. The reject word is now at 30 mV, which steps 6.17, 7.13 and 5.26 mV, and the bit errors are counted over the second word and the two carrier-free bits before it, as the word record counts them. The first word is judged by the flag, and its one-decisions are printed (reject_ones).

The coarse records at slow and fast run outside CI, by ``make coarse``, which also runs the same record at tt with RANGE low (``signoff sim sweeps/design.toml coarse_fine``). In the run of 2026-12-26 (fw_core extracted, the other blocks from their schematics) the record with RANGE high raised no flag through the first word and took no one-decision there at tt, slow and fast, and the word at 80 mV woke at 20.75 us with no wrong decision among the 40 counted, the correlator matching on samples 1 and 2 of each bit. With RANGE low the first word gave 16 one-decisions and woke the receiver at 10.75 us, so the fine range wakes on the record that the coarse range rejects.

At the four crossings of the specification's ranges the nominal slicer runs (``signoff sim sweeps/crossings.toml slicer --samples 0`` at the crossing corners, 2026-12-26, extracted core) put the coarse middle code at 9.69 mV (slow and cold at 1.32 V), 8.27 mV (fast and hot at 1.08 V), 7.87 mV (slow MOS, fast passives) and 10.01 mV (fast MOS, slow passives), 2.957 to 2.999 times the fine one, whose middle code lay at 2.61 to 3.36 mV, against 2.62 to 3.38 mV before the range was added. The select switch and the plate drivers therefore settle VREFC onto the plates at every crossing as they settle VREF.

``make codes`` runs the slicer's search at every code of both ranges at tt, nominal, a run for each code from 1 to 7, and takes each threshold from the code-0 flip of its own run (commit 71d8177, 2026-12-26, extracted slicer block):

.. list-table::
   :header-rows: 1

   * - Code
     - Fine range, mV
     - Coarse range, mV
   * - 1
     - 0.825
     - 2.241
   * - 2
     - 1.577
     - 4.523
   * - 3
     - 2.265
     - 6.814
   * - 4
     - 3.144
     - 9.089
   * - 5
     - 3.845
     - 11.254
   * - 6
     - 4.629
     - 13.591
   * - 7
     - 5.415
     - 15.873

A line through zero gives 0.773 mV a code in the fine range and 2.264 mV in the coarse range, 2.928 times as much. The largest step error is +0.106 mV in the fine range (14% of a step, from code 3 to 4) and -0.100 mV in the coarse range (4.4%, from code 4 to 5). The fine errors run from -0.085 to +0.106 mV, about twice the path noise of a code-4 flip (up to 55 uV, see the note on the flip that depends on the decision before it), and the model's held block shows the same sign: its middle code lies 2.5% above four of its steps (3.087 against 3.011 mV at tt), so the four units of bit 2 move a little more charge onto GP than four single units would. Its cause in the drawn array was not looked for. Before the gain lever and the drawn front end the same run gave 0.756 and 2.249 mV a code, with largest step errors of 0.011 and -0.095 mV.

Crossings
---------

The shortest bench of each block was run once at the crossings of the specification's ranges, outside CI, by ``make crossings`` (``sweeps/crossings.toml``), with fw_core extracted and the other blocks from their schematics. The corners are slow MOS and passives cold at 1.32 V (slow_cold_high), fast MOS and passives hot at 1.08 V (fast_hot_low), slow MOS with fast passives at 1.08 V and -20 C (slow_passives_fast), and fast MOS with slow passives at 1.32 V and 85 C (fast_passives_slow). The run of 2026-12-25 after the sampler's switch repair is given below. No block stopped working and no row was missed there, so no case was added as a row. The first run of the crossings, with the old switches, met every row too, but read a threshold of 3.61 mV at slow_passives_fast, where the capacitor ratio gives 2.65 mV (see the note on the track switches).

.. list-table::
   :header-rows: 1

   * - Corner
     - rf step, tau
     - track switch
     - slicer offset, threshold, divider (nominal)
     - slicer threshold (samples 1 and 2)
     - model divider, static
     - word
     - carrier-free
   * - slow_cold_high
     - 12.11 mV, 28.8 ns
     - 9.1 kOhm
     - -0.030 mV, 3.24 mV, 0.742
     - 3.24 to 3.74 mV
     - 0.740
     - woke, 0 bit errors
     - no wake, 0 ones
   * - fast_hot_low
     - 9.15 mV, 40.2 ns
     - 7.8 kOhm
     - +0.049 mV, 2.81 mV, 0.723
     - 2.64 to 3.46 mV
     - 0.723
     - woke, 0 bit errors
     - no wake, 0 ones
   * - slow_passives_fast
     - 12.07 mV, 26.5 ns
     - 25.1 kOhm
     - -0.027 mV, 2.62 mV, 0.718
     - 2.34 to 3.17 mV
     - 0.716
     - woke, 0 bit errors
     - no wake, 0 ones
   * - fast_passives_slow
     - 9.17 mV, 42.3 ns
     - 6.3 kOhm
     - -0.019 mV, 3.38 mV, 0.746
     - 3.26 to 3.92 mV
     - 0.748
     - woke, 0 bit errors
     - no wake, 0 ones

The slicer offsets of the two mismatch samples lay between -0.305 and +0.360 mV, and the nominal threshold between 2.62 and 3.38 mV over the four crossings. At every crossing the transient divider lies within 0.4% of the static one. The model at the crossings misses at most 1 word of 10,000 in the 8-bit mode and 2 in Manchester mode at 40 mV, and its noise estimate is 384 to 468 uV. The records carried that corner's estimate, 13.6 to 16.2 nA at DET and REP.

Model
-----

Sampled nodes floating in the held slicer
   The model reads the threshold array's share of GP from an .ac run of the slicer held in its amplify state, where GP and GN have no dc path. With rshunt alone the operating point left them at 0.17 V, the first stage was off, and the divider from REP - DET to GP - GN read 0.77 against 0.73. ``benches/model_slicer.sp`` holds GP and GN at VCM through 1 GOhm each, 180 times GP's own impedance at the 100 kHz of the .ac run (``signoff sim signoff/farwake.toml model``, tt, extracted).

Static divider where the sampler does not settle
   The model referred GP - GN to REP - DET through the divider of its .ac run, which assumes that Cs settles fully in every track window. With the old track switches the slicer's transient divider was 4.6% under it at slow, and the model read the threshold 4.6% low there (3.19 against 3.35 mV). The model bench now runs the slicer deck at its corner and takes the divider that the transient measures, for the threshold, the code step, the first stage's noise and kT/C. The divider_match row holds the two within 2%, and after the switch repair they agree within 1.1%.

Worst part of the Manchester false-wake rate
   The false-wake rate of a part is set by its offset. In the 8-bit mode it grows with the one-probability p, so the part at -3 sigma, toward more ones, is the worst. In Manchester mode every bit needs one chip vote of each value, so the rate (p^2 (1 - p^2))^8 peaks at p^2 = 1/2 and a part that decides one on every sample never wakes. With the -3 sigma rule code 0 passed in Manchester mode. The model now takes, for each code, the part within 3 sigma of the spread whose rate is highest.

Manchester false-wake row that another row always preceded
   The manchester_false_wakes row takes the fixed 1.0 mV threshold with no offset. There the Manchester rate reaches one a minute only at 2.08 mV of noise, where the 8-bit rate does at 0.75 mV, so model_false_wakes always fails first, and the row never looks at the part whose one-probability squared is near 1/2. The model now also prints the rate of the worst part at the middle code's threshold over parts within 3 sigma of the specification's 0.72 mV spread, found as in the code search, together with that part's offset. The project row manchester_worst_part_false_wakes holds it to one a minute at every corner, and manchester_false_wakes stays. The new row fails once the middle code's threshold falls under 2.36 mV at tt's noise and under 2.39 mV at fast's, against 3.00 and 2.78 mV. The model run of 2026-12-26 (``signoff sim signoff/farwake.toml model --corner tt,slow,fast``, model with block parameters from the extracted core) gives 1.1e-18, 2.3e-30 and 4.3e-9 false wakes a minute at tt, slow and fast, each for the part 3 sigma (2.16 mV) toward more ones, with thresholds of 3.00, 3.22 and 2.78 mV and noise of 419, 403 and 464 uV rms (.noise estimates).

Deck parameter overridden by the deck's own line
   ngspice keeps the last definition of a .param. The rf deck defines its pin amplitude itself, so a parameter line inserted after the title, as the word bench inserts its 100 MHz amplitude, was overridden. The agreement bench inserts its line just before the control block, and a test runs ngspice on a small deck to check that the line wins.

Controller
----------

Unknown falling-edge flop in the RTL bench
   rst_n started at 0, so Icarus saw no falling edge and the flop clocked on the falling edge stayed unknown. The bench now drives rst_n from unknown to 0 at time 0.

Undriven outputs in synthesis
   Yosys reported the outputs as undriven because the kit's cells were black boxes. The synthesis script reads the Liberty file first.

A multiplexer per window flop
   The window's shift enable mapped to 29 mux2 cells. The window now shifts every period with the decision gated by the strobe, which behaves the same and passes the bench.

Planted controller fault counted as a crash
   The controller's bench stopped with a fatal error when it found failures, so under the planted vote-pair fault it printed no figure and the fault was judged a crash, not a catch. The bench now prints its failure count and ends normally, and the logic_bench row judges the count. The reset test does the same.

Numeric node names in the transistor view
   Stripping the underscores of names such as _008_ left bare digits. Such names now get an n prefix.

Time step too small on the clock in the gates deck
   The controller as transistors stopped at 7.5 us with the default settings, and at 0.5 us with gear at the default reltol. The decks with the transistor controller use gear, reltol of 1e-4 and KLU.

Pin order of Yosys's SPICE writer
   With the kit's cells read from Liberty, write_spice wrote the flip-flops' pins as CLK D Q RESET_B, which is not the order of the kit's SPICE subcircuits. ``scripts/ctrl_spice.tcl`` reads port-only stubs made from the kit's Verilog cell models, whose port order is that of the SPICE subcircuits, so write_spice follows it.

Phase-request check stopped the build
   With the 64-decision window Yosys mapped LATR as an XNOR followed by an inverter, because the window's take signal also reads it, and the synthesis script's check, which looked one cell back from each request, stopped the build. The check now follows each of SMP, LATR and AZR back to the flops and requires exactly one XOR-type cell and at most one inverter, which is also stricter for AZR than the old check.

Empty pins written onto ground
   write_spice writes a pin that is listed but left unconnected, such as an unused Q_N, onto VSS. ``scripts/ctrl_spice.py`` gives an output found on a supply its own open node, and refuses an input on a supply, which synthesis never leaves because every constant is a tie cell.

CI cost
-------

The whole CI run, ``time .ci/run`` on a clean clone with an empty HOME, was measured in three back-to-back pairs on one 8-core machine on 2026-12-26. Commit 55bbda7, before the changes below, took 22.0, 21.5 and 23.2 minutes of wall time and 113.1, 108.9 and 115.0 CPU-minutes of user time. The first two pairs ran this design without the slicer's trtol of 14 (commits 40127a5 and 214094b, which differ only in one test): 13.2 and 13.8 minutes and 71.1 and 76.3 CPU-minutes, 63% and 70% of the tip's user time, which met two thirds only within the machine's run-to-run spread of 5 to 7% in every bench. The third pair ran it with trtol 14 (commit 4e07697): 12.8 minutes and 66.3 CPU-minutes, 58% of the tip's. Both ended in SIGNOFF OPEN for ``farwake.toml`` (only the pending project row gain_to_latch) and SIGNOFF PASS for ``fw_core.toml``, with every planted fault caught. The same rows, corners, samples, seeds, records and planted faults ran in both (the later run adds the project rows manchester_jam_ones, track_switch_range, short_switch_range and manchester_worst_part_false_wakes, and the planted fault sampler_min_switches). The values.csv files of the third pair were compared row by row, and the slicer's run logs sample by sample:

.. list-table::
   :header-rows: 1

   * - Row
     - Largest change, 55bbda7 to 4e07697
   * - wake_typical, wake, bit_errors, asleep, asleep_ones, manchester_wake, manchester_bit_errors, manchester_jam
     - none; every decision of the word and Manchester records is the same, and the wake times agree within 0.1 ns (first pair)
   * - detector_step, detector_match, track_switch, gain_to_latch, logic_bench, logic_reset, flow rows, latchup_ties, wide_metal_space, model_yield, manchester_yield, model_agreement
     - none (detector_step to six digits, track_switch within 0.01 Ohm)
   * - offset (sigma of 40 samples at tt)
     - 0.2245 to 0.2252 mV (+0.0008 mV); single samples by up to 24 uV (slow sample 20), 7.7, 7.1 and 7.7 uV rms at tt, slow and fast, 4 of 120 beyond 20 uV
   * - offset_before_autozero (sigma)
     - 7.231 to 7.189 mV
   * - threshold (120 samples)
     - up to +49 uV (tt sample 27), 16.8, 13.2 and 12.6 uV rms at tt, slow and fast, with mean changes of +4.6, -6.4 and -4.3 uV, 22 of 120 beyond 20 uV
   * - supply_current, supply_current_budget
     - 25.815 to 25.868 uA, from the four settled periods that the bench now averages
   * - divider_match
     - -0.235 to -0.117% at tt, -1.049 to -0.950% at slow, -0.071 to +0.027% at fast, from the slicer's step ceiling of 5 ns in the model's nominal run
   * - model_false_wakes, manchester_false_wakes
     - -2% at fast (7.93e-7 to 7.79e-7 a minute), through the same divider
   * - model_sensitivity_stretch
     - -0.01 mV

The threshold and offset changes of single samples exceed 20 uV in 22 of 120 thresholds and 4 of 120 offsets. They lie within the path noise of the slicer's measurement, which another search path of the landed search gave on the 40 tt samples (thresholds up to 55 uV and 20.2 uV rms, offsets up to 17 uV and 8.1 uV rms), see the note on the flip that depends on the decision before it. The quiet and jam records now count 43 and 75 decisions in place of 46 and 78, because the three clock edges before the controller's first take are no longer counted (see the note on the decisions counted before the first take).

Cost of the slicer runs
~~~~~~~~~~~~~~~~~~~~~~~

A slicer run of the landed search (nominal, tt, extracted core, 2026-12-26) spent 32.5 of its 36.2 s evaluating devices, over 5,838 accepted and 1,611 rejected time points and 28,030 Newton iterations on 884 equations (``rusage all``). About 175 of the 290 time points of a clock period lie within 10 ns of its two edges, where fw_phase orders the switches and the latch regenerates, so a run costs about the same for every period that it simulates and little for anything else. The search therefore takes fewer periods. The code-0 search starts at the idle difference with steps of 0.25 mV, as before, and ends once its bracket is 18 uV wide. The code-4 search starts 0.0401 VREF above the code-0 flip, spends one period letting the replica settle after its 3 mV jump, steps by 32 uV and ends at 36 uV. In the 120 runs of ``signoff sim signoff/farwake.toml slicer -j 5`` (2026-12-26, extracted core, with other work on the machine) the two searches took 10.8, 11.4 and 11.6 periods on average at tt, slow and fast, and 15 at most, against 18 in the landed search. A run took 16.1 s of user time on average, against 27.2 s for the landed search on the 40 tt samples under the same load.

Each setting was weighed on the nominal tt run (extracted core) against the landed deck's 27.8 s of user time:

.. list-table::
   :header-rows: 1

   * - Lever
     - Saving
     - Effect on the figures
     - Taken
   * - step ceiling 5 ns in place of 2 ns
     - 9%
     - offset unchanged, threshold 0.5 uV lower, divider 0.13% higher
     - yes
   * - step ceiling 10 ns
     - none beyond 5 ns
     - threshold 3 uV lower
     - no; taken later with the latches' copies, which it saves about 3% beside (see the note on the slicer runs that stopped)
   * - step ceiling 20 ns
     - none
     - the run failed
     - no
   * - reltol 1e-3 in place of 1e-4
     - 46%
     - offset 38 uV higher
     - no
   * - trtol 20 in place of 7
     - 16%
     - offset 15 uV higher
     - no
   * - abstol 1e-12 in place of 1e-13, or KLU
     - none
     - none
     - no
   * - code-0 search from the first edge, without the idle period
     - one period of about 13
     - the fits lacked spread in 8 of 40 runs at tt, and with the first period in them the divider moved by up to 1.1% and offset_raw_mv by up to 1.1 mV
     - no
   * - code-4 bracket closed at 36 uV in place of 18 uV
     - about one period
     - threshold change against the landed search 15.8 uV rms at tt, against 12.4 uV
     - yes
   * - code-0 search from zero in place of the idle difference, the idle difference read in the first period
     - 0.4 periods
     - offset change against the landed search 11.8 uV rms at tt, against 6.2 uV, and the divider of single samples moved by up to 3% (120 runs)
     - no

The replica's gain (0.97 to 1.04), read from the first step after idle, was also tried for aiming the 3 mV jump. The settling period does the same without it, and with the slower detector of the test fixture it made the search overshoot, so it was dropped. The searches' landed figures are compared with the new ones below, together with the whole CI run.

With that search in place, the step control was weighed again on the nominal tt run (extracted core, hand runs of the composed deck with ``rusage all``, 2026-12-26). Of its 13.4 s, loading the devices took 11.9 s, over 2,417 accepted and 859 rejected time points and 13,130 iterations; a settled period holds about 235 points, 90 of them in the 10 ns after the rising edge and 95 in the 10 ns after the falling one. Raising the iteration limit itl4 changed nothing to the last iteration, so no point was rejected for want of convergence, and the rejected points are the truncation error's:

.. list-table::
   :header-rows: 1

   * - Setting, against trtol 7 and chgtol 1e-14
     - Iterations
     - Effect on the nominal run
     - Taken
   * - chgtol 1e-15, as a reference for the numerical error
     - 21,541
     - offset -0.05 uV, threshold -0.9 uV, so the default is converged
     - no
   * - itl4 5 or 20 in place of 10
     - 13,130
     - none
     - no
   * - xmu 0.4 in place of 0.5
     - 12,800
     - threshold -26 uV
     - no
   * - chgtol 3e-14
     - 9,616
     - offset +16 uV
     - no
   * - chgtol 1e-13
     - 6,806
     - offset -12 uV, threshold -16 uV
     - no
   * - trtol 10
     - 12,031
     - offset -0.2 uV, threshold -0.5 uV, divider +0.05%
     - no, trtol 14 saves more for the same
   * - trtol 14
     - 10,564
     - offset +0.2 uV, threshold +0.3 uV, divider -0.09%
     - yes

trtol 14 was then run on every sample, ``signoff sim signoff/farwake.toml slicer --corner tt,slow,fast -j 4`` with and without it side by side on one machine (2026-12-26, extracted core, 120 runs each). Every run ended; the runs took 17.5%, 18.1% and 16.4% less time at tt, slow and fast. Against the deck without it:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - offset of single samples, rms and largest change
     - 4.9 uV, 22 uV
     - 7.9 uV, 30 uV
     - 6.4 uV, 18 uV
   * - offset sigma of 40 samples
     - 0.2257 to 0.2252 mV
     - 0.2427 to 0.2431 mV
     - 0.2597 to 0.2592 mV
   * - threshold of single samples, rms and largest change
     - 4.2 uV, 17 uV
     - 10.7 uV, 27 uV
     - 11.5 uV, 31 uV
   * - threshold, mean of 40 samples
     - 3.1502 to 3.1502 mV
     - 3.2278 to 3.2242 mV
     - 2.9383 to 2.9379 mV
   * - divider of single samples, rms and largest change
     - 0.12%, 0.49%
     - 0.16%, 0.48%
     - 0.24%, 0.79%
   * - search periods, mean
     - 10.75 to 10.83
     - 11.43 to 11.53
     - 11.55 to 11.63

Each of the largest changes comes with a search that took another path (for example tt sample 23, 11 periods before and 14 after, and slow sample 20, 9 and 11), and they lie within the path noise of the flip (see the note on the flip that depends on the decision before it).

The model's nominal slicer run includes the same deck. A clean-clone CI run with trtol 14 in it too (2026-12-26, 12.7 minutes, 67.2 CPU-minutes) ended in SIGNOFF FAIL, because the planted fault thresh_unit_decimal was no longer caught: at fast the model stopped on a transient divider of 2.48, which it refuses above 1, so model_yield gave no value there. That run's deck, run by hand at fast under the fault, read the divider as 0.685 with trtol 7, 0.506 with 10 and 2.48 with 14, and the offset as -0.61, -0.55 and -0.46 mV. With ten times the array on GP, GP - GN swings by 34 uV at one code-0 period and by 309 uV at the next, 8 uV of input away, so the fit of the code-0 periods reads the memory of that broken array and not a divider. The model's one nominal run a corner therefore keeps the default trtol of 7. That keeps its divider, and every model figure, as signed off (0.732656 at tt), costs about 1 s a run, and leaves the fault's run as it was. The catch at fast still rests on a fit that is path-bound in the broken circuit; this is entered in the review table.

The same setting was tried on two other benches, each by ``signoff sim signoff/farwake.toml BENCH --corner tt --samples 0`` with and without it side by side (2026-12-26). The current bench took 15% less time but read 25.969 against 25.868 uA, 0.10 uA away, beyond the 0.06 uA standard error of its four-period average, so it was not taken. The carrier-free record took 82.1 against 83.6 s, no saving worth a change, because its step is set by the step limit and the noise breakpoints, as in the word record.

Cost of the records
~~~~~~~~~~~~~~~~~~~

The figures below come from the decks of ``signoff sim signoff/farwake.toml word --corner tt --samples 0`` of 2026-12-26 (fw_core extracted, the other blocks from their schematics), run again by hand with ngspice's ``rusage all`` and the settings named, unless a ``signoff sim`` run is named. Iterations are given beside times because the machine was shared.

With its former settings the word bench at tt spent 29.9 s on the 2.4 GHz calibration through ``benches/rf.sp`` (135,378 time points at its 10 ps limit), 0.66 s on each of two 100 MHz trials, 6.5 s on the model's held-slicer deck that sizes the noise, and 126 s on the record itself. The record took 39,336 time points, 7,435 of them rejected, and 117,507 iterations, of which loading the matrix took 111 s. Of its accepted points, 43% lie in the 35 ns of each 250 ns period around the clock's edges (about 280 a period), 35% in the carrier-free stretches, where each 5 ns noise step is a breakpoint that cuts the time step to a tenth, and 22% under the carrier. The agreement bench at tt spent 103 s in the model's block runs, 34 s in calibration and about 32 s in each of six records (file times of ``signoff sim signoff/farwake.toml agreement --corner tt --samples 0``).

Under gear, raising trtol to 14 (whole record) or to 1000, or itl4 to 40 (a 3 us carrier-free record), left the iteration count unchanged to the last iteration, and a print step of 1 ns in place of 0.2 ns changed it by 10 of 13,022 in the first 2 us. Neither the truncation error nor the iteration limit sets the time step, and the step limit, the breakpoints and reltol do. The levers tried on the whole word record at tt are given below, with the carrier step of REP - DET in the first one bit against the former record's 9.911 mV.

.. list-table::
   :header-rows: 1

   * - Settings of the record
     - Iterations
     - Carrier step
     - Outcome
   * - gear, 1 ns limit (former)
     - 117,507
     - 9.911 mV
     - reference
   * - gear, 2 ns limit
     - 102,675
     - not read
     - rejected: both noise sources held one value over 361 of the first 400 steps
   * - gear, 2.5 ns limit
     - 109,129
     - +0.16%
     - not taken, 7% saved
   * - gear, 5 ns limit
     - 107,160
     - +0.15%
     - rejected: the agreement record at 21.267 mV missed, which the former record detected
   * - gear, reltol 2e-3
     - 96,626
     - -2.2%
     - rejected: the detector step is lost
   * - gear, reltol 2e-3, 5 ns limit
     - 85,758
     - -2.7%
     - rejected, as above
   * - trapezoidal, 1 ns limit
     - 91,966
     - +2.5%
     - not taken, the 5 ns limit costs less
   * - trapezoidal, 5 ns limit
     - 81,322
     - +2.6%
     - taken for the records with noise
   * - gear, 0.2 ns limit
     - 205,815
     - +4.2%
     - reference for accuracy
   * - trapezoidal, 0.2 ns limit
     - 190,714
     - +4.2%
     - reference for accuracy

The former records therefore read the 100 MHz step 4.0% under a run with 0.2 ns steps, because gear damps the carrier at 1 ns steps, and the records with noise now read it 1.5% under. A trrandom source draws its next value only at an accepted time point that lands on its step, and only then sets its next breakpoint, so a time point that misses one step stalls it for good. With a 2 ns limit both sources held one value over 361 of the first 400 steps, without any message. The word bench now writes both noise currents and fails if either holds its value over a step or strays 10% from the current asked for. It prints the rms as injected_noise_na (14.34 nA at tt against 14.235 nA asked for in the word record).

The two-bit records of the agreement bench keep gear with a 1 ns limit. Their threshold was located at tt with records at 21.06, 21.11, 21.16 and 21.21 mV, and with 0.2 ns steps also at 20.75 and 20.90 mV. It lies between 21.06 and 21.11 mV with the former settings, between 21.16 and 21.21 mV under the trapezoidal integration with a 5 ns limit, and between 20.90 and 21.06 mV with 0.2 ns steps under either method. All three lie in or next to the former bracket of 21.008 to 21.267 mV, and the former settings come nearest to the fine steps. The bench now steps out 5% from the model's prediction and halves the bracket twice, so the case at tt takes four records in place of six and ends in the same bracket. Every bracket ends within 1.25% of its lower edge, and one up to a factor of 1.05^5 from the prediction takes at most eight records.

The calibration was left as it is. ``benches/rf.sp`` with a 20 ps limit on both of its transients took 23.8 s against 29.9 s, but read step_mv 10.951 against 10.592 mV (+3.4%), tau_ns 35.24 against 33.15 ns, tau_decay_ns 39.00 against 38.52 ns and pin_mv 40.13 against 39.96 mV, where the deck, which has no noise, gives the same figures in every run. Ending the calibration's run at 1 us, where the measures that the word bench reads end, would save at most 17% of the 30 s and needs a parameter in the rf deck. A closer first amplitude would save one 100 MHz trial of 0.66 s. The noise sizing is the model's own deck.

Every figure of the record benches was compared between the benches of commit 55bbda7 and the new ones, with ``signoff sim signoff/farwake.toml BENCH --samples 0`` at the corners given (2026-12-26, fw_core extracted). Every decision, the taken samples and the flag agree, and the wake times agree within 0.2 ns. The calibration and noise figures come from unchanged decks and did not change. The word and carrier-free records at the four crossings (``signoff sim sweeps/crossings.toml word quiet --samples 0`` at the crossing corners, 2026-12-26, extracted) woke with no bit error and stayed asleep with no one-decision, as in the crossing table, and their noise check passed with 13.67 to 16.33 nA injected.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Before
     - After
   * - word, tt
     - 0 bit errors, wake at 10.751 us
     - 0 bit errors, wake at 10.751 us, 14.34 nA injected
   * - word, slow
     - 0 bit errors, wake at 10.751 us
     - 0 bit errors, wake at 10.751 us, 15.03 nA injected
   * - word, fast
     - 0 bit errors, wake at 10.751 us
     - 0 bit errors, wake at 10.751 us, 15.72 nA injected
   * - quiet, tt, slow and fast
     - 0 ones of 46, no wake
     - 0 ones of 43 taken, no wake
   * - manchester, tt, slow and fast
     - 0 chip errors, wake at 18.751 us
     - 0 chip errors, wake at 18.751 us, 14.19, 14.87 and 15.56 nA injected
   * - jam, tt, slow and fast
     - no wake, 75 ones of 78
     - no wake, 75 ones of 75 taken (100%)
   * - agreement, tt
     - 21.137 mV from six records, 1.840%
     - 21.137 mV from four records, 1.840%

The CPU time of each record bench was measured at tt with the benches of commit 55bbda7 and the new ones run side by side, one run each on two cores of the same machine (user time of ``signoff sim ... --corner tt --samples 0 -j 1``, 2026-12-26, fw_core extracted).

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Saved
   * - word
     - 162 s
     - 128 s
     - 21%
   * - quiet
     - 108 s
     - 77 s
     - 29%
   * - jam
     - 292 s
     - 212 s
     - 27%
   * - manchester
     - 257 s
     - 181 s
     - 30%
   * - agreement
     - 275 s
     - 226 s
     - 18%

The Manchester and constant-carrier records at slow and fast, run the same way, took 1,096 s and 804 s for the four. Counting the word and quiet times at tt for all three corners, the records of a sign-off run take about 20.5 CPU-minutes against 27.2 on this load, a quarter less. The rest of each bench is the calibration through the rf deck, the noise sizing and, in the agreement bench, the model's block runs, which no setting of the records reaches.

Cost of the current and model runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The current bench simulates the whole circuit with the synthesised controller as the kit's transistor cells, carrier-free in the Manchester mode, and was the longest single run of the sign-off. It ran ``tran 1n 4u 0 5n`` and averaged the supply current from 1 to 4 us, twelve clock periods. A hand run of that deck at tt (extracted core, 2026-12-26), which also wrote the supply current, gives the average of each period below. The trapezoidal average over 1 to 4 us equals the bench's own figure, 25.815 uA.

.. list-table::
   :header-rows: 1

   * - Periods
     - Supply current, IREF included
   * - 0 to 1 us, one value a period
     - 16.32, 21.62, 22.31 and 22.52 uA
   * - 1 to 1.25 us
     - 24.86 uA
   * - each of the eleven from 1.25 to 4 us
     - 25.79 to 26.14 uA, mean 25.90 uA, standard deviation 0.12 uA

The period from 1 to 1.25 us lies eight standard deviations under the later ones, so it had not settled, and it held the 3 us average 0.09 uA low. The bench now runs to 2.25 us and averages the four whole periods from 1.25 us. It gives 25.868 uA against 25.815 uA. The difference, 0.053 uA, lies within the standard error of the 3 us average from its own period-to-period scatter (0.093 uA), and the new figure lies 0.033 uA under the mean of the eleven settled periods, within the standard error of a four-period average (0.060 uA). Both rows keep their limits of 60 and 30 uA.

The landed deck and the new one ran side by side on one machine of this kind, each by ``signoff sim signoff/farwake.toml current --corner tt --samples 0 -j 1`` (2026-12-26, extracted core, with other work loading the machine to about 7 of its 8 cores). The landed deck took 520 s of user time and the new one 257 s, 51% less. The settings were weighed on hand runs of the same deck to 2.25 us, each averaged from 1.25 to 2.25 us:

.. list-table::
   :header-rows: 1

   * - Deck
     - User time
     - Supply current
     - Taken
   * - method gear, reltol 1e-4, KLU, step ceiling 5 ns (the bench's settings)
     - 258 s
     - 25.868 uA
     - yes
   * - reltol 3e-5, as a reference for the numerical error
     - 337 s
     - 25.825 uA
     - no, 0.043 uA away, within the noise above
   * - reltol 3e-4
     - 195 s
     - 26.104 uA
     - no, 0.28 uA above the reference
   * - reltol 1e-3
     - 131 s
     - 26.338 uA
     - no, 0.51 uA above the reference
   * - trapezoidal integration, reltol 1e-4, KLU
     - 186 s
     - 26.013 uA
     - no, 0.19 uA above the reference
   * - step ceiling 25 ns, output step 5 ns
     - 265 s
     - 25.870 uA
     - no, no saving

Most time points fall on the clock edges, where fw_phase orders the switch edges and the latch regenerates (360 of the 407 points of a settled period lie within 10 ns of the rising edge or 20 ns of the falling one), so a larger step ceiling, which only stretches the quiet halves, took fewer points (2,231 against 2,530) but more iterations per point. The deck already saves the supply current alone. The current bench is one run of the sign-off, so at the 805 s that it took in a clean-clone CI run of commit 55bbda7 on a slower machine of this kind the same ratio saves about 6.6 CPU-minutes there.

The model bench runs three block decks through signoff's netlists and then the model. At tt (``signoff sim signoff/farwake.toml model --corner tt,slow,fast -j 2``, 2026-12-26, extracted core) they took 64 s for ``benches/model_det.sp``, 6 s for ``benches/model_slicer.sp``, 27 s for the nominal slicer run and 4 s for the model, and slow and fast took the same within 3 s. The model runs six times in a sign-off (three corners, and three under the planted fault thresh_unit_decimal), and its block runs once more in the agreement bench. The detector deck dominates, because it integrates 2.9 us of 2.4 GHz carrier with a 10 ps step ceiling (2.7 us since its staircase starts 0.2 us earlier, below). Hand runs of the composed deck at tt gave:

.. list-table::
   :header-rows: 1

   * - Detector deck
     - User time
     - Effect
     - Taken
   * - as it stands (gear, reltol 1e-4)
     - 64 s
     - step 10.487 mV at 39.70 mV peak, attack 33.15 ns
     - yes
   * - step ceiling 20 ps
     - 50 s
     - peak read 4.7% low (37.83 mV) and the step at the 40 mV stair 6.3% low (9.825 mV)
     - no
   * - reltol 1e-3
     - 65 s
     - no saving, step at 15 mV 2.0% higher
     - no
   * - trapezoidal integration
     - 64 s
     - no saving, step at 15 mV 2.8% higher, attack 3.1% faster
     - no
   * - KLU
     - 64 s
     - no saving, the same figures
     - no

Shorter stairs were not tried, because the step settles within 1% only about 700 ns after the carrier starts (see the note on the gate dip) and the 15, 25 and 60 mV stairs are 500 ns long with their last 100 ns averaged. The held-slicer deck takes 6 s and was left as it is.

Two changes were made after these runs. The carrier of ``benches/model_det.sp`` and ``benches/rf.sp`` now starts at 0.1 us in place of 0.3 us, with every later time and measure 0.2 us earlier and the idle difference averaged over the first 0.1 us, because the operating point already holds the carrier-free state and the 10 ps step ceiling costs 20,000 time points in those 0.2 us. The composed rf deck at tt then took 24.5 s of user time against 26.9 s, and ``signoff sim signoff/farwake.toml rf --corner tt,slow,fast`` gave the same step_mv, tau_ns and pin_mv to the last printed digit and tau_decay_ns within 0.3 ps. The model's nominal slicer run now sets search_codes=1, so the search stops after code 0, whose periods alone give the divider. Its divider is the same number as that of the full nominal run (0.732656 at tt), the run takes about 7 clock periods in place of 12, and under the planted fault thresh_unit_decimal, whose code-4 flip lies near 13 mV, about 8 in place of 29. With both changes ``signoff sim signoff/farwake.toml model --corner tt,slow,fast`` (2026-12-26, extracted core) gave the same detector figures as the landed bench, and its other figures moved only with the slicer's divider (0.73179 to 0.73266 at tt, from the slicer search's new step ceiling), for example the middle code's threshold from 3.0027 to 2.9992 mV and the 8-bit false-wake rate from 6.58e-9 to 6.42e-9 a minute at tt.
