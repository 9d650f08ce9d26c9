slicer search on an ideal comparator, offset 0.8m, code 0 alone
.param offset=0.8m stage_offset=-2m idle=0.2m gain_one=8 divider=1 vref=70m coarse_thr=9m
.include tests/cases/slicer_ideal.inc
Vrefc VREFC 0 225m
Vref VREF 0 {vref}
Xslicer held thr SMP Q ideal_slicer gain={gain_one} stage_offset={stage_offset} offset={offset} divider={divider}
.include benches/slicer_search.inc
.param search_codes=1
.end
