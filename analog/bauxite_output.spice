* BAUXITE-SPAN class-AB control and output pair
.subckt bauxite_output VDD VSS GP GN VABP VABN OUT

* floating class-AB control
* pMOS well tied to its source (GP), so the stack needs no body-effect headroom at 1.08 V
XMABP GN VABP GP GP sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMABN GP VABN GN VSS sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* common-source output pair, about 15 uA low and 110 uA fast at tt
* Short channels keep V_SG and V_GS near 0.35 V, which leaves room for the fold source
* and cascode above GP and below GN; the pair still fits in 1.08 V at ss_cold.
XMOP OUT GP VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XMON OUT GN VSS VSS sg13_lv_nmos w=30u l=0.18u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

.ends bauxite_output
