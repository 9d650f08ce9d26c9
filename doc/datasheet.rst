farwake datasheet
=================

farwake is an always-on wake-up receiver for 2.4 GHz on-off keying on IHP SG13G2. It raises WAKE when an 8-bit word arrives at 1 Mb/s, or the same word Manchester-coded at 500 kb/s, with 40 mV peak on each detector input, from 1.08 to 1.32 V and from -20 to 85 C, at 26.4 uA (current bench at tt in the Manchester mode, extracted blocks, sign-off run of 2026-12-26).

Unless a figure names another run, it comes from the sign-off run of 2026-12-26 on commit 71d8177 (``signoff run`` on ``signoff/farwake.toml``, ``signoff/fw_core.toml``, ``signoff/fw_slicer.toml`` and ``signoff/fw_det.toml``, by ``.ci/run``), in which every configuration ended in SIGNOFF PASS, and says whether it comes from the model, the schematic or the extracted blocks.

The carrier reaches a source-coupled PMOS envelope detector through a lumped matching network. A matched replica gives the detector's idle output, so the signal is the difference REP - DET. An autozeroed slicer samples that difference four times per bit. Its two rppd-loaded NMOS preamplifier stages store their own output offset on cap_cmim capacitors while their inputs are reset, then drive a StrongARM latch. The threshold is a capacitor ratio, VREF Ct / Cs, set by the THR pins. A synthesised controller generates the phases, keeps the last 64 decisions, votes on two samples of each bit or chip and compares the votes with WORD at every sample.

Block diagram
-------------

.. code-block:: text

    RFP ──┐                       ┌──────── fw_thresh ◄── THR[2:0], RANGE, VREF, VREFC
    RFN ──┤ fw_det   DET ┐        │ GP
          │ (pair +      ├─ fw_sampler ── GP/GN ── fw_core ── Q ──► farwake_ctrl ──► WAKE, DOUT
     VB ──┤  replica) REP┘   (Cs, track,   (preamp 1, C1, preamp 2,       ▲   │
          └───────┘           short)        C2, StrongARM + SR latch)     │   │ SMP, LATR, AZR
    IREF ─► fw_bias ─► VB, VREF, VREFC, IDET, ICORE       ▲               │   ▼
                                                      fw_phase ◄──────────┴─ CLK, RST_N, WORD[7:0], MODE

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - one supply for the analog blocks and the controller
   * - RFP, RFN
     - analog in
     - detector gates, driven in antiphase by the matching network and biased through 200 kOhm from VB
   * - IREF
     - analog in
     - 1 uA reference current from the bench into the bias tree's NMOS diode
   * - CLK
     - in
     - 4 MHz sample clock, one sample per period, both edges used
   * - RST_N
     - in
     - asynchronous reset, active low, held low for 10 us or more after VDD and IREF reach their values
   * - WORD[7:0]
     - in
     - wake-up word, bit 7 sent first
   * - MODE
     - in
     - 0: the 8-bit word at 1 Mb/s; 1: the same word Manchester-coded at 500 kb/s. Synchronised to CLK, and a change restarts the count of decisions
   * - THR[2:0]
     - in
     - threshold code, 4 is the middle code
   * - RANGE
     - in
     - threshold range, static: 0 the fine range (about 0.75 mV a code), 1 the coarse range (about 2.25 mV a code) for strong links and nearby interferers
   * - WAKE
     - out
     - asserted on a match and held until reset
   * - DOUT
     - out
     - latest slicer decision, registered at the rising edge of CLK

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - IREF
     -
     - 1.0
     -
     - uA
   * - CLK frequency
     -
     - 4
     -
     - MHz
   * - Data rate, MODE low
     -
     - 1
     -
     - Mb/s
   * - Data rate, MODE high (Manchester)
     -
     - 0.5
     -
     - Mb/s
   * - Carrier at each detector pin, for the sensitivity below
     - 40
     -
     -
     - mV peak
   * - RST_N held low after VDD and IREF reach their values
     - 10
     -
     -
     - us

