.subckt fw_slicer DET REP THR2 THR1 THR0 RANGE VREF VREFC ICORE R0 R0B E0 E0B R1 R1B R2 R2B TK TKB
+ SH SHB LCK Q QB VDD VSS

* sampler, threshold array and core, drawn as one block so that GP and GN are extracted whole
Xsampler DET REP GP GN TK TKB SH SHB VDD VSS fw_sampler
Xthresh GP GN THR2 THR1 THR0 RANGE VREF VREFC SH VDD VSS fw_thresh
Xcore GP GN ICORE R0 R0B E0 E0B R1 R1B R2 R2B LCK Q QB VDD VSS fw_core
.ends fw_slicer
