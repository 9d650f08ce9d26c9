core gain measure on an ideal core of gain 40
.param step=1m
.include tests/cases/core_gain_ideal.inc
Xcore GP GN inj ideal_core gain=40
.include benches/core_gain_measure.inc
.end