The corners used for every figure below are typical (tt models, 1.2 V, 27 C), slow (ss models, slow resistors and capacitors, 1.08 V, -20 C) and fast (ff models, fast resistors and capacitors, 1.32 V, 85 C).

Operation
---------

RST_N must stay low for 10 us or more after VDD and IREF reach their values, because the bias tree settles over several microseconds after power-up. Released earlier after a fast supply ramp, the slicer takes one-decisions with no carrier, and a receiver set to a word such as 0x80 or 0xC0 can wake.

After RST_N is released, the controller synchronises the release over two rising edges of CLK and then starts its phases. Each 250 ns period holds one sample:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time in the period
     - Action
   * - rising edge of CLK
     - fw_phase releases, in this order and 1.5 to 1.8 ns apart at fast, the GP/GN reset (the sampling instant), the C1 reset, the C2 reset and the track switches, then closes the short switch between the sampling capacitors' input plates and steps the selected threshold capacitors from VREF to VSS. The controller registers the previous decision.
   * - high half, 125 ns
     - the two stages amplify the held difference
   * - falling edge of CLK
     - the latch regenerates and the SR latch holds the decision
   * - 5 to 6 ns after the falling edge
     - the short switch opens, then the track and reset switches close, and the stages store their output offset on C1 and C2
   * - low half
     - autozero, and Cs tracks DET and REP

A bit votes one when both of the two newest samples of its group of four are ones. The correlator compares the eight votes with WORD at every sample, so any bit phase against CLK is found, and no match is accepted before 32 decisions have been taken after reset. WAKE is asserted at the rising edge of CLK after the sample that completes the match.

Word modes
----------

With MODE high each bit of WORD, bit 7 first, is sent as two chips of 1 us, a one as carrier then none and a zero as none then carrier. The analog blocks, the clock and the four samples a chip are those of the 8-bit mode. The word 0xB4 in each mode:

.. code-block:: text

    WORD bit      7     6     5     4     3     2     1     0
    value         1     0     1     1     0     1     0     0
    MODE 0      ▀▀▀▀▀ _____ ▀▀▀▀▀ ▀▀▀▀▀ _____ ▀▀▀▀▀ _____ _____      1 us a bit
    MODE 1      ▀▀ __ __ ▀▀ ▀▀ __ ▀▀ __ __ ▀▀ ▀▀ __ __ ▀▀ __ ▀▀      1 us a chip

The controller keeps the last 64 decisions and votes each chip on the two newest samples of its group of four. A bit reads only when its two chip votes differ, and its value is the first chip's vote, so a constant carrier or a slicer stuck at either level never matches. No match is accepted before 64 decisions have been taken. A change of MODE, synchronised to CLK over two edges, restarts the count of decisions, so the correlator reads nothing from before the change. The window is not cleared, and DOUT keeps showing the slicer's decisions. WAKE stays asserted across a change.

The mode buys immunity to a constant carrier and to a stuck slicer, and some threshold margin against noise. One false wake a minute at 2.4 x 10^8 checks a minute needs a one-probability p of 0.32 or less a sample in Manchester mode, against 0.09 in the 8-bit mode, which is 0.36 to 0.40 mV of threshold at the corners' noise (model). The lowest codes that each mode allows are given under Model predictions.

Words to avoid in Manchester mode:

* 0x00 and 0xFF are one chip apart. 0x00 sent wakes a receiver set to 0xFF (controller bench), and a 500 kHz on-off carrier matches both.
* A 250 kHz on-off carrier matches 0x55 and 0xAA.

Read one chip late, a word gives valid bits only where its neighbouring bits are equal, so no other pair of words can wake each other. In the 8-bit mode a constant carrier matches 0xFF, WORD = 0x00 wakes with no carrier at all, and on-off carriers of 500, 250 and 125 kHz match 0x55, 0xAA and several words with runs of two or four equal bits. The periodic carriers were found by replaying ideal decisions through the model's copy of the controller at every phase.

