* BAUXITE-SPAN mode control complements
.subckt bauxite_mode VDD VSS TAIL_FAST COMP_FAST TAIL_SLOW COMP_SLOW

* TAIL_SLOW drives the segment gate switches in the bias
XMT1 TAIL_SLOW TAIL_FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT2 TAIL_SLOW TAIL_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMP_SLOW drives the Miller section switches
XMC1 COMP_SLOW COMP_FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC2 COMP_SLOW COMP_FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bauxite_mode
