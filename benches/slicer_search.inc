* successive approximation of the slicer's flip inside one transient

* the deck must provide nodes Q, DET, REP, GP, GN, VREF, VDD and xcore.o1p/o1n/i2p/i2n,
* the sources Vbrx (replica gate offset) and Vthr2 (threshold code bit 2), and
* rising clock edges every 250 ns from 250 ns; Q is read 140 ns after each edge; the coarse
* search also needs node VREFC and the source Vrange (threshold range pin)

* code 0, code 4 and code 4 of the coarse range; a deck sets search_codes=1 after this line
* for code 0 alone (the divider and the offset) or 2 for the fine range alone, because ngspice
* keeps the last definition
.param search_codes=3
.csparam search_codes={search_codes}

* the code of the later searches, the middle code unless make codes sets another
.param search_code=4
.csparam search_code={search_code}

.control
set num_threads=1
save v(Q) v(DET) v(REP) v(xslicer.gp) v(xslicer.gn) v(VREF) v(VREFC) v(VDD) v(xslicer.xcore.o1p) v(xslicer.xcore.o1n) v(xslicer.xcore.i2p) v(xslicer.xcore.i2n)

let period = 250e-9
let edge_first = 250e-9
let decide_delay = 140e-9
let sense_delay = 1e-9
let amplify_end = 120e-9
let input_window = 20e-9
let start_a = 2
let sentinel = 1e9

* The code-0 search ends once its bracket is 18 uV wide or less, which puts the flip within
* 9 uV, and the code-4 search at 36 uV. A decision depends a little on those before it, so
* another search path moved the flips of the 40 samples at tt by up to 17 uV at code 0 and
* 55 uV at code 4, and a narrower code-4 bracket would add time and no accuracy.
* Code 0 starts at the idle difference, whose spread from the flip is about 0.36 mV, with
* steps of 0.25 mV, which also spread the periods enough to read the divider and the gain.
* Code 4 starts where the array's step of four units of a hundred, 0.0401 VREF through the
* transient divider, puts the flip. A decision taken right after the replica's 3 mV jump
* disagreed with later ones by about 30 uV at tt, so the first code-4 period only settles the
* replica and re-aims. A search fails once it reaches 40 mV from its start or runs out of
* 40 edges, which leaves room for a code-4 flip 10 mV from its start.
* The coarse code-4 search starts at the fine code-4 flip scaled by VREFC / VREF from code 0,
* since both ranges step the same plates, and 0.65% lower: the coarse plates' recharge droops
* VREFC more than VREF, and the first 120 runs flipped 0.4 to 1.0% under the plain ratio at the
* three corners. It settles one period after RANGE rises and the replica's 6 mV jump, steps by
* 96 uV and ends at 110 uV, 1.2% of its 9 mV: the replica's tail after the jump lands each
* decision up to 10 uV past its aim, so a bracket of one step can read a little over 96 uV.
let width_stop_a = 18e-6
let width_stop_b = 36e-6
let width_stop_c = 110e-6
let step_a = 250e-6
let step_b = 32e-6
let step_c = 96e-6
let coarse_aim = 0.9935
let threshold_per_vref = 0.0401
let edges = 40
let reach = 40e-3

* search state
let failed = 0
let finished = 0
let search = 1
let settling = 0
let vbr = 0
let x_idle = sentinel
let vref_idle = sentinel
let vrefc_idle = sentinel
let flip_a = sentinel
let flip_b = sentinel
let flip_c = sentinel
let width_a = sentinel
let width_b = sentinel
let width_c = sentinel
let periods_a = 0
let periods_b = 0
let periods_c = 0
let predicted_b = sentinel
let predicted_c = sentinel
let stored = sentinel
let gain_one = sentinel
let gain_n = 0
let gain_x = 0
let gain_y = 0
let gain_xx = 0
let gain_xy = 0
let fit_n = 0
let fit_x = 0
let fit_s = 0
let fit_xx = 0
let fit_xs = 0
let lo_known = 0
let hi_known = 0
let lo = 0
let hi = 0
let step = step_a
* the running search's closing width, and its start, which the reach is counted from and the
* settling period re-aims at
let width_stop = width_stop_a
let origin = sentinel

let tstop = edge_first + (edges - 1) * period + decide_delay + 5e-9
let tnext = edge_first + decide_delay
stop when time > $&tnext
* a step ceiling of 10 ns: in the quiet parts of each period the step sat at the 5 ns print step,
* and 10 ns takes about 3% fewer iterations, with the offsets within 2 uV and the thresholds within
* 8 uV, inside the code-4 search's bracket (eight decks, 2026-12-26)
tran 5n $&tstop 0 10n

