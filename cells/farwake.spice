.subckt farwake_afe RFP RFN IREF SMP_REQ LATR_REQ AZR_REQ THR2 THR1 THR0 RANGE Q VDD VSS

* phase requests from the controller, kit buffers so no logic output drives a switch line
XBsmp SMP SMP_REQ VDD VSS sg13g2_buf_2
XBlatr LATR LATR_REQ VDD VSS sg13g2_buf_2
XBazr AZR AZR_REQ VDD VSS sg13g2_buf_2

* bias tree and detector, the replica's gates share VB
Xbias IREF IDET ICORE VB VREF VREFC VDD VSS fw_bias
Xdet RFP RFN VB VB IDET DET REP VDD VSS fw_det
Xwells DET REP VSS fw_det_wells

* slicer
Xphase SMP LATR AZR R0 R0B E0 E0B R1 R1B R2 R2B TK TKB SH SHB LCK VDD VSS fw_phase
Xslicer DET REP THR2 THR1 THR0 RANGE VREF VREFC ICORE R0 R0B E0 E0B R1 R1B R2 R2B TK TKB SH SHB LCK Q
+ QB VDD VSS fw_slicer

* wire estimates, about 0.2 fF/um of minimum metal
Cwdet DET VSS 5f
Cwrep REP VSS 5f
Cwvb VB VSS 10f
Cwvref VREF VSS 10f
Cwvrefc VREFC VSS 10f
Cwicore ICORE VSS 10f
Cwidet IDET VSS 5f
Cwsmp SMP VSS 5f
Cwlatr LATR VSS 5f
Cwazr AZR VSS 5f
Cwq Q VSS 5f
.ends farwake_afe
