detector to replica mismatch at idle

.include $ROOT/benches/det_wells.inc

* supplies split so the bias tree and detector currents read apart
Vddb VDDB 0 {vdd}
Vddd VDDD 0 {vdd}

* 1 uA reference with 100 Mohm source resistance
Iref 0 IREF 1u
Rref IREF 0 100meg

Xbias IREF IDET ICORE VB VREF VREFC VDDB 0 fw_bias
Xdet RFP RFN VB VB IDET DET REP VDDD 0 fw_det
Xwells DET REP 0 fw_det_wells

* core input diode on icore
XMcore ICORE ICORE 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* slicer sampling caps and wire estimate
XCsp DET 0 cap_cmim w=16.83u l=16.83u
XCsn REP 0 cap_cmim w=16.83u l=16.83u
Cwired DET 0 5f
Cwirer REP 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(DET) v(REP) v(VB) v(VREF) v(ICORE) v(IDET) i(Vddb) i(Vddd)
tran 1n 1u
meas tran det_avg avg v(DET) from=0.8u to=1u
meas tran rep_avg avg v(REP) from=0.8u to=1u
meas tran det_early avg v(DET) from=0.5u to=0.6u
meas tran rep_early avg v(REP) from=0.5u to=0.6u
meas tran ibias avg i(Vddb) from=0.8u to=1u
meas tran idet avg i(Vddd) from=0.8u to=1u
meas tran vb avg v(VB) from=0.8u to=1u
meas tran vref avg v(VREF) from=0.8u to=1u
meas tran vcore avg v(ICORE) from=0.8u to=1u
let offset_mv = (rep_avg - det_avg) * 1000
let drift_uv = ((rep_avg - det_avg) - (rep_early - det_early)) * 1e6
let idd_bias_ua = -ibias * 1e6
let idd_det_ua = -idet * 1e6
let det_v = det_avg
let vb_v = vb
let vref_mv = vref * 1000
let icore_v = vcore
echo "offset_mv = $&offset_mv"
echo "drift_uv = $&drift_uv"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_det_ua = $&idd_det_ua"
echo "det_v = $&det_v"
echo "vb_v = $&vb_v"
echo "vref_mv = $&vref_mv"
echo "icore_v = $&icore_v"
.endc
.end
