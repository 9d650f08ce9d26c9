* n-well junctions of the detector's outputs
* Magic's capacitance extraction does not give them and LVS refuses an estimate inside fw_det, so
* every deck that holds the detector adds them: each output's pair stands in two wells of 10.84 um
* by 11.91 um (layout/fw_det.py), taken as the kit's n-well diode, about 61 fF an output at zero bias
.subckt fw_det_wells DET REP VSS
XDdet1 DET VSS ddnwpsub w=10.84u l=11.91u
XDdet2 DET VSS ddnwpsub w=10.84u l=11.91u
XDrep1 REP VSS ddnwpsub w=10.84u l=11.91u
XDrep2 REP VSS ddnwpsub w=10.84u l=11.91u
.ends fw_det_wells
