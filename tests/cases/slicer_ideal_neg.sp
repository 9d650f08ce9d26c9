slicer search on an ideal comparator, offset -1.3m, 2 mV injected at the first stage's output
.param offset=-1.3m stage_offset=3m idle=-0.4m gain_one=8 divider=0.6 inject=2m vref=77m coarse_thr=8.4m
.include tests/cases/slicer_ideal.inc
Vrefc VREFC 0 227.15m
Vref VREF 0 {vref}
Xslicer held thr SMP Q ideal_slicer gain={gain_one} stage_offset={stage_offset} offset={offset} divider={divider} inject={inject}
.include benches/slicer_search.inc
.end
