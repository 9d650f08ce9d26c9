* on-resistance of the sampler's track and short switches, from 1 nA into its left plates, at the
* detector's operating point and over a sweep of DET and REP together

* the deck must provide nodes DET, REP and VDD, the sampler as xsampler with its plates xp
* and xn, and the switch drives Vtk, Vtkb, Vsh and Vshb, set for tracking with the short open

Ip 0 xsampler.xp dc 1n
In 0 xsampler.xn dc 0

* ties the right-hand plate to REP for the short's run, open until then
Rhold xsampler.xn REP 1e15

* The sweep source drives DET and REP through 1 Ohm each in the sweep and is left open at the
* operating point. It rests at 0 V there, so a DET or REP that the deck does not drive reads 0 V
* and fails.
Vsweep sweep 0 dc 0
Rforced sweep DET 1e15
Rforcer sweep REP 1e15

.control
set num_threads=1
let sentinel = 1e30
* 0.25 to 0.85 V in steps of 10 mV
let points = 61

* track switches, one side at a time so the other carries no current
let track_det_kohm = sentinel
let supply = sentinel
let det_v = 0
op
let track_det_kohm = (v(xsampler.xp) - v(DET)) / 1n / 1e3
let det_v = v(DET)
let supply = v(VDD)
if track_det_kohm >= sentinel
  echo "switch resistance failed: no operating point with the DET track switch on, or a plate or DET missing"
  quit 1
end
if supply >= sentinel
  echo "switch resistance failed: VDD is missing"
  quit 1
end
if det_v <= 0
  echo "switch resistance failed: DET reads $&det_v V, so the deck does not drive it"
  quit 1
end
* a reading of zero or below means the current did not pass through the switch
if track_det_kohm <= 0
  echo "switch resistance failed: the DET track switch read $&track_det_kohm kOhm"
  quit 1
end
set supply = "$&supply"
echo "det_v = $&det_v"
echo "track_det_kohm = $&track_det_kohm"

let track_rep_kohm = sentinel
let rep_v = 0
alter Ip dc = 0
alter In dc = 1n
op
let track_rep_kohm = (v(xsampler.xn) - v(REP)) / 1n / 1e3
let rep_v = v(REP)
if track_rep_kohm >= sentinel
  echo "switch resistance failed: no operating point with the REP track switch on, or a plate or REP missing"
  quit 1
end
if rep_v <= 0
  echo "switch resistance failed: REP reads $&rep_v V, so the deck does not drive it"
  quit 1
end
if track_rep_kohm <= 0
  echo "switch resistance failed: the REP track switch read $&track_rep_kohm kOhm"
  quit 1
end
echo "rep_v = $&rep_v"
echo "track_rep_kohm = $&track_rep_kohm"

* short switch with the track switches open and the right-hand plate held at REP
let short_kohm = sentinel
alter Vtk dc = 0
alter Vtkb dc = $supply
alter Vsh dc = $supply
alter Vshb dc = 0
alter Rhold = 1
alter Ip dc = 1n
alter In dc = 0
op
let short_kohm = (v(xsampler.xp) - v(xsampler.xn)) / 1n / 1e3
if short_kohm >= sentinel
  echo "switch resistance failed: no operating point with the short on"
  quit 1
end
if short_kohm <= 0
  echo "switch resistance failed: the short read $&short_kohm kOhm"
  quit 1
end
echo "short_kohm = $&short_kohm"

* sweep of DET and REP from 0.25 to 0.85 V, each switch as above
alter Rforced = 1
alter Rforcer = 1

* Each dc run starts a plot of its own, so every sentinel is set after the run, and each worst
* is kept in a string for the comparison at the end.

