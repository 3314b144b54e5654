* BAUXITE-SPAN class-AB control and output pair
.subckt bauxite_output VDD VSS GP GN VABP VABN OUT TAIL_FAST TAIL_SLOW

* floating class-AB control
* pMOS well tied to its source (GP), so the stack needs no body-effect headroom at 1.08 V.
* Wide, for a low V_DS,sat: at ss_cold only about 0.1 V is left between GP and GN.
XMABP GN VABP GP GP sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMABN GP VABN GN VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* common-source output pair, 10 uA low and 134 uA fast at tt
* Short channels keep V_SG and V_GS near 0.4 V, so the pair and the class-AB control
* still fit in 1.08 V at ss_cold; the low-mode pMOS has 0.26 um for its output resistance.
XMOP1 OUT GP VDD VDD sg13_lv_pmos w=10u l=0.26u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMON1 OUT GN VSS VSS sg13_lv_nmos w=2.5u l=0.18u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* fast-mode segments
* In low mode only the small devices above conduct. At ff_hot the full width gave V_SG
* of 0.21 V at 19 uA, less than the top mirror and cascode need above GP (and the sink
* and cascode below GN); the higher density in low mode adds about 80 mV.
XMOP2 OUT gate_p VDD VDD sg13_lv_pmos w=56u l=0.2u ng=11 as=11.4p ad=11.4p ps=65.57u pd=65.57u
XMON2 OUT gate_n VSS VSS sg13_lv_nmos w=28u l=0.18u ng=5 as=6.16p ad=6.16p ps=35.8u pd=35.8u

* segment gate switches
* wide, so that the switch and the segment's Miller-multiplied gate capacitance
* stay a pole above 500 MHz
XSP1 gate_p TAIL_FAST GP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP2 gate_p TAIL_SLOW GP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP3 gate_p TAIL_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN1 gate_n TAIL_FAST GN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN2 gate_n TAIL_SLOW GN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN3 gate_n TAIL_SLOW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bauxite_output