Threshold codes
---------------

The threshold referred to the detector output is VREF Ct / Cs, where Ct is the part of the binary array on GP selected by THR. It does not depend on the preamplifier gain. Over corners it follows VREF, which is IREF times an rppd resistor, as long as the sampling capacitors settle to DET and REP in every track window. The track switches measure 2.5 to 8.3 kOhm at the three corners, and the divider from REP - DET to GP - GN that the slicer's transient measures lies within 1% of the held block's at every corner (divider_match). The table gives the code steps from the model's block runs (extracted, sign-off run of 2026-12-26): VREF, or VREFC, times the share of GP - GN that the code's plates move, over the transient divider. The slicer bench's measured threshold at code 4, which includes the residual offset, is given under Electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - THR[2:0]
     - fine, slow (mV)
     - fine, tt (mV)
     - fine, fast (mV)
     - coarse, slow (mV)
     - coarse, tt (mV)
     - coarse, fast (mV)
   * - 0 (000)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - 1 (001)
     - 0.81
     - 0.75
     - 0.70
     - 2.42
     - 2.26
     - 2.10
   * - 2 (010)
     - 1.61
     - 1.51
     - 1.40
     - 4.84
     - 4.52
     - 4.19
   * - 3 (011)
     - 2.42
     - 2.26
     - 2.10
     - 7.26
     - 6.77
     - 6.29
   * - 4 (100)
     - 3.23
     - 3.01
     - 2.80
     - 9.68
     - 9.03
     - 8.39
   * - 5 (101)
     - 4.03
     - 3.76
     - 3.49
     - 12.10
     - 11.29
     - 10.48
   * - 6 (110)
     - 4.84
     - 4.52
     - 4.19
     - 14.52
     - 13.55
     - 12.58
   * - 7 (111)
     - 5.65
     - 5.27
     - 4.89
     - 16.94
     - 15.80
     - 14.68

At code 0 no capacitor steps, and the slicer decides on the sign of REP - DET plus its residual offset. VREF is 80.7, 75.3 and 69.3 mV and VREFC 242.3, 225.8 and 207.9 mV at slow, tt and fast (the same runs, schematic bias tree).

RANGE high steps the same capacitors from VREFC, a 1 uA mirror leg into three of VREF's rppd units in series, so the coarse step is three times the fine one at every corner, set by matched resistors and mirror legs. RANGE is a static pin. The slicer's transient reads the coarse middle code 2.891 times as far from the code-0 flip as the fine middle code at tt, nominal (coarse_step_ratio), because the coarse plates' recharge droops VREFC a little more than the fine plates' droops VREF. ``make codes`` measured every code of both ranges in the slicer's transient at tt, nominal (commit 71d8177, extracted slicer block): 0.773 mV a code in the fine range and 2.264 mV in the coarse range, with largest step errors of +0.106 mV (from code 3 to 4) and -0.100 mV (from code 4 to 5). The design notes give every code. The threshold plot under Plots shows both ranges against code.

Electrical characteristics
--------------------------

Every figure in this section comes from the sign-off run, except the rows whose source names a ``signoff sim`` run of 2026-12-26. Min and max are taken over the slow, tt and fast corners and, where the row says so, over fixed-seed mismatch samples. Typ is the tt figure. Rows marked extracted simulate the capacitance-extracted netlists of the drawn blocks that their bench holds (fw_slicer, fw_det and fw_core), with fw_bias and fw_phase from their schematics; rows marked schematic use no drawn block. A record's decisions are counted from 150 ns after each bit's or chip's edge.

