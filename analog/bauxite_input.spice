* BAUXITE-SPAN input core
.subckt bauxite_input VDD VSS INP INN VTAIL VSW NDP NDM PDP PDM

* pMOS tail, 3.7 uA low and 36 uA fast at tt
* wide, so it stays saturated with 0.24 V across it in fast mode at mid-supply
XMTAIL csp VTAIL VDD VDD sg13_lv_pmos w=400u l=1u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* pMOS pair, well at VDD
* 240 um2 each for the offset; gm/I of 32 per volt in low mode
XMP1 PDP INP csp VDD sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
XMP2 PDM INN csp VDD sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* current switch
* W/L 96 against the pair's 480 puts the hand-over about 60 mV above VSW, and once it
* carries the whole tail it holds csp low enough to keep the tail saturated at VCM = VDD
XMSW mirror VSW csp VDD sg13_lv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* 1:1 mirror to the nMOS tail
* Its output sits 0.3 to 0.9 V above the diode. With L = 1 um, drain-induced barrier
* lowering in weak inversion made the output 1.4 times the input at VCM = VDD and the
* gm spread 78%. L = 4 um leaves about 1.25, and the output is 4/5 of the diode.
XMM1 mirror mirror VSS VSS sg13_lv_nmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XMM2 csn mirror VSS VSS sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* nMOS pair
* 120 um2 each, at twice the density of a 240 um2 pair: at VCM = VDD its V_GS has to
* cover the top mirror's V_SD, and at 120/2 um it kept only 28 mV of V_DS at ff_hot,
* which cost 27% of gm variation there. At 60/2 um it keeps 47 mV.
XMN1 NDP INP csn VSS sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMN2 NDM INN csn VSS sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* wire loads
XCW1 csp VSS cparasitic c=20f
XCW2 csn VSS cparasitic c=20f
XCW3 mirror VSS cparasitic c=10f

.ends bauxite_input
