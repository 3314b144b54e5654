* BAUXITE-SPAN top level
.include bauxite_mode.spice
.include bauxite_bias.spice
.include bauxite_input.spice
.include bauxite_summing.spice
.include bauxite_output.spice
.include bauxite_miller.spice

.subckt bauxite_span VDD VSS INP INN OUT IREF TAIL_FAST COMP_FAST SWAP

xmode VDD VSS TAIL_FAST COMP_FAST tail_slow comp_slow SWAP ph0 ph0b ph1 ph1b bauxite_mode
xbias VDD VSS IREF TAIL_FAST tail_slow vtail vsw vbn vcp vcn vabp vabn bauxite_bias
xinput VDD VSS INP INN vtail vsw ndp ndm pdp pdm ph0 ph0b ph1 ph1b bauxite_input
xsumming VDD VSS ndp ndm pdp pdm vbn vcp vcn vabp vabn gp gn casp casn ph0 ph0b ph1 ph1b bauxite_summing
xoutput VDD VSS gp gn vabp vabn OUT TAIL_FAST tail_slow bauxite_output
xmiller VDD VSS OUT casp casn COMP_FAST comp_slow bauxite_miller

.ends bauxite_span
