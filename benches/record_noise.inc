* Seeded noise at DET and REP in place of the detector's and the slicer's own noise, which
* transient analysis leaves out. The record bench sizes record_noise at each corner so that the
* noise of REP - DET on the sampling caps equals that corner's .noise estimate.
Inoisedet xafe.DET 0 dc 0 trrandom(2 5n 0 {record_noise} 0)
Inoiserep xafe.REP 0 dc 0 trrandom(2 5n 0 {record_noise} 0)
