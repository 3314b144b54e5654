* BAUXITE-SPAN input core
.subckt bauxite_input VDD VSS INP INN VTAIL VSW NDP NDM PDP PDM

* pMOS tail, 3 uA low and 30 uA fast from VTAIL
* wide so that it stays saturated with about 0.1 V across it at mid-supply
XMTAIL csp VTAIL VDD VDD sg13_lv_pmos w=400u l=1u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* pMOS pair, well at VDD
* 240 um2 each for 0.14 mV of offset; IC below 0.1 in low mode
XMP1 PDP INP csp VDD sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
XMP2 PDM INN csp VDD sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* current switch
* a fifth of the pair's W/L, so the hand-over is centred about 60 mV above VSW
* and the switch holds csp low enough to keep the tail saturated at VCM = VDD
XMSW mirror VSW csp VDD sg13_lv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* 1:1 mirror to the nMOS tail
* The output sits 0.3 to 0.9 V higher than the diode, and drain-induced barrier lowering
* made a 60/1 mirror give 1.4 times its input at VCM = VDD. Long channels cut that to 1.25,
* and the output is made 4/5 of the diode so the nMOS pair's gm meets the pMOS pair's.
XMM1 mirror mirror VSS VSS sg13_lv_nmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XMM2 csn mirror VSS VSS sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* nMOS pair
* 240 um2 each; weak inversion with its slope close to the pMOS pair's
XMN1 NDP INP csn VSS sg13_lv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
XMN2 NDM INN csn VSS sg13_lv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* wire loads
XCW1 csp VSS cparasitic c=20f
XCW2 csn VSS cparasitic c=20f
XCW3 mirror VSS cparasitic c=10f

.ends bauxite_input
