.subckt fw_bias IREF IDET ICORE VB VREF VREFC VDD VSS

* nmos mirror, units of 0.5 uA
* l = 20 um in strong inversion holds icore within 2% although the drains sit 0.1 to 0.3 V off the diode
XMref1 IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMref2 IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdet IDET IREF VSS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsink1 PDIODE IREF VSS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsink2 PDIODE IREF VSS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* pmos mirror, 1 uA a branch
* w/l 0.4 lifts pdiode to 0.44 V at slow, close to the nmos diode
XMpdiode PDIODE PDIODE VDD VDD sg13_lv_pmos w=8u l=20u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMcore ICORE PDIODE VDD VDD sg13_lv_pmos w=8u l=20u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMvb VB PDIODE VDD VDD sg13_lv_pmos w=8u l=20u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* coarse reference leg: its drain sits at about 0.23 V, beside XMvb's 0.21 V, so it copies the
* same 1 uA as the leg that sets VREF
XMvrc VREFC PDIODE VDD VDD sg13_lv_pmos w=8u l=20u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* reference string, vref = 1 uA x 75 kohm rppd, vb 136 kohm rhigh above it
XRvb VB VREF VSS rhigh w=0.5u l=42u
XRref VREF VSS VSS rppd w=0.5u l=24u b=5
XCref VREF VSS cap_cmim w=26u l=26u

* coarse reference, vrefc = 1 uA x three of VREF's rppd units in series, so VREFC / VREF is a
* matched resistor and mirror ratio of 3 at every corner; VB and the string above VREF are not
* touched. 15 um square holds about a third of Cref, so the leg's time constant equals VREF's,
* about 80 ns, and the plates' recharge settles within a period
XRrc1 VREFC rc1 VSS rppd w=0.5u l=24u b=5
XRrc2 rc1 rc2 VSS rppd w=0.5u l=24u b=5
XRrc3 rc2 VSS VSS rppd w=0.5u l=24u b=5
XCrefc VREFC VSS cap_cmim w=15u l=15u

* the detector gates dip by about 2 mV when a carrier starts and pull on vb through the bias
* resistors, so vb carries 2 pF to keep the replica from following with a slow 0.3 mV tail
XCvb VB VSS cap_cmim w=36u l=36u
.ends
