slicer search on an ideal comparator with no VREF for the code-4 prediction
.param offset=0.8m stage_offset=-2m idle=0.2m gain_one=8 divider=1 coarse_thr=9m
.include tests/cases/slicer_ideal.inc
Vrefc VREFC 0 225m
Xslicer held thr SMP Q ideal_slicer gain={gain_one} stage_offset={stage_offset} offset={offset} divider={divider}
.include benches/slicer_search.inc
.end
