* BAUXITE-SPAN bias distribution
.subckt bauxite_bias VDD VSS IREF TAIL_FAST TAIL_SLOW VTAIL VSW VBN VCP VCN VABP VABN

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

* tail gate, 0.4 uA low and 4 uA fast
* XMT3 is 6% wider than a 9:1 copy of the 400 um tail, which sets the tail to 3.5 uA low and
* 33.7 uA fast at tt, so that the 40.9 uA fold sinks carry 1.21 times it in fast mode.
XMT1 VTAIL IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 VTAIL segment VSS VSS sg13_lv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
XMT3 VTAIL VTAIL VDD VDD sg13_lv_pmos w=47.08u l=1u ng=4 as=12.48p ad=8.945p ps=72.85u pd=48.68u

* pMOS master for the nMOS-side gates
XMP1 VBP IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 VBP segment VSS VSS sg13_lv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
XMP3 VBP VBP VDD VDD sg13_lv_pmos w=18.96u l=2u ng=2 as=6.446p ad=3.602p ps=39.28u pd=19.72u

* fold sink gate, at the fold sinks' density
XMK1 VBN VBP VDD VDD sg13_lv_pmos w=18.96u l=2u ng=2 as=6.446p ad=3.602p ps=39.28u pd=19.72u
XMK2 VBN VBN VSS VSS sg13_lv_nmos w=9u l=4.48u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* top cascode gate, self-cascode
* XMQ3 sits partly in triode under XMQ4 and sets the top mirror's V_SD, about 0.09 V
* in low mode. A fixed ratio gives 0.3 V at ten times the current, which leaves the top
* cascodes in triode, so fast mode adds XMQ5 beside XMQ3. The mirror runs just under
* saturation on purpose: every mV taken from it is drain voltage for the nMOS pair at
* VCM = VDD, where the hot fast corners leave that pair almost none.
XMQ1 VCP IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ2 VCP segment VSS VSS sg13_lv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
XMQ3 cascode_p VCP VDD VDD sg13_lv_pmos w=1.6u l=1.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMQ4 VCP VCP switch_p VDD sg13_lv_pmos w=7.86u l=1u ng=1 as=2.672p ad=2.672p ps=16.4u pd=16.4u
* copy of a conducting top fold-swap switch, so the switch's drop comes out of the cascodes'
* window and not out of the mirror's V_SD. It runs at twice the fold switches' density and puts
* back about 1 mV more than they drop, which the mirror's V_SD loses to the chain's own shift.
XMQ9 cascode_p VSS switch_p VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQ5 cascode_p segment_p VDD VDD sg13_lv_pmos w=3.2u l=1.2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMQ6 segment_p TAIL_FAST VCP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ7 segment_p TAIL_SLOW VCP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ8 segment_p TAIL_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bottom cascode gate, self-cascode fed from a VBP copy
* the same scheme for the fold sinks' V_DS, about 0.14 V, which leaves the pMOS pair
* its drain voltage at VCM = 0
XMN1 VCN VBP VDD VDD sg13_lv_pmos w=18.96u l=2u ng=2 as=6.446p ad=3.602p ps=39.28u pd=19.72u
XMN2 VCN VCN switch_n VSS sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* copy of a conducting bottom fold-swap switch, for the fold sinks' V_DS, likewise
XMN8 switch_n VDD cascode_n VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 cascode_n VCN VSS VSS sg13_lv_nmos w=0.9u l=1.9u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMN4 cascode_n segment_n VSS VSS sg13_lv_nmos w=0.9u l=0.95u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMN5 segment_n TAIL_FAST VCN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6 segment_n TAIL_SLOW VCN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7 segment_n TAIL_SLOW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* class-AB stack, pMOS side: copies of the output pMOS and of XMABP
* XMA3, XMA5, XMB3 and XMB4 were sized in simulation for the output current rather
* than by density. The output pair sees about twice their V_DS, and at these short
* channels that raises its current for the same V_GS.
XMA1 VABP IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2 VABP segment VSS VSS sg13_lv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
XMA3 stack_p stack_p VDD VDD sg13_lv_pmos w=0.7u l=0.26u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMA5 stack_p segment_a VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA4 VABP VABP stack_p stack_p sg13_lv_pmos w=4.4u l=1u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u

* class-AB stack, nMOS side: copies of the output nMOS and of XMABN
XMB1 VABN VBP VDD VDD sg13_lv_pmos w=18.96u l=2u ng=2 as=6.446p ad=3.602p ps=39.28u pd=19.72u
XMB2 VABN VABN stack_n VSS sg13_lv_nmos w=2.96u l=1u ng=1 as=1.006p ad=1.006p ps=6.6u pd=6.6u
XMB3 stack_n stack_n VSS VSS sg13_lv_nmos w=0.35u l=0.18u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMB4 stack_n segment_b VSS VSS sg13_lv_nmos w=4u l=0.18u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* stack segment switches
* The stacks copy the output pair's fast-mode segments, so each mode keeps its own
* quiescent current while the low-mode output runs at a higher density.
XMA6 segment_a TAIL_FAST stack_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA7 segment_a TAIL_SLOW stack_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA8 segment_a TAIL_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB5 segment_b TAIL_FAST stack_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB6 segment_b TAIL_SLOW stack_n VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB7 segment_b TAIL_SLOW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch gate divider, 0.45 VDD through about 3.2 MOhm
* rhigh keeps it to 0.4 uA; its temperature coefficient cancels in the ratio.
* Drawn as 22 and 18 interleaved segments of 27.25 um, which LVS merges in series, so the
* ratio is 9/20 and follows gradients across the divider.
XRS1 VDD VSW VSS rhigh w=0.5u l=599.5u
XRS2 VSW VSS VSS rhigh w=0.5u l=490.5u

.ends bauxite_bias
