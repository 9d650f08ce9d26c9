* Seeded noise at DET and REP in place of the detector's and the slicer's own noise, which
* transient analysis leaves out. Its size is a .noise estimate (sizing/noise.sp, tt, schematic):
* 10.8 nA rms in 5 ns steps at each node gives 0.34 mV rms of REP - DET on the sampling caps.
Inoisedet xafe.DET 0 dc 0 trrandom(2 5n 0 10.8n 0)
Inoiserep xafe.REP 0 dc 0 trrandom(2 5n 0 10.8n 0)
