* ideal core: each amplify phase holds gp - gn and adds the latch side's own injection to lp - ln

* 50 uV injected on gp - gn in the zero-input cycle, and the step in the next one
Vgp GP 0 PWL(0 0.5 751n 0.5 752n 0.50005 875n 0.50005 876n 0.5 1251n 0.5 1252n {0.5 + step} 1375n {0.5 + step} 1376n 0.5)
Vgn GN 0 dc 0.5

* 5 mV injected on lp - ln in every amplify phase
Vinj inj 0 PWL(0 0 751n 0 752n 5m 875n 5m 876n 0 1251n 0 1252n 5m 1375n 5m 1376n 0)

.subckt ideal_core GP GN inj gain=40
Blp lp 0 V = 0.6 + 0.5 * (gain * (v(GP) - v(GN)) + v(inj))
Bln ln 0 V = 0.6 - 0.5 * (gain * (v(GP) - v(GN)) + v(inj))
.ends
