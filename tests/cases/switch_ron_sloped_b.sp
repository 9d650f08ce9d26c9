switch resistance measure on a sloped ideal sampler, DET worst at 0.25 V, REP at 0.85 V, short at 0.25 V
.param det_low=45 det_high=12 det_bump=0
.param rep_low=18 rep_high=70 rep_bump=0
.param short_low=35 short_high=8 short_bump=0
.include tests/cases/switch_ron_sloped.inc
.include benches/switch_ron_measure.inc
.end