* DET track switch
alter Vtk dc = $supply
alter Vtkb dc = 0
alter Vsh dc = 0
alter Vshb dc = $supply
alter Rhold = 1e15
alter Ip dc = 1n
alter In dc = 0
dc Vsweep 0.25 0.85 0.01
let det_sweep_max = sentinel
let det_sweep_max_at = sentinel
let track_det_sweep = (v(xsampler.xp) - v(DET)) / 1n / 1e3
let swept = length(track_det_sweep)
if swept < points
  echo "switch resistance failed: the DET sweep stopped after $&swept of $&points points"
  quit 1
end
let lowest = vecmin(track_det_sweep)
if lowest <= 0
  echo "switch resistance failed: the DET track switch read down to $&lowest kOhm in the sweep"
  quit 1
end
meas dc det_sweep_max max track_det_sweep
meas dc det_sweep_max_at max_at track_det_sweep
let track_det_worst_kohm = det_sweep_max
let track_det_worst_v = det_sweep_max_at
if track_det_worst_kohm >= sentinel | track_det_worst_v >= sentinel
  echo "switch resistance failed: no worst point in the DET sweep"
  quit 1
end
echo "track_det_worst_kohm = $&track_det_worst_kohm"
echo "track_det_worst_v = $&track_det_worst_v"
set det_worst = "$&track_det_worst_kohm"
set det_worst_v = "$&track_det_worst_v"

* REP track switch
alter Ip dc = 0
alter In dc = 1n
dc Vsweep 0.25 0.85 0.01
let rep_sweep_max = sentinel
let rep_sweep_max_at = sentinel
let track_rep_sweep = (v(xsampler.xn) - v(REP)) / 1n / 1e3
let swept = length(track_rep_sweep)
if swept < points
  echo "switch resistance failed: the REP sweep stopped after $&swept of $&points points"
  quit 1
end
let lowest = vecmin(track_rep_sweep)
if lowest <= 0
  echo "switch resistance failed: the REP track switch read down to $&lowest kOhm in the sweep"
  quit 1
end
meas dc rep_sweep_max max track_rep_sweep
meas dc rep_sweep_max_at max_at track_rep_sweep
let track_rep_worst_kohm = rep_sweep_max
let track_rep_worst_v = rep_sweep_max_at
if track_rep_worst_kohm >= sentinel | track_rep_worst_v >= sentinel
  echo "switch resistance failed: no worst point in the REP sweep"
  quit 1
end
echo "track_rep_worst_kohm = $&track_rep_worst_kohm"
echo "track_rep_worst_v = $&track_rep_worst_v"

* worst of both track switches, and where it lies
let track_worst_kohm = $det_worst
let track_worst_v = $det_worst_v
if track_rep_worst_kohm > track_worst_kohm
  let track_worst_kohm = track_rep_worst_kohm
  let track_worst_v = track_rep_worst_v
end
echo "track_worst_kohm = $&track_worst_kohm"
echo "track_worst_v = $&track_worst_v"

* short switch
alter Vtk dc = 0
alter Vtkb dc = $supply
alter Vsh dc = $supply
alter Vshb dc = 0
alter Rhold = 1
alter Ip dc = 1n
alter In dc = 0
dc Vsweep 0.25 0.85 0.01
let short_sweep_max = sentinel
let short_sweep_max_at = sentinel
let short_sweep = (v(xsampler.xp) - v(xsampler.xn)) / 1n / 1e3
let swept = length(short_sweep)
if swept < points
  echo "switch resistance failed: the short's sweep stopped after $&swept of $&points points"
  quit 1
end
let lowest = vecmin(short_sweep)
if lowest <= 0
  echo "switch resistance failed: the short read down to $&lowest kOhm in the sweep"
  quit 1
end
meas dc short_sweep_max max short_sweep
meas dc short_sweep_max_at max_at short_sweep
let short_worst_kohm = short_sweep_max
let short_worst_v = short_sweep_max_at
if short_worst_kohm >= sentinel | short_worst_v >= sentinel
  echo "switch resistance failed: no worst point in the short's sweep"
  quit 1
end
echo "short_worst_kohm = $&short_worst_kohm"
echo "short_worst_v = $&short_worst_v"
.endc
