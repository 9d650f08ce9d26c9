slicer search with the decision output left unconnected
.param offset=0.5m stage_offset=0 idle=0 gain_one=8 divider=0.9 vref=75m coarse_thr=9m
.include tests/cases/slicer_ideal.inc
Vrefc VREFC 0 225m
Vref VREF 0 {vref}
Xslicer held thr SMP decision ideal_slicer gain={gain_one} stage_offset={stage_offset} offset={offset} divider={divider}
.include benches/slicer_search.inc
.end
