.subckt fw_det RFP RFN VB VBR IDET DET REP VDD VSS

* tail mirror, 0.5 uA each
* w/l 0.15 puts the tails near gm/id 7, so two tails differ by about 0.12 mV at det at 85 c
XMdiode IDET IDET VDD VDD sg13_lv_pmos w=3u l=20u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMtaild DET IDET VDD VDD sg13_lv_pmos w=3u l=20u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMtailr REP IDET VDD VDD sg13_lv_pmos w=3u l=20u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* detector pair, own n-well tied to det
* w/l 18 at 0.25 uA gives ic 0.07 at tt, w*l 79.8 um2 gives 0.25 mV against the replica
XMinp VSS RFP DET DET sg13_lv_pmos w=38u l=2.1u ng=4 ad=7.22p as=10.07p pd=39.52u ps=59.12u
XMinn VSS RFN DET DET sg13_lv_pmos w=38u l=2.1u ng=4 ad=7.22p as=10.07p pd=39.52u ps=59.12u

* replica pair, own n-well tied to rep
XMrepp VSS GATERP REP REP sg13_lv_pmos w=38u l=2.1u ng=4 ad=7.22p as=10.07p pd=39.52u ps=59.12u
XMrepn VSS GATERN REP REP sg13_lv_pmos w=38u l=2.1u ng=4 ad=7.22p as=10.07p pd=39.52u ps=59.12u

* gate bias, 200 kohm nominal so the fast corner stays above 100 kohm
* drawn as twelve 5.045 um stripes with eleven bends, the same 68 um effective length as one straight stripe
XRbiasp VB RFP VSS rhigh w=0.5u l=5.045u b=11 ps=0.18u
XRbiasn VB RFN VSS rhigh w=0.5u l=5.045u b=11 ps=0.18u
XRrepp VBR GATERP VSS rhigh w=0.5u l=5.045u b=11 ps=0.18u
XRrepn VBR GATERN VSS rhigh w=0.5u l=5.045u b=11 ps=0.18u

* hold caps, about 26 ff
* The sampling caps load each output with about 430 fF while tracking, so the hold caps only carry
* the carrier's ripple. The decay time constant is 55 ns at fast, under the 60 ns of the votes.
XChold DET VSS cap_cmim w=4u l=4u
XCholdr REP VSS cap_cmim w=4u l=4u

* The n-wells' junction to the substrate, about 61 fF on each output at zero bias, is no element
* here, because Magic does not extract it and LVS refuses an ideal capacitor. Every deck adds it
* from benches/det_wells.inc as the kit's n-well diode.
.ends
