core gain measure on an ideal inverting core of gain 25 and a 2 mV step
.param step=2m
.include tests/cases/core_gain_ideal.inc
Xcore GP GN inj ideal_core gain=-25
.include benches/core_gain_measure.inc
.end
