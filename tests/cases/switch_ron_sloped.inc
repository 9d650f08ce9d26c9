* ideal sampler whose switches run linearly in their node's level from a value at 0.25 V to one at
* 0.85 V, plus a bump that peaks at 0.55 V; the deck sets the .params of each switch in kOhm

Vdd VDD 0 dc 1.2
Vdetsrc det_src 0 dc 0.5
Rdet det_src DET 30k
Vrepsrc rep_src 0 dc 0.52
Rrep rep_src REP 30k

Vtk TK 0 dc 1.2
Vtkb TKB 0 dc 0
Vsh SH 0 dc 0
Vshb SHB 0 dc 1.2
Rgp GP 0 1meg
Rgn GN 0 1meg
Xsampler DET REP GP GN TK TKB SH SHB VDD 0 sloped_sampler

.func kohm(level, low, high, bump) {low + (high - low) * (level - 0.25) / 0.6 + bump * max(0, 1 - ((level - 0.55) / 0.3)**2)}

.model gate sw vt=0.6 vh=0.1 ron=1 roff=1e12

.subckt sloped_sampler DET REP GP GN TK TKB SH SHB VDD VSS
Stp xp det_side TK VSS gate
Btp det_side DET I = (v(det_side) - v(DET)) / (1e3 * kohm(v(DET), det_low, det_high, det_bump))
Stn xn rep_side TK VSS gate
Btn rep_side REP I = (v(rep_side) - v(REP)) / (1e3 * kohm(v(REP), rep_low, rep_high, rep_bump))
Ssh xp short_side SH VSS gate
Bsh short_side xn I = (v(short_side) - v(xn)) / (1e3 * kohm(v(xn), short_low, short_high, short_bump))
Cp xp GP 200f
Cn xn GN 200f
.ends
