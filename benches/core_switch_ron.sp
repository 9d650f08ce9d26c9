on-resistance of the core's reset switches at their operating voltages

.include $ROOT/benches/det_wells.inc

Vdd VDD 0 {vdd}
Iref 0 IREF 1u
Rref IREF 0 100meg
Xbias IREF IDET ICORE VB VREF VREFC VDD 0 fw_bias
Xdet RFP RFN VB VB IDET DET REP VDD 0 fw_det
Xwells DET REP 0 fw_det_wells
Xcore GP GN ICORE VDD 0 VDD 0 VDD 0 VDD 0 0 Q QB VDD 0 fw_core

* copies of the switches at their real sizes, each fed 1 nA from its far end
Vvcm vcm_copy ICORE 0
XRN rst vcm_copy_g vcm_copy 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XRP rst 0 vcm_copy VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
Vgr vcm_copy_g 0 {vdd}
Irst 0 rst 1n

Vvcml vcml_copy xcore.vcml 0
XLN lat VDD vcml_copy 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XLP lat 0 vcml_copy VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
Ilat 0 lat 1n

* nmos halves alone
XNN rstn VDD vcm_copy 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
Irstn 0 rstn 1n

.control
set num_threads=1
op
let reset_vcm_kohm = (v(rst) - v(vcm_copy)) / 1n / 1e3
let reset_vcml_kohm = (v(lat) - v(vcml_copy)) / 1n / 1e3
let reset_nmos_only_kohm = (v(rstn) - v(vcm_copy)) / 1n / 1e3
let vcm_v = v(ICORE)
let vcml_v = v(xcore.vcml)
echo "vcm_v = $&vcm_v"
echo "vcml_v = $&vcml_v"
echo "reset_vcm_kohm = $&reset_vcm_kohm"
echo "reset_vcml_kohm = $&reset_vcml_kohm"
echo "reset_nmos_only_kohm = $&reset_nmos_only_kohm"
.endc
.end
