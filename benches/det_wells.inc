* n-well junctions of the detector's outputs
* Magic's capacitance extraction does not give them and LVS refuses an estimate inside fw_det, so
* every deck that holds the detector adds them: each output's pair stands in two wells of 10.84 um
* by 11.91 um (layout/fw_det.py), 258.2 um2 and 91.0 um of edge an output, with the area and edge
* terms of the kit's n-well diode (doutcaparea_mod of ddnwpsub in diodes.lib), about 61 fF at zero
* bias. The kit's whole diode also carries leakage branches with an inner node behind 500 kOhm;
* two slicer runs that stopped with it named that node, but the cause was the latch's step control
* (benches/slicer.sp).
.subckt fw_det_wells DET REP VSS
Ddet VSS DET nwell_junction area=258.2 pj=91.0
Drep VSS REP nwell_junction area=258.2 pj=91.0
.model nwell_junction d is=1e-25 cj=70.13e-18 mj=0.3874 vj=0.3357 cjsw=471.3e-18 mjsw=0.2843 php=0.6372
.ends fw_det_wells
