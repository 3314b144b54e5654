* BAUXITE-SPAN mode control complements
.subckt bauxite_mode VDD VSS TAIL_FAST COMP_FAST TAIL_SLOW COMP_SLOW SWAP PH0 PH0B PH1 PH1B

* TAIL_SLOW drives the segment gate switches in the bias
XMT1 TAIL_SLOW TAIL_FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT2 TAIL_SLOW TAIL_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMP_SLOW drives the Miller section switches
XMC1 COMP_SLOW COMP_FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC2 COMP_SLOW COMP_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* swap complement and delay line
* The first inverter is SWAP's complement. The long channels slow each stage to a few ns, so the
* complement three stages on arrives well after SWAP.
XMS1 swap_b SWAP VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2 swap_b SWAP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 delay_2 swap_b VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS4 delay_2 swap_b VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 delay_3 delay_2 VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS6 delay_3 delay_2 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 delay_4 delay_3 VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS8 delay_4 delay_3 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* non-overlap stage
* A phase starts only once SWAP and its delayed copy agree, so the leaving phase's gates are off
* 3.9 to 6.1 ns before the entering one's turn on (the block's bench, extracted, locked corners)
* and the input gates break before they make. The
* fold switches take the same lines the other way up (PH0 and PH0B turn on the phase-1 fold
* switches), so at the fold both phases conduct during a swap and no fold node is left open.
* The stage has no feedback, so its operating point is unique for the solver.
XNA1 phase_0 SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNA2 phase_0 delay_4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNA3 nor_0 SWAP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNA4 phase_0 delay_4 nor_0 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNB1 phase_1 swap_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNB2 phase_1 delay_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNB3 nor_1 swap_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNB4 phase_1 delay_3 nor_1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line drivers
* Each line carries about 0.3 pF of switch gates; 4/2 um edges are under a nanosecond.
XDA1 PH0B phase_0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDA2 PH0B phase_0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDA3 PH0 PH0B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDA4 PH0 PH0B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDB1 PH1B phase_1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDB2 PH1B phase_1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDB3 PH1 PH1B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDB4 PH1 PH1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends bauxite_mode
