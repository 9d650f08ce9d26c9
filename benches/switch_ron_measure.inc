* on-resistance of the sampler's track and short switches, from 1 nA into its left plates

* the deck must provide nodes DET, REP and VDD, the sampler as xsampler with its plates xp
* and xn, and the switch drives Vtk, Vtkb, Vsh and Vshb, set for tracking with the short open

Ip 0 xsampler.xp dc 1n
In 0 xsampler.xn dc 0

* ties the right-hand plate to REP for the short's run, open until then
Rhold xsampler.xn REP 1e15

.control
set num_threads=1
let sentinel = 1e30

* track switches, one side at a time so the other carries no current
let track_det_kohm = sentinel
let supply = sentinel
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
* a reading of zero or below means the current did not pass through the switch
if track_det_kohm <= 0
  echo "switch resistance failed: the DET track switch read $&track_det_kohm kOhm"
  quit 1
end
set supply = "$&supply"
echo "det_v = $&det_v"
echo "track_det_kohm = $&track_det_kohm"

let track_rep_kohm = sentinel
alter Ip dc = 0
alter In dc = 1n
op
let track_rep_kohm = (v(xsampler.xn) - v(REP)) / 1n / 1e3
let rep_v = v(REP)
if track_rep_kohm >= sentinel
  echo "switch resistance failed: no operating point with the REP track switch on, or a plate or REP missing"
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
.endc
