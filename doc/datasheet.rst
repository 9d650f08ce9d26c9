farwake datasheet
=================

farwake is an always-on wake-up receiver for 2.4 GHz on-off keying on IHP SG13G2. It raises WAKE when an 8-bit word arrives at 1 Mb/s, with 40 mV peak on each detector input, from 1.08 to 1.32 V and from -20 to 85 C, at 22.4 uA (current bench at tt, extracted core).

Unless a figure names another run, it comes from the sign-off run of 2026-12-25 (``.ci/run`` on a clean clone, ``signoff run`` on ``signoff/farwake.toml`` and ``signoff/fw_core.toml``), and says whether it comes from the model, the schematic or the extracted core.

The carrier reaches a source-coupled PMOS envelope detector through a lumped matching network. A matched replica gives the detector's idle output, so the signal is the difference REP - DET. An autozeroed slicer samples that difference four times per bit. Its two rppd-loaded NMOS preamplifier stages store their own output offset on cap_cmim capacitors while their inputs are reset, then drive a StrongARM latch. The threshold is a capacitor ratio, VREF Ct / Cs, set by the THR pins. A synthesised controller generates the phases, keeps the last 32 decisions, votes on two samples of each bit and compares the votes with WORD at every sample.

Block diagram
-------------

.. code-block:: text

    RFP ──┐                       ┌──────── fw_thresh ◄── THR[2:0], VREF
    RFN ──┤ fw_det   DET ┐        │ GP
          │ (pair +      ├─ fw_sampler ── GP/GN ── fw_core ── Q ──► farwake_ctrl ──► WAKE, DOUT
     VB ──┤  replica) REP┘   (Cs, track,   (preamp 1, C1, preamp 2,       ▲   │
          └───────┘           short)        C2, StrongARM + SR latch)     │   │ SMP, LATR, AZR
    IREF ─► fw_bias ─► VB, VREF, IDET, ICORE              ▲               │   ▼
                                                      fw_phase ◄──────────┴─ CLK, RST_N, WORD[7:0]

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
     - asynchronous reset, active low
   * - WORD[7:0]
     - in
     - wake-up word, bit 7 sent first
   * - THR[2:0]
     - in
     - threshold code, 4 is the middle code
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
   * - Data rate
     -
     - 1
     -
     - Mb/s
   * - Carrier at each detector pin, for the sensitivity below
     - 40
     -
     -
     - mV peak

The corners used for every figure below are typical (tt models, 1.2 V, 27 C), slow (ss models, slow resistors and capacitors, 1.08 V, -20 C) and fast (ff models, fast resistors and capacitors, 1.32 V, 85 C).

Operation
---------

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

Threshold codes
---------------

The threshold referred to the detector output is VREF Ct / Cs, where Ct is the part of the binary array on GP selected by THR. It does not depend on the preamplifier gain. Over corners it follows VREF, which is IREF times an rppd resistor, and the capacitor ratio moves it by less than 2%. The table gives VREF Ct / Cs from the model's block runs (extracted core). The slicer bench's measured threshold at code 4, which includes the residual offset, is given under Electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - THR[2:0]
     - slow (mV)
     - tt (mV)
     - fast (mV)
   * - 0 (000)
     - 0.00
     - 0.00
     - 0.00
   * - 1 (001)
     - 0.80
     - 0.75
     - 0.70
   * - 2 (010)
     - 1.60
     - 1.50
     - 1.39
   * - 3 (011)
     - 2.39
     - 2.25
     - 2.09
   * - 4 (100)
     - 3.19
     - 3.00
     - 2.78
   * - 5 (101)
     - 3.99
     - 3.74
     - 3.48
   * - 6 (110)
     - 4.79
     - 4.49
     - 4.17
   * - 7 (111)
     - 5.58
     - 5.24
     - 4.87

At code 0 no capacitor steps, and the slicer decides on the sign of REP - DET plus its residual offset. VREF is 80.7, 75.3 and 69.3 mV at slow, tt and fast (the same runs, schematic bias tree).

Electrical characteristics
--------------------------

