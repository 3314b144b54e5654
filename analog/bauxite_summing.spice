* BAUXITE-SPAN folded cascode summing stage
.subckt bauxite_summing VDD VSS NDP NDM PDP PDM VBP VCP VCN VABP VABN GP GN

* top fold sources, 4.5 uA low and 45 uA fast
* NDP and PDP, the output-side fold nodes, are also the cascode sources where the
* Miller capacitors land (CASP and CASN at the top level)
* 1.5 times the tail, so a fully steered nMOS pair never empties a branch
* W/L 64 keeps the saturation voltage near 0.16 V in fast mode, under the output pMOS V_SG
XMS1 NDM VBP VDD VDD sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XMS2 NDP VBP VDD VDD sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u

* top cascodes
* weak inversion for the most gm per current (gain margin of the complex pole pair)
XMC1 left_p VCP NDM VDD sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMC2 GP VCP NDP VDD sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* floating current source, a copy of the class-AB control
XMFP left_n VABP left_p left_p sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMFN left_p VABN left_n VSS sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* bottom cascodes
XMD1 left_n VCN PDM VSS sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMD2 GN VCN PDP VSS sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* bottom mirror, gates on the left cascode's drain
* W/L 10 leaves about 0.18 V of saturation voltage in fast mode under GN;
* 100 um2 holds its offset share near 0.6 mV with its pole above 50 MHz
XMB1 PDM left_n VSS VSS sg13_lv_nmos w=32u l=3.2u ng=4 as=10.24p ad=6.08p ps=57.28u pd=33.52u
XMB2 PDP left_n VSS VSS sg13_lv_nmos w=32u l=3.2u ng=4 as=10.24p ad=6.08p ps=57.28u pd=33.52u

.ends bauxite_summing
