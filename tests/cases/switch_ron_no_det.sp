switch resistance measure on an ideal sampler whose left switch hangs on det_in, with no DET node
.model track_p sw vt=0.6 vh=0.1 ron=20k roff=1e12
.model track_n sw vt=0.6 vh=0.1 ron=45k roff=1e12
.model short sw vt=0.6 vh=0.1 ron=70k roff=1e12
Vdd VDD 0 dc 1.2
Vdetsrc det_src 0 dc 0.5
Rdet det_src det_in 30k
Vrepsrc rep_src 0 dc 0.52
Rrep rep_src REP 30k
Vtk TK 0 dc 1.2
Vtkb TKB 0 dc 0
Vsh SH 0 dc 0
Vshb SHB 0 dc 1.2
Rgp GP 0 1meg
Rgn GN 0 1meg
Xsampler det_in REP GP GN TK TKB SH SHB VDD 0 ideal_sampler
.subckt ideal_sampler DET REP GP GN TK TKB SH SHB VDD VSS
Stp xp DET TK VSS track_p
Stn xn REP TK VSS track_n
Ssh xp xn SH VSS short
Cp xp GP 200f
Cn xn GN 200f
.ends
.include benches/switch_ron_measure.inc
.end