let k = 1
while k <= edges
  let active = 0
  if failed = 0
    if finished = 0
      let active = 1
    end
  end
  if active = 1
    let edge = edge_first + (k - 1) * period
    let t_sense = edge + sense_delay
    let t_before = edge - sense_delay
    let t_amplify = edge + amplify_end
    let t_reset_from = t_before - input_window
    let t_amplify_from = t_amplify - input_window
    let t_decide = edge + decide_delay

    * sample and decision of this period
    let rep_now = sentinel
    let det_now = sentinel
    let q_now = sentinel
    let vdd_now = sentinel
    meas tran rep_now find v(REP) at=$&t_sense
    meas tran det_now find v(DET) at=$&t_sense
    meas tran q_now find v(Q) at=$&t_decide
    meas tran vdd_now find v(VDD) at=$&t_decide
    if rep_now >= sentinel
      let failed = 1
    end
    if det_now >= sentinel
      let failed = 1
    end
    if q_now >= sentinel
      let failed = 1
    end
    if vdd_now >= sentinel
      let failed = 1
    end
    let x_now = rep_now - det_now
    let decision = 0
    if q_now > 0.5 * vdd_now
      let decision = 1
    end

    * first-stage input and output swing of this period
    let gp_before = sentinel
    let gn_before = sentinel
    let gp_after = sentinel
    let gn_after = sentinel
    let o1p_before = sentinel
    let o1n_before = sentinel
    let o1p_after = sentinel
    let o1n_after = sentinel
    let i2p_before = sentinel
    let i2n_before = sentinel
    * GP and GN float while amplifying, so they are averaged to keep integration ripple out
    meas tran gp_before avg v(xslicer.gp) from=$&t_reset_from to=$&t_before
    meas tran gn_before avg v(xslicer.gn) from=$&t_reset_from to=$&t_before
    meas tran gp_after avg v(xslicer.gp) from=$&t_amplify_from to=$&t_amplify
    meas tran gn_after avg v(xslicer.gn) from=$&t_amplify_from to=$&t_amplify
    meas tran o1p_before find v(xslicer.xcore.o1p) at=$&t_before
    meas tran o1n_before find v(xslicer.xcore.o1n) at=$&t_before
    meas tran o1p_after find v(xslicer.xcore.o1p) at=$&t_amplify
    meas tran o1n_after find v(xslicer.xcore.o1n) at=$&t_amplify
    meas tran i2p_before find v(xslicer.xcore.i2p) at=$&t_before
    meas tran i2n_before find v(xslicer.xcore.i2n) at=$&t_before
    if gp_before >= sentinel
      let failed = 1
    end
    if gn_before >= sentinel
      let failed = 1
    end
    if gp_after >= sentinel
      let failed = 1
    end
    if gn_after >= sentinel
      let failed = 1
    end
    if o1p_before >= sentinel
      let failed = 1
    end
    if o1n_before >= sentinel
      let failed = 1
    end
    if o1p_after >= sentinel
      let failed = 1
    end
    if o1n_after >= sentinel
      let failed = 1
    end
    if i2p_before >= sentinel
      let failed = 1
    end
    if i2n_before >= sentinel
      let failed = 1
    end

    * idle difference, VREF and the offset stored on C1
    if k = start_a
      let vref_now = sentinel
      meas tran vref_now find v(VREF) at=$&t_sense
      if vref_now >= sentinel
        let failed = 1
      end
      let vref_idle = vref_now
      if search_codes = 3
        let vrefc_now = sentinel
        meas tran vrefc_now find v(VREFC) at=$&t_sense
        if vrefc_now >= sentinel
          let failed = 1
        end
        let vrefc_idle = vrefc_now
      end
      let x_idle = x_now
      let origin = x_idle
      let stored = (o1p_before - o1n_before) - (i2p_before - i2n_before)
    end

    * first-stage gain and the sampler divider from REP - DET to GP - GN, each as the slope over
    * the code-0 search periods, so that what the switches inject in every period drops out;
    * the gain takes only inputs below 3 mV, where the stage is linear
    if k >= start_a
      if search = 1
        let periods_a = periods_a + 1
        let swing_in = (gp_after - gn_after) - (gp_before - gn_before)
        let swing_out = (o1p_after - o1n_after) - (o1p_before - o1n_before)
        if abs(swing_in) < 3e-3
          let gain_n = gain_n + 1
          let gain_x = gain_x + swing_in
          let gain_y = gain_y + swing_out
          let gain_xx = gain_xx + swing_in * swing_in
          let gain_xy = gain_xy + swing_in * swing_out
        end
        let fit_n = fit_n + 1
        let fit_x = fit_x + x_now
        let fit_s = fit_s + swing_in
        let fit_xx = fit_xx + x_now * x_now
        let fit_xs = fit_xs + x_now * swing_in
      else
        if search = 2
          let periods_b = periods_b + 1
        else
          let periods_c = periods_c + 1
        end
      end
    end

    * bracket update
    if k >= start_a
      let closed = 0
      if settling = 1
        let settling = 0
        let target = origin
      else
        if decision = 1
          if hi_known = 0
            let hi = x_now
          end
          if x_now < hi
            let hi = x_now
          end
          let hi_known = 1
        else
          if lo_known = 0
            let lo = x_now
          end
          if x_now > lo
            let lo = x_now
          end
          let lo_known = 1
        end
        if lo_known = 1
          if hi_known = 1
            if hi - lo <= width_stop
              let closed = 1
            end
            let target = 0.5 * (lo + hi)
          else
            let target = lo + step
            let step = 2 * step
          end
        else
          let target = hi - step
          let step = 2 * step
        end
        if abs(target - origin) > reach
          let failed = 1
        end
      end

      * a closed code-0 search moves to code 4, a closed code-4 search to the coarse range
      if closed = 1
        if search = 1
          let flip_a = target
          let width_a = hi - lo
          if search_codes = 1
            let finished = 1
          else
            let search = 2
            let lo_known = 0
            let hi_known = 0
            let step = step_b
            let width_stop = width_stop_b
            let predicted_b = flip_a + threshold_per_vref * search_code / 4 * vref_idle
            let origin = predicted_b
            let target = predicted_b
            let settling = 1
            if floor(search_code / 4) = 1
              alter vthr2 dc = $&vdd_now
            end
            if floor(search_code / 2) - 2 * floor(search_code / 4) = 1
              alter vthr1 dc = $&vdd_now
            end
            if search_code - 2 * floor(search_code / 2) = 1
              alter vthr0 dc = $&vdd_now
            end
          end
        else
          if search = 2
            let flip_b = target
            let width_b = hi - lo
            if search_codes = 2
              let finished = 1
            else
              let search = 3
              let lo_known = 0
              let hi_known = 0
              let step = step_c
              let width_stop = width_stop_c
              let predicted_c = flip_a + (flip_b - flip_a) * vrefc_idle / vref_idle * coarse_aim
              let origin = predicted_c
              let target = predicted_c
              let settling = 1
              alter vrange dc = $&vdd_now
            end
          else
            let flip_c = target
            let width_c = hi - lo
            let finished = 1
          end
        end
      end

      * replica gain is close to one, so the next command corrects by the last miss
      let vbr = vbr + target - x_now
    end

    if finished = 0
      if k = edges
        let failed = 1
      else
        alter vbrx dc = $&vbr
        let tnext = t_decide + period
        delete all
        stop when time > $&tnext
        resume
      end
    end
  end
  let k = k + 1