.. list-table::
   :header-rows: 1
   :widths: 22 22 8 8 8 7 25

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Supply current
     - tt, no carrier, MODE high, controller as kit cells, IREF included, four clock periods from 1.25 us
     - 
     - 26.4
     - 
     - uA
     - current bench, extracted, sign-off run of 2026-12-26
   * - Wake on the word, MODE low
     - word 0xB4 at 40 mV-equivalent after two carrier-free bits, bit edges 90 ns after a CLK edge
     - 
     - woke, 0 of 40 decisions wrong
     - 
     - 
     - word bench, three corners, extracted
   * - WAKE time in the word record, MODE low
     - from the start of the record, the last word bit ending at 11.09 us; the same at every corner
     - 
     - 10.75
     - 
     - us
     - word bench, three corners, extracted
   * - Wake on the word, MODE high
     - 0xB4 Manchester-coded at 40 mV-equivalent after 2 us without carrier, chip edges 90 ns after a CLK edge
     - 
     - woke at 18.75 us, 0 of 72 decisions wrong
     - 
     - 
     - manchester bench, tt, extracted
   * - Constant carrier, MODE high
     - 40 mV-equivalent from the start, WORD = 0xFF, 20.09 us
     - 
     - no wake, all 75 decisions taken one
     - 
     - 
     - jam bench, tt, extracted, sign-off run of 2026-12-26
   * - Carrier-free record
     - 10 us, middle code, seeded noise at DET and REP
     - 
     - no wake, 0 of 43 decisions taken one
     - 
     - 
     - quiet bench, three corners, extracted, sign-off run of 2026-12-26
   * - Detector step
     - 40 mV peak a pin, 2.4 GHz, settled
     - 9.31
     - 10.85
     - 12.45
     - mV
     - rf bench, extracted detector
   * - Detector attack time constant
     - carrier start, 63% point
     - 44.4
     - 48.0
     - 54.6
     - ns
     - rf bench, extracted detector, sampling caps on DET and REP throughout
   * - Detector decay time constant
     - carrier stop, 63% point
     - 46.9
     - 50.4
     - 57.4
     - ns
     - rf bench, extracted detector, sampling caps on DET and REP throughout
   * - Detector-to-replica mismatch
     - tt, sigma of 40 samples
     - 
     - 0.225
     - 
     - mV
     - detmatch bench, extracted detector, sign-off run of 2026-12-26
   * - Track switch resistance
     - at DET, tracking
     - 2.5
     - 2.7
     - 8.3
     - kOhm
     - switch_ron bench, schematic (the extraction is capacitance only)
   * - Track and short switch resistance, worst
     - DET and REP from 0.25 to 0.85 V
     - 2.7
     - 3.2
     - 9.2
     - kOhm
     - switch_ron bench, schematic, sign-off run of 2026-12-26
   * - Sampler divider, transient against static
     - REP - DET to GP - GN
     - -0.99
     - -0.34
     - -0.34
     - %
     - model bench, extracted, sign-off run of 2026-12-26
   * - Slicer offset after autozero
     - code 0, referred to REP - DET, sigma of 40 samples at each corner
     - 0.179
     - 0.179
     - 0.231
     - mV
     - slicer bench, extracted slicer block, sign-off run of 2026-12-26
   * - Slicer offset after autozero, single runs
     - code 0, 120 runs
     - -0.492
     - 
     - 0.447
     - mV
     - slicer bench, extracted slicer block, sign-off run of 2026-12-26
   * - Offset before autozero
     - sigma of 40 samples at each corner
     - 4.89
     - 4.89
     - 4.92
     - mV
     - slicer bench, extracted slicer block, sign-off run of 2026-12-26
   * - Threshold at code 4
     - including residual offset, 120 runs
     - 2.35
     - 3.085
     - 3.85
     - mV
     - slicer bench, extracted slicer block, sign-off run of 2026-12-26, typ is the tt mean
   * - Threshold at code 4, RANGE high
     - including residual offset, 120 runs
     - 8.00
     - 9.078
     - 10.08
     - mV
     - slicer bench, extracted slicer block, sign-off run of 2026-12-26, typ is the tt mean
   * - Coarse over fine step
     - code 4 less the code-0 flip, tt, nominal
     - 
     - 2.891
     - 
     - 
     - slicer bench, extracted slicer block, sign-off run of 2026-12-26
   * - Coarse range record, RANGE high
     - 0xB4 at 30 mV-equivalent (a 6.27 mV step at tt), two carrier-free bits, then 0xB4 at 80 mV-equivalent
     - 
     - no wake on the first word, woke at 20.75 us, 0 of 40 decisions wrong
     - 
     - 
     - coarse bench, tt, extracted blocks, sign-off run of 2026-12-26; the same at slow and fast by ``make coarse`` before the gain lever
   * - The same record, RANGE low
     - 
     - 
     - woke at 10.75 us, on the first word
     - 
     - 
     - ``make coarse``, tt, extracted core, 2026-12-26, before the gain lever
   * - Threshold code step
     - VREF times the share of GP - GN that one unit moves, over the transient divider
     - 0.699
     - 0.753
     - 0.807
     - mV
     - model block runs, extracted, sign-off run of 2026-12-26
   * - Threshold code step, RANGE high
     - VREFC in place of VREF
     - 2.097
     - 2.258
     - 2.420
     - mV
     - model block runs, extracted, sign-off run of 2026-12-26
   * - Noise at the slicer input
     - referred to REP - DET, .noise estimate with kT/C by formula
     - 387
     - 387
     - 417
     - uV rms
     - model block runs, extracted, sign-off run of 2026-12-26
   * - Gain from GP - GN to the latch inputs
     - 
     - 43.8
     - 50.6
     - 54.2
     - 
     - preamp_gain row of fw_core.toml, extracted core
   * - Gain from REP - DET to the latch inputs
     - 
     - 37.6
     - 43.5
     - 46.8
     - 
     - core_gain bench, extracted slicer block
   * - Sensitivity, MODE low
     - at most 1 missed word in 1000
     - 27.5
     - 29.2
     - 31.4
     - mV peak
     - model, block runs on the extracted blocks
   * - Sensitivity, MODE high
     - at most 1 missed word in 1000
     - 27.9
     - 29.6
     - 31.9
     - mV peak
     - model, block runs on the extracted blocks

