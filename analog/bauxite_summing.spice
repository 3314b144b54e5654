* BAUXITE-SPAN folded cascode summing stage
.subckt bauxite_summing VDD VSS NDP NDM PDP PDM VBP VCP VCN VABP VABN GP GN CASP CASN

* top fold sources, 4.5 uA low and 45 uA fast
* 1.5 times the tail, so a fully steered nMOS pair never empties a branch
* W/L 64 keeps the saturation voltage near 0.16 V in fast mode, under the output pMOS V_SG
XMS1 NDM VBP VDD VDD sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XMS2 CASP VBP VDD VDD sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u

* top cascodes
* weak inversion for the most gm per current (gain margin of the complex pole pair)
XMC1 left_p VCP NDM VDD sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMC2 GP VCP CASP VDD sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* floating current source, a copy of the class-AB control
XMFP left_n VABP left_p left_p sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMFN left_p VABN left_n VSS sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* bottom cascodes
XMD1 left_n VCN PDM VSS sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMD2 GN VCN CASN VSS sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* bottom mirror, gates on the left cascode's drain
* 51 um2 keeps its pole near 40 MHz in fast mode; W/L 5 keeps its gm low for offset
XMB1 PDM left_n VSS VSS sg13_lv_nmos w=16u l=3.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMB2 CASN left_n VSS VSS sg13_lv_nmos w=16u l=3.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* routes from the input core to the output-side cascode sources
XRW1 NDP CASP Rparasitic r=20
XRW2 PDP CASN Rparasitic r=20

.ends bauxite_summing
