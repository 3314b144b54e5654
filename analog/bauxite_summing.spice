* BAUXITE-SPAN folded cascode summing stage
.subckt bauxite_summing VDD VSS NDP NDM PDP PDM VBN VCP VCN VABP VABN GP GN CASP CASN PH0 PH0B PH1 PH1B

* fold swap, top
* PH1 low joins NDM to the diode-side cascode and NDP to the output-side one, PH0 low the
* other way round. A switch carries its cascode's whole current, about 33 uA in fast mode, and
* drops at most 1.8 mV (ss_hot). At 32/0.13 um the on-resistance in series with the cascode cost
* 0.3 dB of DC gain at ff, 1.08 V, 105 C in fast mode; wider, the off switches' leakage costs it in
* low mode. The Miller capacitors land on CASP, behind the switches.
XFP0L NDM PH1 casp_left VDD sg13_lv_pmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XFP0R NDP PH1 CASP VDD sg13_lv_pmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XFP1L NDP PH0 casp_left VDD sg13_lv_pmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XFP1R NDM PH0 CASP VDD sg13_lv_pmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* fold swap, bottom
* the same for the fold sinks, the nMOS at half the width, at most 1.1 mV
XFN0L PDM PH1B casn_left VSS sg13_lv_nmos w=32u l=0.13u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XFN0R PDP PH1B CASN VSS sg13_lv_nmos w=32u l=0.13u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XFN1L PDP PH0B casn_left VSS sg13_lv_nmos w=32u l=0.13u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XFN1R PDM PH0B CASN VSS sg13_lv_nmos w=32u l=0.13u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u

* top mirror, gates on the left cascode's drain
* This low-voltage mirror needs its V_GS above its own V_DS and the cascode's. Placed
* at the bottom in nMOS it fell to 0.07 V of V_GS at ff_hot and the follower took 25 mV
* of offset; the pMOS threshold stays near 0.25 V there. W/L 128 for 0.13 V of V_SD,sat
* at 40 uA, and 72 um2 puts its pole near 70 MHz in fast mode by hand estimate.
XMS1 NDM left_p VDD VDD sg13_lv_pmos w=96u l=0.75u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
XMS2 NDP left_p VDD VDD sg13_lv_pmos w=96u l=0.75u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u

* top cascodes
* weak inversion for the most gm per current (gain margin of the complex pole pair)
XMC1 left_p VCP casp_left VDD sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMC2 GP VCP CASP VDD sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* floating current source, a copy of the class-AB control
* The top mirror's V_SG sits 40 to 135 mV below the output pMOS's, so left_p is above GP,
* MFP takes the whole branch current in triode and the pair drops only 10 to 90 mV.
XMFP left_m VABP left_p left_p sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMFN left_p VABN left_m VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* level shift to GN
* A copy of the class-AB nMOS at twice its width, since it carries the whole branch current
* and MABN about half (0.56 in low mode, 0.42 in fast). Its V_GS then puts left_n within
* 15 mV of GN at every corner, so both bottom cascodes have the same drain voltage and
* the fold sinks the same V_DS. Without it left_n sat 0.06 to 0.76 V above GN and the
* follower took up to -1.7 mV of systematic offset.
XMFL left_m VABN left_n VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.2p ad=7.6p ps=62.04u pd=41.52u

* leakage copies of the output stage's off segment switches
* In low mode GP gains and GN loses the off-state current of the 4 um segment switches,
* 8 to 13 nA at ff_hot. The same devices, off, load left_p and left_n alike.
XLP left_p VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLN left_n VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bottom cascodes
* L = 2 um for output resistance, which sets the DC gain at the hot corners
XMD1 left_n VCN casn_left VSS sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMD2 GN VCN CASN VSS sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* bottom fold sinks from VBN, 4.6 uA low and 41 uA fast at tt
* 1.3 times the tail in low mode and 1.2 in fast mode, so a fully steered pMOS pair
* never empties a branch; the follower's full-swing steps keep over 21.5 uA in fast mode.
* L = 4.48 um for output resistance: at ff, 1.08 V, 105 C the sinks at 2.24 um held the
* bottom half of the first stage, and the DC gain, 2.4 dB lower. 400 um2 for the offset.
XMB1 PDM VBN VSS VSS sg13_lv_nmos w=89.6u l=4.48u ng=8 as=20.38p ad=17.02p ps=115.6u pd=92.64u
XMB2 PDP VBN VSS VSS sg13_lv_nmos w=89.6u l=4.48u ng=8 as=20.38p ad=17.02p ps=115.6u pd=92.64u

.ends bauxite_summing