Before the gain lever and the drawn front end, at the crossings of the specification's ranges (slow MOS and passives cold at 1.32 V, fast MOS and passives hot at 1.08 V, slow MOS with fast passives at 1.08 V and -20 C, fast MOS with slow passives at 1.32 V and 85 C), the word record woke with no wrong decision and the carrier-free record stayed asleep with no one-decision at each, the track switch measured 6.3 to 25.1 kOhm, and the slicer's nominal threshold at code 4 lay between 2.62 and 3.38 mV (``make crossings``, 2026-12-25, extracted core; the design notes give every figure). The crossings have not been run on the present design.

The detector step is judged once it has settled. It overshoots for 100 to 140 ns after the carrier starts, by up to 2.3 mV at slow in the run that the design notes give, because the gates dip through their capacitance to DET and recover through the 200 kOhm bias resistors. The overshoot adds signal to a one and takes it from the following zero.

The controller takes 217 cells (5,206 um2, of which 77 are flip-flops, 27 hold buffers and 22 clock buffers and inverters) in the kit's stock OpenROAD flow on a 150 um square die. It routes with no violation, and its worst slack with a 5% derate is 0.265 ns at the slow Liberty corner (1.08 V, 125 C) and 0.112 ns at the fast one (1.32 V, -40 C), both hold (flow bench, the same sign-off run). As kit transistor cells it draws 8.26 uA at tt with MODE high (``tests/cases/ctrl_gates.sp``, schematic), against 4.69 uA for the 8-bit controller before the mode was added.

Matching network
----------------

