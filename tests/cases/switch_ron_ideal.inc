* ideal sampler: switches of known on-resistance between DET and REP sources of 30 kOhm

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
Xsampler DET REP GP GN TK TKB SH SHB VDD 0 ideal_sampler

.subckt ideal_sampler DET REP GP GN TK TKB SH SHB VDD VSS
Stp xp DET TK VSS track_p
Stn xn REP TK VSS track_n
Ssh xp xn SH VSS short
Cp xp GP 200f
Cn xn GN 200f
.ends
