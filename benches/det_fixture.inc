* bias tree and detector with their next stages, shared by the detector step benches

Vdd VDD 0 {vdd}

* 1 uA reference with 100 Mohm source resistance
Iref 0 IREF 1u
Rref IREF 0 100meg

Xbias IREF IDET ICORE VB VREF VREFC VDD 0 fw_bias
Xdet RFP RFN VB VB IDET DET REP VDD 0 fw_det
Xwells DET REP 0 fw_det_wells

* core input diode on icore
XMcore ICORE ICORE 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* slicer sampling caps and wire estimate
XCsp DET 0 cap_cmim w=16.83u l=16.83u
XCsn REP 0 cap_cmim w=16.83u l=16.83u
Cwired DET 0 5f
Cwirer REP 0 5f
