core gain measure with no step at the input
.param step=50u
.include tests/cases/core_gain_ideal.inc
Xcore GP GN inj ideal_core gain=40
.include benches/core_gain_measure.inc
.end