end

if failed = 0
  let offset_mv = flip_a * 1e3
  let res_a_uv = width_a * 1e6
  echo "offset_mv = $&offset_mv"
  if search_codes = 1
    echo "search bracket in uV: $&res_a_uv at code 0"
    echo "search periods: $&periods_a at code 0"
  else
    let threshold_mv = (flip_b - x_idle) * 1e3
    let code_threshold_mv = (flip_b - flip_a) * 1e3
    let res_b_uv = width_b * 1e6
    let miss_b_uv = (flip_b - predicted_b) * 1e6
    echo "threshold_mv = $&threshold_mv"
    echo "code_threshold_mv = $&code_threshold_mv"
    if search_codes = 2
      echo "search brackets in uV: $&res_a_uv at code 0, $&res_b_uv at code $&search_code"
      echo "search periods: $&periods_a at code 0, $&periods_b at code $&search_code"
    else
      let threshold_coarse_mv = (flip_c - x_idle) * 1e3
      let code_threshold_coarse_mv = (flip_c - flip_a) * 1e3
      let coarse_ratio = (flip_c - flip_a) / (flip_b - flip_a)
      let res_c_uv = width_c * 1e6
      let miss_c_uv = (flip_c - predicted_c) * 1e6
      let vrefc_mv = vrefc_idle * 1e3
      echo "threshold_coarse_mv = $&threshold_coarse_mv"
      echo "code_threshold_coarse_mv = $&code_threshold_coarse_mv"
      echo "coarse_ratio = $&coarse_ratio"
      echo "VREFC in mV: $&vrefc_mv"
      echo "search brackets in uV: $&res_a_uv at code 0, $&res_b_uv at code $&search_code, $&res_c_uv at coarse code $&search_code"
      echo "search periods: $&periods_a at code 0, $&periods_b at code $&search_code, $&periods_c at coarse code $&search_code"
      echo "coarse code $&search_code flip from its prediction in uV: $&miss_c_uv"
    end
    echo "code $&search_code flip from its prediction in uV: $&miss_b_uv"
  end
  let fit_spread = sqrt(abs(fit_n * fit_xx - fit_x * fit_x)) / fit_n
  let gain_spread = 0
  if gain_n > 1
    let gain_spread = sqrt(abs(gain_n * gain_xx - gain_x * gain_x)) / gain_n
  end
  if gain_spread <= 20e-6
    echo "the code-0 search periods spread too little to read the first-stage gain"
    quit 1
  end
  let gain_one = (gain_n * gain_xy - gain_x * gain_y) / (gain_n * gain_xx - gain_x * gain_x)
  if fit_spread <= 50e-6
    echo "the code-0 search periods spread too little to read the sampler divider"
    quit 1
  end
  let divider = (fit_n * fit_xs - fit_x * fit_s) / (fit_n * fit_xx - fit_x * fit_x)
  let offset_raw_mv = -stored / (gain_one * divider) * 1e3
  echo "offset before autozero, referred to REP - DET through the sampler divider"
  echo "offset_raw_mv = $&offset_raw_mv"
  echo "divider = $&divider"
  echo "first-stage gain: $&gain_one"
else
  echo "slicer search failed: a measure found nothing or the decision never flipped"
  quit 1
end
.endc
