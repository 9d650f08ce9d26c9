.subckt fw_thresh GP GN THR2 THR1 THR0 RANGE VREF VREFC SH VDD VSS

* bit gating, a plate steps only when its bit is set
XG0 n0 s0 SH THR0 VDD VSS fw_thresh_bit
XG1 n1 s1 SH THR1 VDD VSS fw_thresh_bit
XG2 n2 s2 SH THR2 VDD VSS fw_thresh_bit

* dummy bit, never set: its plate node bd holds the GN dummies with the same driver and the same
* edges from SH as an unset bit's plate, which at fast moved the code-0 offset from -0.19 to
* +0.07 mV against dummies on VSS (slicer, schematic)
XGD nd sd SH VSS VDD VSS fw_thresh_bit

* range select, a static pin: the plate drivers take VREF (fine) or VREFC (coarse, three times
* VREF) through one nmos each; at 0.075 to 0.29 V the gates have 0.9 V or more of drive, about
* 2 kOhm, and the selected reference only recharges the plates while SH is low
XIRP rangeb RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XIRN rangeb RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XSF vrs rangeb VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSC vrs RANGE VREFC VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* plate drivers, the selected reference while n is high and VSS while s is high
XB0R b0 n0 vrs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XB0S b0 s0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XB1R b1 n1 vrs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XB1S b1 s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XB2R b2 n2 vrs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XB2S b2 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

XBDR bd nd vrs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XBDS bd sd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* binary array on GP, 1.61 um square units of about 4.2 fF
* The units have twice the area of the first cut's 1.14 um squares, as the sampling caps have, so
* VREF Ct / Cs and the code table stay as they were
XU0A GP b0 cap_cmim w=1.61u l=1.61u
XU1A GP b1 cap_cmim w=1.61u l=1.61u
XU1B GP b1 cap_cmim w=1.61u l=1.61u
XU2A GP b2 cap_cmim w=1.61u l=1.61u
XU2B GP b2 cap_cmim w=1.61u l=1.61u
XU2C GP b2 cap_cmim w=1.61u l=1.61u
XU2D GP b2 cap_cmim w=1.61u l=1.61u

* dummy array on GN, plates on the dummy bit's node
XV0A GN bd cap_cmim w=1.61u l=1.61u
XV1A GN bd cap_cmim w=1.61u l=1.61u
XV1B GN bd cap_cmim w=1.61u l=1.61u
XV2A GN bd cap_cmim w=1.61u l=1.61u
XV2B GN bd cap_cmim w=1.61u l=1.61u
XV2C GN bd cap_cmim w=1.61u l=1.61u
XV2D GN bd cap_cmim w=1.61u l=1.61u
.ends fw_thresh

.subckt fw_thresh_bit n s step bit VDD VSS
XP1 n step VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XP2 n bit VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XN1 n step m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XN2 m bit VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XP3 s n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XN3 s n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
.ends fw_thresh_bit
