switch resistance measure on an ideal sampler, DET side 20 kOhm, REP side 45 kOhm, short 70 kOhm
.model track_p sw vt=0.6 vh=0.1 ron=20k roff=1e12
.model track_n sw vt=0.6 vh=0.1 ron=45k roff=1e12
.model short sw vt=0.6 vh=0.1 ron=70k roff=1e12
.include tests/cases/switch_ron_ideal.inc
.include benches/switch_ron_measure.inc
.end
