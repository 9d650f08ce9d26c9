.control
set num_threads=1
save v(GP) v(GN) v(xcore.lp) v(xcore.ln)
tran 2n 1.45u

* gain of the core from GP - GN to its latch inputs xcore.lp and xcore.ln
* the rising edge at 750 ns amplifies no input and the one at 1250 ns amplifies the step,
* so the difference leaves out what the switches inject unequally
* values are read on a 2 ns grid by index rather than by meas, so that the run prints the gain alone
linearize
let sentinel = 1e30
let dg = sentinel
let dl = sentinel
let dg = v(GP) - v(GN)
let dl = v(xcore.lp) - v(xcore.ln)
if length(dg) < 726
  echo "core gain failed: GP or GN is missing or the run stopped early"
  quit 1
end
if length(dl) < 726
  echo "core gain failed: the latch inputs are missing or the run stopped early"
  quit 1
end
let zero_in = dg[435] - dg[374]
let step_in = dg[685] - dg[624]
let zero_out = dl[435] - dl[374]
let step_out = dl[685] - dl[624]
let swing_in = step_in - zero_in
* a step under 1 uV at the input leaves nothing to divide by
if abs(swing_in) < 1e-6
  echo "core gain failed: the input did not step"
  quit 1
end
let gain = (step_out - zero_out) / swing_in
echo "gain = $&gain"
.endc