The benches drive the detector through a lumped differential match from two antiphase 50 Ohm ports: a 201 fF series capacitor from each port to its pin, and a shunt inductor of 19.8 nH across the pins in two halves, each with 9.95 Ohm of loss for a Q of 15 at 2.4 GHz. The network is part of the testbench, not of the IP. An .ac run sets each port's source for 40 mV at its pin, and a 150 ns trial with the carrier on trims it, to 12.75, 13.00 and 13.49 mV peak at slow, tt and fast, a gain of about 3.1 from the source to the pin (rf bench, extracted detector).

The full-word records use a 100 MHz carrier, which simulates 24 times faster. It reaches each pin through the network's 1.1 kOhm output impedance and its 201 fF series capacitor, and its amplitude is set at every corner so that the detector's step equals the 2.4 GHz step at 40 mV peak. That amplitude, behind 1.1 kOhm, is 93.0, 93.7 and 94.8 mV at slow, tt and fast (word bench calibration, extracted detector copy).

Layout
------

Three blocks are drawn in KLayout from the kit's PCells and simulated from their capacitance extraction in every bench that holds them. fw_bias and fw_phase are simulated from their schematics with junction areas and estimated wire loads, and the detector's n-well junction to the substrate, which the extraction does not give, is added as the area and edge capacitance of the kit's n-well diode for the drawn wells.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Area
     - Extracted wiring
   * - fw_slicer
     - sampling caps, threshold array with its dummies and drivers, sampler switches, and fw_core
     - AREA_SLICER um2
     - WIRE_SLICER fF
   * - fw_core (inside fw_slicer)
     - both preamplifier stages, C1 and C2, the StrongARM and SR latches and their switches
     - AREA_CORE um2
     - WIRE_CORE fF
   * - fw_det
     - detector and replica pairs, tails, bias resistors, hold caps
     - AREA_DET um2
     - WIRE_DET fF

Areas and wiring are signoff's figures from the sign-off run of each block's own configuration. In the core each input pair is split as ``dummy a b b a dummy b a a b dummy``, C1 and C2 are each a common centroid of four halves, and the four loads stand as o1p, o2n, o2p, o1n, all with one current direction. In the slicer block the four halves of the sampling caps stand in two columns with GP's at opposite corners and the two rows of threshold units between them, so the units of both arrays share one centroid within about 0.5 um, and GP and GN see the same wiring (GP_GN). The detector's pairs stand in four n-wells as DET, REP, REP, DET with their fingers as p, n, n, p, so the detector and its replica share one centroid, and each pair's wells sit on its own output.

.. image:: fw_slicer_layout.png
   :alt: fw_slicer layout

.. image:: fw_core_layout.png
   :alt: fw_core layout

.. image:: fw_det_layout.png
   :alt: fw_det layout

Model predictions
-----------------

