gm/ID of sg13_lv_nmos versus current density, for the preamp pairs
Vdd VDD 0 {vdd}
Vg g 0 0.4
Vs s 0 0
Vd d 0 0.4

* one device per channel length, W of 4 um
XM1 d1 g s 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2 d2 g s 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3 d3 g s 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 d4 g s 0 sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vm1 d d1 0
Vm2 d d2 0
Vm3 d d3 0
Vm4 d d4 0

.control
set num_threads=1
dc Vg -0.2 0.9 2m
let width = 4
compose densities values 0.05 0.1 0.25 0.5 0.67 1.0 2.0
foreach length 1 2 3 4
  let idw = i(vm{$length}) / width * 1e6
  let gm = deriv(i(vm{$length}))
  let gmid = gm / i(vm{$length})
  let k = 0
  while k < length(densities)
    let target = densities[k]
    meas dc vgs_at find v(g) when idw=target
    meas dc gmid_at find gmid when idw=target
    let vgs_mv = vgs_at * 1000
    let density_na = target * 1000
    echo "gmid_l{$length}_{$&density_na}na = $&gmid_at"
    echo "vgs_l{$length}_{$&density_na}na_mv = $&vgs_mv"
    let k = k + 1
  end
end
.endc
.end
