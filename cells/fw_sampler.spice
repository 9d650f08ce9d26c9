.subckt fw_sampler DET REP GP GN TK TKB SH SHB VDD VSS

* track, transmission gates because DET sits mid-supply
* With slow devices at 1.08 V and -20 C, DET can sit near 0.54 V, where gates of 0.13 um length
* measured 377 kohm and left Cs unsettled at the end of the track window. The kit's shortest devices
* have the highest threshold, so the nmos fingers are 0.5 um long and the pmos 0.3 um, the lengths
* that conduct best per width there. Each gate has three fingers a device, because the sampling caps
* are twice the first cut's: with one finger the slicer's transient divider at slow stood 5.5% under
* the held one, and with two 2.1% under.
* The size costs no offset, because the track switches open after the GP/GN release and the short
* then sets both plates equal, which removes what they inject. Both sides are identical.
XTP xp TK DET VSS sg13_lv_nmos w=1.5u l=0.5u ng=3 ad=0.34p as=0.34p pd=3.36u ps=3.36u
XTPP xp TKB DET VDD sg13_lv_pmos w=3u l=0.3u ng=3 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XTN xn TK REP VSS sg13_lv_nmos w=1.5u l=0.5u ng=3 ad=0.34p as=0.34p pd=3.36u ps=3.36u
XTNP xn TKB REP VDD sg13_lv_pmos w=3u l=0.3u ng=3 ad=0.68p as=0.68p pd=5.36u ps=5.36u

* short between the input plates, the track gate's devices because the plates sit at DET's level;
* it moves the held difference onto GP - GN, so it is as strong as a track gate
XSH xp SH xn VSS sg13_lv_nmos w=1.5u l=0.5u ng=3 ad=0.34p as=0.34p pd=3.36u ps=3.36u
XSHP xp SHB xn VDD sg13_lv_pmos w=3u l=0.3u ng=3 ad=0.68p as=0.68p pd=5.36u ps=5.36u

* sampling caps, 100 threshold units each, drawn as two halves in a common centroid
* Twice the first cut's 214 fF, so that GP's own load (the array, the input pair, the switches) and
* its wiring take less of the signal: the divider is 0.87 at fast with no wiring, and each 10 fF of
* wiring costs it 2%. DET and REP then carry about 430 fF more while tracking, so the detector's
* hold caps shrink to keep its decay time constant under 60 ns at fast.
* The top plate is on GP and GN. Extracted alone, a half has 2.7 fF from its bottom plate to the substrate
* and 1.6 fF from its top plate, and only GP and GN divide the signal.
XCPA GP xp cap_cmim w=11.9u l=11.9u
XCPB GP xp cap_cmim w=11.9u l=11.9u
XCNA GN xn cap_cmim w=11.9u l=11.9u
XCNB GN xn cap_cmim w=11.9u l=11.9u
.ends fw_sampler
