* BAUXITE-SPAN bias distribution
.subckt bauxite_bias VDD VSS IREF TAIL_FAST TAIL_SLOW VTAIL VSW VBP VCP VCN VABP VABN

* 1 uA reference diode
* Every nMOS master below is built of the same 1 um fingers at L = 4 um, because
* the kit's narrow-width effect gave a single 9 um finger 14% more than nine of 1 um.
XMR0 IREF IREF VSS VSS sg13_lv_nmos w=3u l=4u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u

* fast-mode segment gate line
* The switched segments' gates go to IREF in fast mode and to VSS in low mode,
* so no switch sits in series with a current path.
XMG1 segment TAIL_FAST IREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2 segment TAIL_SLOW IREF VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3 segment TAIL_SLOW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail gate, 1/3 uA low and 10/3 uA fast
XMT1 VTAIL IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 VTAIL segment VSS VSS sg13_lv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
XMT3 VTAIL VTAIL VDD VDD sg13_lv_pmos w=44.4u l=1u ng=4 as=11.77p ad=8.436p ps=68.72u pd=45.92u

* fold source gate, 1/13.5 of the fold sources' W at the same density
XMP1 VBP IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 VBP segment VSS VSS sg13_lv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
XMP3 VBP VBP VDD VDD sg13_lv_pmos w=9.48u l=2u ng=1 as=3.223p ad=3.223p ps=19.64u pd=19.64u

* top cascode gate, self-cascode
* XMQ3 sits partly in triode under XMQ4 and sets the fold sources' V_SD: 0.13 V in low
* mode. A fixed ratio would give 0.3 V at ten times the current, which leaves the top
* cascodes in triode, so fast mode adds XMQ5 beside XMQ3 for 0.19 V.
XMQ1 VCP IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ2 VCP segment VSS VSS sg13_lv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
XMQ3 cascode_p VCP VDD VDD sg13_lv_pmos w=0.7u l=1.2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMQ4 VCP VCP cascode_p VDD sg13_lv_pmos w=7.86u l=1u ng=1 as=2.672p ad=2.672p ps=16.4u pd=16.4u
XMQ5 cascode_p segment_p VDD VDD sg13_lv_pmos w=0.7u l=1.2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMQ6 segment_p TAIL_FAST VCP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ7 segment_p TAIL_SLOW VCP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ8 segment_p TAIL_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bottom cascode gate, self-cascode fed from a VBP copy
* the same scheme for the bottom mirror's V_DS: 0.14 V low, 0.2 V fast with XMN4
XMN1 VCN VBP VDD VDD sg13_lv_pmos w=9.48u l=2u ng=1 as=3.223p ad=3.223p ps=19.64u pd=19.64u
XMN2 VCN VCN cascode_n VSS sg13_lv_nmos w=2.96u l=1u ng=1 as=1.006p ad=1.006p ps=6.6u pd=6.6u
XMN3 cascode_n VCN VSS VSS sg13_lv_nmos w=0.66u l=2.5u ng=1 as=0.2244p ad=0.2244p ps=2u pd=2u
XMN4 cascode_n segment_n VSS VSS sg13_lv_nmos w=0.66u l=4.85u ng=1 as=0.2244p ad=0.2244p ps=2u pd=2u
XMN5 segment_n TAIL_FAST VCN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6 segment_n TAIL_SLOW VCN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7 segment_n TAIL_SLOW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* class-AB stack, pMOS side: copies of the output pMOS and of XMABP
* XMA3 and XMB3 were sized in simulation for about 15 uA of output current at tt
* rather than by density. The output pair sees twice their V_DS, and at these short
* channels that raises its current for the same V_GS.
XMA1 VABP IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2 VABP segment VSS VSS sg13_lv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
XMA3 stack_p stack_p VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMA4 VABP VABP stack_p stack_p sg13_lv_pmos w=2.2u l=1u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u

* class-AB stack, nMOS side: copies of the output nMOS and of XMABN
XMB1 VABN VBP VDD VDD sg13_lv_pmos w=9.48u l=2u ng=1 as=3.223p ad=3.223p ps=19.64u pd=19.64u
XMB2 VABN VABN stack_n VSS sg13_lv_nmos w=1.48u l=1u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
XMB3 stack_n stack_n VSS VSS sg13_lv_nmos w=6u l=0.18u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* switch gate divider, 0.45 VDD through about 3.2 MOhm
* rhigh keeps it to 0.4 uA; its temperature coefficient cancels in the ratio
XRS1 VDD VSW VSS rhigh w=0.5u l=600u
XRS2 VSW VSS VSS rhigh w=0.5u l=490u

.ends bauxite_bias
