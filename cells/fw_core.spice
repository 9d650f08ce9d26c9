.subckt fw_core GP GN ICORE R0 R0B E0 E0B R1 R1B R2 R2B LCK Q QB VDD VSS

* bias stack, ICORE enters at vcm
* mr is half an input device at 1 uA, the input pair's own density, so vcm tracks the pair's gate voltage
XMR ICORE ICORE tr VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* mt at 0.125 uA/um sets the tail reference and lifts vcm by a tail's headroom
XMT tr tr VSS VSS sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
XCM ICORE VSS cap_cmim w=11.5u l=11.5u

* latch common mode from a second 1 uA branch
XMB pb tr VSS VSS sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
XMPB pb pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPL vcml pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ml has the latch input's length, so vcml follows the latch pair
XML vcml vcml tl VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTL tl tl VSS VSS sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
XCML vcml VSS cap_cmim w=8u l=8u

* input reset to vcm, then equalise
XS0P GP R0 ICORE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS0PP GP R0B ICORE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS0N GN R0 ICORE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS0NP GN R0B ICORE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XE0 GP E0 GN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XE0P GP E0B GN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
* half-size dummies take back the equaliser's channel charge, which lands on gp and gn at full weight
XD0P GP E0B GP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
XD0N GN E0B GN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
XD0PP GP E0 GP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
XD0NP GN E0 GN VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u

* tails, 4 uA each
XT1 s1 tr VSS VSS sg13_lv_nmos w=32u l=2u ng=8 ad=5.44p as=6.8p pd=37.44u ps=46.8u
XT2 s2 tr VSS VSS sg13_lv_nmos w=32u l=2u ng=8 ad=5.44p as=6.8p pd=37.44u ps=46.8u

* stage 1, 0.5 uA/um for gm/ID near 24
XM1P o1n GP s1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1N o1p GN s1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 270 kOhm loads, as much drop as the slow corner leaves the input pair
* 14 stripes of 37.18 um and 13 bends make the 530 um that the model takes as the effective length
XR1P VDD o1p VSS rppd w=0.5u l=37.18u b=13 ps=0.18u
XR1N VDD o1n VSS rppd w=0.5u l=37.18u b=13 ps=0.18u

* output offset storage, stage 1
XC1P o1p i2p cap_cmim w=8.1u l=8.1u
XC1N o1n i2n cap_cmim w=8.1u l=8.1u
XS1P i2p R1 ICORE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS1PP i2p R1B ICORE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS1N i2n R1 ICORE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS1NP i2n R1B ICORE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XE1 i2p R1 i2n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* stage 2
* 3 um x 0.3 um at 0.67 uA/um keeps gm/ID at 24.5, as 4 um x 0.5 um had, with less gate
* capacitance for C1 to drive: the C1 divider rises from 0.76 to 0.82 at fast, and the shorter
* channel's output resistance costs 3% of the stage's gain. The stage's offset is stored on C2.
XM2P o2n i2p s2 VSS sg13_lv_nmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM2N o2p i2n s2 VSS sg13_lv_nmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XR2P VDD o2p VSS rppd w=0.5u l=37.18u b=13 ps=0.18u
XR2N VDD o2n VSS rppd w=0.5u l=37.18u b=13 ps=0.18u

* output offset storage, stage 2
XC2P o2p lp cap_cmim w=8.1u l=8.1u
XC2N o2n ln cap_cmim w=8.1u l=8.1u
XS2P lp R2 vcml VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS2PP lp R2B vcml VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS2N ln R2 vcml VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS2NP ln R2B vcml VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XE2 lp R2 ln VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* strongarm latch, regenerates while LCK is high
XL0 lt LCK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2 um x 0.5 um inputs, sized for the 8 mV latch offset budget
XL1 x1 lp lt VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL2 x2 ln lt VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL3 sn rn x1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL4 rn sn x2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL5 sn rn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL6 rn sn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL7 sn LCK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XL8 rn LCK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XL9 x1 LCK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XL10 x2 LCK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* sr latch, sn low sets Q
XQ1P Q sn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XQ2P Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XQ1N Q sn q1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XQ2N q1 QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XQ3P QB rn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XQ4P QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XQ3N QB rn q2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XQ4N q2 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
.ends fw_core
