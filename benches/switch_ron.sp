on-resistance of the sampler's own track and short switches, at the detector's operating point and over DET and REP from 0.25 to 0.85 V

.include $ROOT/benches/det_wells.inc

Vdd VDD 0 {vdd}

* reference current with 100 Mohm source resistance
Iref 0 IREF 1u
Rref IREF 0 100meg

Xbias IREF IDET ICORE VB VREF VREFC VDD 0 fw_bias
Xdet RFP RFN VB VB IDET DET REP VDD 0 fw_det
Xwells DET REP 0 fw_det_wells

* core input diode on icore, which holds the right plates as the reset switches would
XMcore ICORE ICORE 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* switch drives as in the low half of the period, tracking with the short open
Vtk TK 0 dc {vdd}
Vtkb TKB 0 dc 0
Vsh SH 0 dc 0
Vshb SHB 0 dc {vdd}
Xsampler DET REP ICORE ICORE TK TKB SH SHB VDD 0 fw_sampler

.include benches/switch_ron_measure.inc
.end