Every figure in this section comes from the sign-off run, except the gain from REP - DET to the latch, which comes from an earlier ``signoff sim`` run of the same extracted core. Min and max are taken over the slow, tt and fast corners and, where the row says so, over fixed-seed mismatch samples. Typ is the tt figure. Rows marked extracted core simulate the capacitance-extracted netlist of the drawn fw_core, with the other blocks from their schematics; rows marked schematic use no drawn block.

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
     - tt, no carrier, controller as kit cells, IREF included
     - 
     - 22.4
     - 
     - uA
     - current bench, extracted core
   * - Wake on the word
     - word 0xB4 at 40 mV-equivalent after two carrier-free bits, bit edges 90 ns after a CLK edge
     - 
     - woke, 0 bit errors
     - 
     - 
     - word bench, three corners, extracted core
   * - WAKE time in the word record
     - from the start of the record, the last word bit ending at 11.09 us; the same at every corner
     - 
     - 10.75
     - 
     - us
     - word bench, three corners, extracted core
   * - Carrier-free record
     - 10 us, middle code, seeded noise at DET and REP
     - 
     - no wake, 0 of 46 decisions one
     - 
     - 
     - quiet bench, three corners, extracted core
   * - Detector step
     - 40 mV peak a pin, 2.4 GHz, settled
     - 9.14
     - 10.59
     - 12.12
     - mV
     - rf bench, schematic
   * - Detector attack time constant
     - carrier start, 63% point
     - 29.2
     - 33.1
     - 39.6
     - ns
     - rf bench, schematic
   * - Detector decay time constant
     - carrier stop, 63% point
     - 35.7
     - 38.5
     - 44.2
     - ns
     - rf bench, schematic
   * - Detector-to-replica mismatch
     - tt, sigma of 40 samples
     - 
     - 0.284
     - 
     - mV
     - detmatch bench, schematic
   * - Slicer offset after autozero
     - code 0, referred to REP - DET, sigma of 40 samples at each corner
     - 0.225
     - 0.225
     - 0.262
     - mV
     - slicer bench, extracted core (tt, slow, fast)
   * - Slicer offset after autozero, single runs
     - code 0, 120 runs
     - -0.703
     - 
     - 0.606
     - mV
     - slicer bench, extracted core
   * - Offset before autozero
     - sigma of 40 samples at each corner
     - 7.20
     - 7.24
     - 7.59
     - mV
     - slicer bench, extracted core
   * - Threshold at code 4
     - including residual offset, 120 runs
     - 1.945
     - 3.150
     - 3.787
     - mV
     - slicer bench, extracted core (typ is the tt mean)
   * - Threshold code step
     - VREF Cu / Cs
     - 0.696
     - 0.749
     - 0.798
     - mV
     - model block runs, extracted core
   * - Noise at the slicer input
     - referred to REP - DET, .noise estimate with kT/C by formula
     - 408
     - 423
     - 463
     - uV rms
     - model block runs, extracted core
   * - Gain from GP - GN to the latch inputs
     - 
     - 36.9
     - 43.8
     - 48.6
     - 
     - core_gain row of fw_core.toml, extracted core
   * - Gain from REP - DET to the latch inputs
     - 
     - 26.7
     - 32.2
     - 36.0
     - 
     - core_gain run of sweeps/design.toml, extracted core
   * - Sensitivity
     - at most 1 missed word in 1000
     - 27.2
     - 29.1
     - 31.2
     - mV peak
     - model, block runs on the extracted core

The detector step is judged once it has settled. It overshoots for 100 to 140 ns after the carrier starts, by up to 2.3 mV at slow, because the gates dip through their capacitance to DET and recover through the 200 kOhm bias resistors. The overshoot adds signal to a one and takes it from the following zero.

The controller takes 119 cells (2,772 um2, of which 20 are hold buffers and 17 clock buffers and inverters) in the kit's stock OpenROAD flow on a 150 um square die. It routes with no violation, and its worst slack with a 5% derate is 0.269 ns at the slow Liberty corner (1.08 V, 125 C) and 0.114 ns at the fast one (1.32 V, -40 C), both hold (flow bench, the same sign-off run).

Matching network
----------------

The benches drive the detector through a lumped differential match from two antiphase 50 Ohm ports: a 201 fF series capacitor from each port to its pin, and a shunt inductor of 19.8 nH across the pins in two halves, each with 9.95 Ohm of loss for a Q of 15 at 2.4 GHz. The network is part of the testbench, not of the IP. An .ac run sets each port's source to 12.06, 12.07 and 12.20 mV peak at slow, tt and fast for 40 mV at its pin, a gain of 3.3 from the source to the pin, and a 150 ns trial with the carrier on trims it to within 0.3% (rf bench, schematic).

The full-word records use a 100 MHz carrier, which simulates 24 times faster. It reaches each pin through the network's 1.1 kOhm output impedance and its 201 fF series capacitor, and its amplitude is set at every corner so that the detector's step equals the 2.4 GHz step at 40 mV peak. That amplitude, behind 1.1 kOhm, is 87.4, 88.4 and 89.8 mV at slow, tt and fast (word bench calibration, schematic detector copy).