``model/farwake_model.py`` predicts what the transistor records are too short to show: how many words a population of parts misses, the smallest amplitude it receives, and how often noise alone wakes it, in either mode. Its parameters come from three short block runs that the model bench makes at each corner, on the same netlists as the other benches (fw_slicer and fw_det extracted).

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Quantity
     - Model
     - Parameters from
   * - Detector step
     - s(A) = k n UT ln I0(A / n UT), with n and k fitted; A^2 / (4 n UT) for small A
     - one 2.4 GHz run with steps at 15, 25, 40 and 60 mV a pin (``benches/model_det.sp``)
   * - Envelope
     - first order towards s(A) with the attack time constant while the carrier is on, towards 0 with the decay time constant while it is off, over bits or chips
     - the same run, at the carrier's start and stop
   * - Divider
     - d from REP - DET to GP - GN as the slicer's transient measures it; the static d0 beside it, GP - GN over xp - xn with the plates driven through the closed short
     - a nominal run of the slicer bench (``benches/slicer.sp``); .ac of the held slicer for d0
   * - Threshold
     - VREF times the share of GP - GN that the code's plates move per volt, over d
     - .op and .ac of the slicer held in its amplify state (``benches/model_slicer.sp``)
   * - Noise
     - detector and twice the first stage (stored, then added again), plus kT/C of the GP/GN release, referred to REP - DET through d
     - .noise estimates of the detector and the first stage in the same deck, kT/C by formula
   * - Offset
     - one Gaussian draw a part, sigma 0.72 mV (the root sum of squares of the specification's 0.6 mV offset and 0.4 mV detector-to-replica limits), both signs
     - the specification's limits, which the measured sigmas meet
   * - Decision and controller
     - one if envelope plus offset plus noise exceeds the threshold; the window, votes and correlator of the RTL in either mode, checked at every sample
     - ``rtl/farwake_ctrl.sv``
   * - False wakes, MODE low
     - 4 x 10^6 checks a second times the largest over k from 4 to 8 of p^(2k) (1 - p^2)^(8 - k), p = Q(1.0 mV / sigma)
     - the noise above
   * - False wakes, MODE high
     - 4 x 10^6 checks a second times (p^2 (1 - p^2))^8, since each bit of either value needs one chip vote of each value
     - the noise above

The fitted slope factor is 1.38 to 1.41 with k of 1.02 to 1.03, and at tt the law meets the simulated steps within 0.7% from 15 to 60 mV. The predictions from the sign-off run:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Prediction
     - Limit
     - slow
     - tt
     - fast
   * - Missed words of 10,000 at 40 mV, MODE low
     - 10 or fewer
     - 0
     - 1
     - 1
   * - Missed words of 10,000 at 40 mV, MODE high
     - 10 or fewer
     - 0
     - 0
     - 1
   * - False wakes a minute, threshold 1.0 mV, MODE low
     - 1 or fewer
     - 3.9e-10
     - 7.3e-11
     - 4.8e-9
   * - False wakes a minute, threshold 1.0 mV, MODE high
     - 1 or fewer
     - 6.4e-28
     - 2.2e-29
     - 9.7e-26
   * - False wakes a minute, middle code, worst part within 3 sigma, MODE high
     - 1 or fewer
     - 3.9e-35
     - 1.6e-25
     - 4.8e-14
   * - Sensitivity, 1 word in 1000 missed (mV peak), MODE low
     - 25 (stretch)
     - 27.5
     - 29.2
     - 31.4
   * - Sensitivity, MODE high (mV peak)
     - printed only
     - 27.9
     - 29.6
     - 31.9
   * - Missed words of 10,000 by a part at +3 sigma offset, MODE low and high
     - printed only
     - 0, 0
     - 0, 0
     - 3, 2
   * - Missed words of 10,000 by a part at -3 sigma offset, MODE low and high
     - printed only
     - 0, 0
     - 0, 0
     - 0, 0
   * - Margin of the ones at the 90 ns bit phase (mV)
     - printed only
     - 8.93
     - 7.55
     - 6.26
   * - Smallest detected amplitude, two-bit record (mV peak)
     - 
     - 20.09
     - 21.03
     - 22.05

The one word missed at 40 mV at tt and at fast, and in Manchester mode at fast, is received by the draw's largest offset, +2.80 mV (3.9 sigma): with that part's offset set to zero no word is missed. It lies close enough to the threshold that noise turns carrier-free samples into ones, and the +3 sigma part at fast shows the same. The 25 mV sensitivity stretch goal is missed at every corner. The noise that sets it is a conservative .noise estimate, because the detector's noise is integrated to 10 GHz with no credit for the track switch's bandwidth: the .noise of the charge held on Cs through the real switches is 201 to 220 uV against the estimate's 387 to 417 uV.

Threshold codes for each mode
-----------------------------

For each mode and corner the model gives the lowest threshold code whose false-wake rate stays at one a minute or less for the worst part within 3 sigma of the offset spread, and the sensitivity at that code. In the 8-bit mode the worst part is the one at -3 sigma, toward more ones. In Manchester mode the rate (p^2 (1 - p^2))^8 peaks at p^2 = 1/2, so the worst part is the one whose one-probability lies nearest that peak. The specification's spread is 0.72 mV. The measured spread, 0.362 mV, is the root sum of squares of the slicer's offset sigma (0.225 mV) and the detector's mismatch sigma (0.284 mV) in the sign-off run that preceded the Manchester mode.

.. list-table::
   :header-rows: 1
   :widths: 15 20 30 35

   * - Mode
     - Offset spread
     - Lowest code (slow, tt, fast)
     - Sensitivity at that code (slow, tt, fast)
   * - 8-bit
     - 0.72 mV
     - 4, 4, 4
     - 27.3, 29.0, 31.2 mV
   * - Manchester
     - 0.72 mV
     - 3, 4, 4
     - 26.4, 29.4, 31.7 mV
   * - 8-bit
     - 0.362 mV
     - 3, 3, 3
     - 22.6, 23.9, 25.7 mV
   * - Manchester
     - 0.362 mV
     - 2, 2, 2
     - 20.7, 22.0, 24.2 mV

A part set to the worst corner's code therefore needs code 4 in either mode under the specification's spread, and codes 3 and 2 under the measured one. At the middle code the 8-bit mode's worst part at fast wakes falsely 0.070 times a minute. A part of the measured spread receives the Manchester word at 20.7 to 24.2 mV at code 2, within the 25 mV stretch goal at every corner, where the 8-bit mode reaches 22.6 to 25.7 mV at code 3.

Coarse range in the model
-------------------------

The model takes the coarse range's threshold from the same block runs, with VREFC in place of VREF, and judges the 8-bit mode at the coarse middle code (sign-off run of 2026-12-26, model with block parameters from the extracted blocks):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
   * - Threshold at coarse code 4 (mV)
     - 9.91
     - 9.26
     - 8.62
   * - Missed words of 10,000 at 80 mV
     - 0
     - 0
     - 0
   * - Sensitivity at coarse code 4 (mV)
     - 40.9
     - 42.8
     - 45.2
   * - False wakes a minute at coarse code 1, no offset, 8-bit mode
     - 3.5e-66
     - 5.1e-61
     - 2.7e-45

At every coarse code above 1 the rate of a part with no offset lies below 1e-178 a minute in either mode, and at code 0 it is that of the fine range's code 0 (3.0e5 a minute in the 8-bit mode, 367 in Manchester mode). The model bench prints the rate at every code of both ranges and both modes.

Agreement with the transistors
------------------------------

The model's smallest detected amplitude on a two-bit record (a carrier-free bit, then a bit whose two vote samples, 660 and 910 ns after the carrier starts, must both decide one; no noise, no offset) was compared with the whole transistor circuit at tt (agreement bench, sign-off run of 2026-12-26, extracted blocks). Four records of 3.51 us bracketed the transistor figure between 21.82 mV (missed) and 22.08 mV (detected), so it is 21.95 mV, against 21.03 mV from the model, an error of 4.19% against a limit of 15%. Before the front end was drawn the error was 1.84% (20.75 mV from the model, 21.14 mV from the transistors), and before the sampler's switches were repaired 0.62%. The detector's attack time constant grew from 33.1 to 48.0 ns at tt with the doubled sampling caps on its outputs in the same change; whether that accounts for the larger error was not looked for.

Plots
-----

The plots are made by ``make plots`` (``scripts/datasheet_plots.py``) from the model parameters and slicer figures of the CI run of commit 71d8177 (2026-12-26), and, in the threshold plot, from the thresholds of every code that ``make codes`` measured at tt on the same commit.

.. image:: detector_step.png
   :alt: detector step against amplitude

.. image:: threshold_codes.png
   :alt: threshold against code

.. image:: missed_words.png
   :alt: missed words against amplitude

.. image:: false_wakes.png
   :alt: false-wake rate against threshold
