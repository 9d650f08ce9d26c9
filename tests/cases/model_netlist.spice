* cells for the model's capacitor copies: two sampling caps on GP, three array units on GP,
* a dummy on GN that must not count, and a continuation line
.subckt fw_sampler DET REP GP GN TK TKB SH SHB VDD VSS
XCP xp GP cap_cmim w=10u l=10u
XCP2 GP xp2 cap_cmim w=5u
+ l=4u
XCN xn GN cap_cmim w=10u l=10u
Cwp xp VSS 3f
.ends fw_sampler

.subckt fw_thresh GP GN THR2 THR1 THR0 VREF SH VDD VSS
XU0 GP b0 cap_cmim w=1u l=1u
XU1 gp b1 cap_cmim w=2u l=1u
XU2 GP b2 cap_cmim w=3u l=1u
XV0 GN VSS cap_cmim w=1u l=1u
Cwb b2 VSS 2f
.ends fw_thresh