Layout
------

The slicer core (fw_core: both preamplifier stages, C1 and C2, the StrongARM and SR latches and their switches) is drawn in KLayout from the kit's PCells. It measures 28,592 um2 and adds 1,511 fF of wiring (capacitance extraction of the sign-off run of ``signoff/fw_core.toml``). Both input pairs and the latch inputs are split into four fingers a side as ``dummy a b b a dummy b a a b dummy``, every matched device and load resistor carries its current in one direction, and C1 and C2 share one common-centroid row between dummy capacitors. The other blocks are simulated from their schematics with junction areas and estimated wire loads.

.. image:: fw_core_layout.png
   :alt: fw_core layout

Model predictions
-----------------

``model/farwake_model.py`` predicts what the transistor records are too short to show: how many words a population of parts misses, the smallest amplitude it receives, and how often noise alone wakes it. Its parameters come from two short block runs that the model bench makes at each corner, on the same netlists as the other benches (fw_core extracted).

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
     - first order towards s(A) with the attack time constant while the carrier is on, towards 0 with the decay time constant while it is off
     - the same run, at the carrier's start and stop
   * - Threshold
     - VREF Ct / Cs, code step VREF Cu / Cs
     - .op and .ac of the slicer held in its amplify state (``benches/model_slicer.sp``)
   * - Noise
     - detector and twice the first stage (stored, then added again), plus kT/C of the GP/GN release, all referred to REP - DET
     - .noise estimates of the detector and the first stage in the same deck, kT/C by formula
   * - Offset
     - one Gaussian draw a part, sigma 0.72 mV (the root sum of squares of the specification's 0.6 mV offset and 0.4 mV detector-to-replica limits), both signs
     - the specification's limits, which the measured sigmas meet
   * - Decision and controller
     - one if envelope plus offset plus noise exceeds the threshold; the 32-sample window, votes and correlator of the RTL, checked at every sample
     - ``rtl/farwake_ctrl.sv``
   * - False wakes
     - 4 x 10^6 checks a second times the largest over k from 4 to 8 of p^(2k) (1 - p^2)^(8 - k), p = Q(1.0 mV / sigma)
     - the noise above

The fitted slope factor is 1.37 to 1.40 with k of 1.02, and the law meets the simulated steps within 0.6% from 15 to 60 mV. The predictions from the sign-off run:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Prediction
     - Limit
     - slow
     - tt
     - fast
   * - Missed words of 10,000 at 40 mV
     - 10 or fewer
     - 0
     - 1
     - 1
   * - False wakes a minute, threshold 1.0 mV
     - 1 or fewer
     - 1.6e-9
     - 1.0e-8
     - 7.6e-7
   * - Sensitivity, 1 word in 1000 missed (mV peak)
     - 25 (stretch)
     - 27.2
     - 29.1
     - 31.2
   * - Missed words of 10,000 by a part at +3 sigma offset
     - printed only
     - 0
     - 0
     - 15
   * - Missed words of 10,000 by a part at -3 sigma offset
     - printed only
     - 0
     - 0
     - 0
   * - Margin of the ones at the 90 ns bit phase (mV)
     - printed only
     - 9.00
     - 7.61
     - 6.34
   * - Smallest detected amplitude, two-bit record (mV peak)
     - 
     - 19.76
     - 20.72
     - 21.70

The one word missed at 40 mV at tt and at fast is received by the draw's largest offset, +2.80 mV (3.9 sigma), which lies close enough to the threshold that noise turns carrier-free samples into ones. The +3 sigma part at fast shows the same. The 25 mV sensitivity stretch goal is missed at every corner. The noise that sets it is a conservative .noise estimate, because the detector's noise is integrated to 10 GHz with no credit for the track switch's bandwidth.

The model's smallest detected amplitude on a two-bit record (a carrier-free bit, then a bit whose two vote samples, 660 and 910 ns after the carrier starts, must both decide one; no noise, no offset) was compared with the whole transistor circuit at tt (agreement bench). Six records of 3.51 us bracketed the transistor figure between 20.72 mV (missed) and 20.98 mV (detected), so it is 20.85 mV, against 20.72 mV from the model, an error of 0.62% against a limit of 15%.

Plots
-----

The plots are made by ``make plots`` (``scripts/datasheet_plots.py``) from the model parameters and slicer figures of the sign-off run named above.

.. image:: detector_step.png
   :alt: detector step against amplitude

.. image:: threshold_codes.png
   :alt: threshold against code

.. image:: missed_words.png
   :alt: missed words against amplitude

.. image:: false_wakes.png
   :alt: false-wake rate against threshold
