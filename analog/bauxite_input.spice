* BAUXITE-SPAN input core
.subckt bauxite_input VDD VSS INP INN VTAIL VSW NDP NDM PDP PDM PH0 PH0B PH1 PH1B

* input swap
* PH0 puts INP on gate_a and INN on gate_b, PH1 the other way round. The pMOS wells sit on
* the pair-gate side, so the one that conducts has no body effect: at ss, 1.08 V, 0 C and
* mid-supply a gate reads about 300 Ohm, where a well on VDD reads 740 Ohm. The gates on INN
* are in the loop with about 1.1 pF of pair gates behind them, so they were sized on the loop
* bench's gain margin; more width adds junction capacitance on INP and on the pair gates.
XSA0N gate_a PH0 INP VSS sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XSA0P gate_a PH0B INP gate_a sg13_lv_pmos w=96u l=0.13u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
XSB0N gate_b PH0 INN VSS sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XSB0P gate_b PH0B INN gate_b sg13_lv_pmos w=192u l=0.13u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u
XSA1N gate_a PH1 INN VSS sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XSA1P gate_a PH1B INN gate_a sg13_lv_pmos w=192u l=0.13u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u
XSB1N gate_b PH1 INP VSS sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XSB1P gate_b PH1B INP gate_b sg13_lv_pmos w=96u l=0.13u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* pMOS tail, 3.5 uA low and 33.7 uA fast at tt
* wide, so it stays saturated with 0.24 V across it in fast mode at mid-supply
XMTAIL csp VTAIL VDD VDD sg13_lv_pmos w=400u l=1u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* pMOS pair, well at VDD
* 240 um2 each for the offset; gm/I of 32 per volt in low mode
XMP1 PDP gate_a csp VDD sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
XMP2 PDM gate_b csp VDD sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* current switch
* W/L 96 against the pair's 480 puts the hand-over about 60 mV above VSW, and once it
* carries the whole tail it holds csp low enough to keep the tail saturated at VCM = VDD
XMSW mirror VSW csp VDD sg13_lv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* 1:1 self-cascode mirror to the nMOS tail
* Each side is a long bottom device under a top device four times wider, both gates on
* the diode node, so the output's bottom device sits at the diode side's V_DS (about 0.1 V)
* whatever the nMOS pair's sources do. The earlier simple mirror saw 0.3 to 0.9 V more
* at its output, and drain-induced barrier lowering in weak inversion made it 1.4:1.
XMM1 mirror_d mirror VSS VSS sg13_lv_nmos w=20u l=4u ng=4 as=6.8p ad=3.4p ps=41.36u pd=20.68u
XMM2 csn_d mirror VSS VSS sg13_lv_nmos w=20u l=4u ng=4 as=6.8p ad=3.4p ps=41.36u pd=20.68u
XMM3 mirror mirror mirror_d VSS sg13_lv_nmos w=80u l=4u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
XMM4 csn mirror csn_d VSS sg13_lv_nmos w=80u l=4u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u

* nMOS pair
* 120 um2 each, at twice the density of a 240 um2 pair: at VCM = VDD its V_GS has to
* cover the top mirror's V_SD, and at 120/2 um it kept only 28 mV of V_DS at ff_hot,
* which cost 27% of gm variation there. At 60/2 um it keeps 47 mV.
XMN1 NDP gate_a csn VSS sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMN2 NDM gate_b csn VSS sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

.ends bauxite_input
