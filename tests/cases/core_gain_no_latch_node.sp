core gain measure on a core whose latch inputs are missing
.param step=1m
.include tests/cases/core_gain_ideal.inc
Xcore GP GN inj other_core
.subckt other_core GP GN inj
Bop op 0 V = 0.6 + 20 * (v(GP) - v(GN))
Bon on 0 V = 0.6 - 20 * (v(GP) - v(GN))
.ends
.include benches/core_gain_measure.inc
.end
