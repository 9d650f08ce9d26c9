switch resistance measure on a sloped ideal sampler, DET worst at 0.85 V, REP at 0.25 V, short at 0.55 V
.param det_low=20 det_high=60 det_bump=0
.param rep_low=50 rep_high=15 rep_bump=0
.param short_low=10 short_high=10 short_bump=30
.include tests/cases/switch_ron_sloped.inc
.include benches/switch_ron_measure.inc
.end
