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
XMQ4 VCP VCP cascode_p VDD sg13_lv_pmos w=7.86u l=1u ng=1 as=2.672p ad=2.672p ps=16.4u pd=16.4u
XMQ5 cascode_p segment_p VDD VDD sg13_lv_pmos w=3.2u l=1.2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMQ6 segment_p TAIL_FAST VCP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ7 segment_p TAIL_SLOW VCP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ8 segment_p TAIL_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bottom cascode gate, self-cascode fed from a VBP copy
* the same scheme for the fold sinks' V_DS, about 0.14 V, which leaves the pMOS pair
* its drain voltage at VCM = 0
XMN1 VCN VBP VDD VDD sg13_lv_pmos w=18.96u l=2u ng=2 as=6.446p ad=3.602p ps=39.28u pd=19.72u
XMN2 VCN VCN cascode_n VSS sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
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
* XRS1 (600 um) and XRS2 (490 um) are drawn as 60 and 49 interleaved 10 um segments, listed
* here one by one because every segment adds its own contact resistance (1% of the total).
* Equal segments keep the ratio at exactly 49/109.
XRS1_1 VDD divider_top_1 VSS rhigh w=0.5u l=10u
XRS1_2 divider_top_1 divider_top_2 VSS rhigh w=0.5u l=10u
XRS1_3 divider_top_2 divider_top_3 VSS rhigh w=0.5u l=10u
XRS1_4 divider_top_3 divider_top_4 VSS rhigh w=0.5u l=10u
XRS1_5 divider_top_4 divider_top_5 VSS rhigh w=0.5u l=10u
XRS1_6 divider_top_5 divider_top_6 VSS rhigh w=0.5u l=10u
XRS1_7 divider_top_6 divider_top_7 VSS rhigh w=0.5u l=10u
XRS1_8 divider_top_7 divider_top_8 VSS rhigh w=0.5u l=10u
XRS1_9 divider_top_8 divider_top_9 VSS rhigh w=0.5u l=10u
XRS1_10 divider_top_9 divider_top_10 VSS rhigh w=0.5u l=10u
XRS1_11 divider_top_10 divider_top_11 VSS rhigh w=0.5u l=10u
XRS1_12 divider_top_11 divider_top_12 VSS rhigh w=0.5u l=10u
XRS1_13 divider_top_12 divider_top_13 VSS rhigh w=0.5u l=10u
XRS1_14 divider_top_13 divider_top_14 VSS rhigh w=0.5u l=10u
XRS1_15 divider_top_14 divider_top_15 VSS rhigh w=0.5u l=10u
XRS1_16 divider_top_15 divider_top_16 VSS rhigh w=0.5u l=10u
XRS1_17 divider_top_16 divider_top_17 VSS rhigh w=0.5u l=10u
XRS1_18 divider_top_17 divider_top_18 VSS rhigh w=0.5u l=10u
XRS1_19 divider_top_18 divider_top_19 VSS rhigh w=0.5u l=10u
XRS1_20 divider_top_19 divider_top_20 VSS rhigh w=0.5u l=10u
XRS1_21 divider_top_20 divider_top_21 VSS rhigh w=0.5u l=10u
XRS1_22 divider_top_21 divider_top_22 VSS rhigh w=0.5u l=10u
XRS1_23 divider_top_22 divider_top_23 VSS rhigh w=0.5u l=10u
XRS1_24 divider_top_23 divider_top_24 VSS rhigh w=0.5u l=10u
XRS1_25 divider_top_24 divider_top_25 VSS rhigh w=0.5u l=10u
XRS1_26 divider_top_25 divider_top_26 VSS rhigh w=0.5u l=10u
XRS1_27 divider_top_26 divider_top_27 VSS rhigh w=0.5u l=10u
XRS1_28 divider_top_27 divider_top_28 VSS rhigh w=0.5u l=10u
XRS1_29 divider_top_28 divider_top_29 VSS rhigh w=0.5u l=10u
XRS1_30 divider_top_29 divider_top_30 VSS rhigh w=0.5u l=10u
XRS1_31 divider_top_30 divider_top_31 VSS rhigh w=0.5u l=10u
XRS1_32 divider_top_31 divider_top_32 VSS rhigh w=0.5u l=10u
XRS1_33 divider_top_32 divider_top_33 VSS rhigh w=0.5u l=10u
XRS1_34 divider_top_33 divider_top_34 VSS rhigh w=0.5u l=10u
XRS1_35 divider_top_34 divider_top_35 VSS rhigh w=0.5u l=10u
XRS1_36 divider_top_35 divider_top_36 VSS rhigh w=0.5u l=10u
XRS1_37 divider_top_36 divider_top_37 VSS rhigh w=0.5u l=10u
XRS1_38 divider_top_37 divider_top_38 VSS rhigh w=0.5u l=10u
XRS1_39 divider_top_38 divider_top_39 VSS rhigh w=0.5u l=10u
XRS1_40 divider_top_39 divider_top_40 VSS rhigh w=0.5u l=10u
XRS1_41 divider_top_40 divider_top_41 VSS rhigh w=0.5u l=10u
XRS1_42 divider_top_41 divider_top_42 VSS rhigh w=0.5u l=10u
XRS1_43 divider_top_42 divider_top_43 VSS rhigh w=0.5u l=10u
XRS1_44 divider_top_43 divider_top_44 VSS rhigh w=0.5u l=10u
XRS1_45 divider_top_44 divider_top_45 VSS rhigh w=0.5u l=10u
XRS1_46 divider_top_45 divider_top_46 VSS rhigh w=0.5u l=10u
XRS1_47 divider_top_46 divider_top_47 VSS rhigh w=0.5u l=10u
XRS1_48 divider_top_47 divider_top_48 VSS rhigh w=0.5u l=10u
XRS1_49 divider_top_48 divider_top_49 VSS rhigh w=0.5u l=10u
XRS1_50 divider_top_49 divider_top_50 VSS rhigh w=0.5u l=10u
XRS1_51 divider_top_50 divider_top_51 VSS rhigh w=0.5u l=10u
XRS1_52 divider_top_51 divider_top_52 VSS rhigh w=0.5u l=10u
XRS1_53 divider_top_52 divider_top_53 VSS rhigh w=0.5u l=10u
XRS1_54 divider_top_53 divider_top_54 VSS rhigh w=0.5u l=10u
XRS1_55 divider_top_54 divider_top_55 VSS rhigh w=0.5u l=10u
XRS1_56 divider_top_55 divider_top_56 VSS rhigh w=0.5u l=10u
XRS1_57 divider_top_56 divider_top_57 VSS rhigh w=0.5u l=10u
XRS1_58 divider_top_57 divider_top_58 VSS rhigh w=0.5u l=10u
XRS1_59 divider_top_58 divider_top_59 VSS rhigh w=0.5u l=10u
XRS1_60 divider_top_59 VSW VSS rhigh w=0.5u l=10u
XRS2_1 VSW divider_bottom_1 VSS rhigh w=0.5u l=10u
XRS2_2 divider_bottom_1 divider_bottom_2 VSS rhigh w=0.5u l=10u
XRS2_3 divider_bottom_2 divider_bottom_3 VSS rhigh w=0.5u l=10u
XRS2_4 divider_bottom_3 divider_bottom_4 VSS rhigh w=0.5u l=10u
XRS2_5 divider_bottom_4 divider_bottom_5 VSS rhigh w=0.5u l=10u
XRS2_6 divider_bottom_5 divider_bottom_6 VSS rhigh w=0.5u l=10u
XRS2_7 divider_bottom_6 divider_bottom_7 VSS rhigh w=0.5u l=10u
XRS2_8 divider_bottom_7 divider_bottom_8 VSS rhigh w=0.5u l=10u
XRS2_9 divider_bottom_8 divider_bottom_9 VSS rhigh w=0.5u l=10u
XRS2_10 divider_bottom_9 divider_bottom_10 VSS rhigh w=0.5u l=10u
XRS2_11 divider_bottom_10 divider_bottom_11 VSS rhigh w=0.5u l=10u
XRS2_12 divider_bottom_11 divider_bottom_12 VSS rhigh w=0.5u l=10u
XRS2_13 divider_bottom_12 divider_bottom_13 VSS rhigh w=0.5u l=10u
XRS2_14 divider_bottom_13 divider_bottom_14 VSS rhigh w=0.5u l=10u
XRS2_15 divider_bottom_14 divider_bottom_15 VSS rhigh w=0.5u l=10u
XRS2_16 divider_bottom_15 divider_bottom_16 VSS rhigh w=0.5u l=10u
XRS2_17 divider_bottom_16 divider_bottom_17 VSS rhigh w=0.5u l=10u
XRS2_18 divider_bottom_17 divider_bottom_18 VSS rhigh w=0.5u l=10u
XRS2_19 divider_bottom_18 divider_bottom_19 VSS rhigh w=0.5u l=10u
XRS2_20 divider_bottom_19 divider_bottom_20 VSS rhigh w=0.5u l=10u
XRS2_21 divider_bottom_20 divider_bottom_21 VSS rhigh w=0.5u l=10u
XRS2_22 divider_bottom_21 divider_bottom_22 VSS rhigh w=0.5u l=10u
XRS2_23 divider_bottom_22 divider_bottom_23 VSS rhigh w=0.5u l=10u
XRS2_24 divider_bottom_23 divider_bottom_24 VSS rhigh w=0.5u l=10u
XRS2_25 divider_bottom_24 divider_bottom_25 VSS rhigh w=0.5u l=10u
XRS2_26 divider_bottom_25 divider_bottom_26 VSS rhigh w=0.5u l=10u
XRS2_27 divider_bottom_26 divider_bottom_27 VSS rhigh w=0.5u l=10u
XRS2_28 divider_bottom_27 divider_bottom_28 VSS rhigh w=0.5u l=10u
XRS2_29 divider_bottom_28 divider_bottom_29 VSS rhigh w=0.5u l=10u
XRS2_30 divider_bottom_29 divider_bottom_30 VSS rhigh w=0.5u l=10u
XRS2_31 divider_bottom_30 divider_bottom_31 VSS rhigh w=0.5u l=10u
XRS2_32 divider_bottom_31 divider_bottom_32 VSS rhigh w=0.5u l=10u
XRS2_33 divider_bottom_32 divider_bottom_33 VSS rhigh w=0.5u l=10u
XRS2_34 divider_bottom_33 divider_bottom_34 VSS rhigh w=0.5u l=10u
XRS2_35 divider_bottom_34 divider_bottom_35 VSS rhigh w=0.5u l=10u
XRS2_36 divider_bottom_35 divider_bottom_36 VSS rhigh w=0.5u l=10u
XRS2_37 divider_bottom_36 divider_bottom_37 VSS rhigh w=0.5u l=10u
XRS2_38 divider_bottom_37 divider_bottom_38 VSS rhigh w=0.5u l=10u
XRS2_39 divider_bottom_38 divider_bottom_39 VSS rhigh w=0.5u l=10u
XRS2_40 divider_bottom_39 divider_bottom_40 VSS rhigh w=0.5u l=10u
XRS2_41 divider_bottom_40 divider_bottom_41 VSS rhigh w=0.5u l=10u
XRS2_42 divider_bottom_41 divider_bottom_42 VSS rhigh w=0.5u l=10u
XRS2_43 divider_bottom_42 divider_bottom_43 VSS rhigh w=0.5u l=10u
XRS2_44 divider_bottom_43 divider_bottom_44 VSS rhigh w=0.5u l=10u
XRS2_45 divider_bottom_44 divider_bottom_45 VSS rhigh w=0.5u l=10u
XRS2_46 divider_bottom_45 divider_bottom_46 VSS rhigh w=0.5u l=10u
XRS2_47 divider_bottom_46 divider_bottom_47 VSS rhigh w=0.5u l=10u
XRS2_48 divider_bottom_47 divider_bottom_48 VSS rhigh w=0.5u l=10u
XRS2_49 divider_bottom_48 VSS VSS rhigh w=0.5u l=10u

.ends bauxite_bias
