BAUXITE-SPAN supply current of each block, follower at mid-supply, for the table of supply-line drops
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0

* supplies and reference
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u

* mode pins
vmode mode 0 pwl(0 0 100n {fast*vdd})
rtail mode tail_fast 1k
rcomp mode comp_fast 1k

* phase pin
vswap phase 0 pwl(0 0 100n {swap*vdd})
rswap phase swap 1k

* input and follower
vin source 0 {vdd/2}
rin source inp 1k

* The top level's wiring, each block on supply nets of its own through zero-volt sources,
* so that each source reads the current of one block's supply line.
xmode vdd_mode vss_mode tail_fast comp_fast tail_slow comp_slow swap ph0 ph0b ph1 ph1b bauxite_mode
xbias vdd_bias vss_bias iref tail_fast tail_slow vtail vsw vbn vcp vcn vabp vabn bauxite_bias
xinput vdd_input vss_input inp out vtail vsw ndp ndm pdp pdm ph0 ph0b ph1 ph1b bauxite_input
xsumming vdd_summing vss_summing ndp ndm pdp pdm vbn vcp vcn vabp vabn gp gn casp casn ph0 ph0b ph1 ph1b bauxite_summing
xoutput vdd_output vss_output gp gn vabp vabn out tail_fast tail_slow bauxite_output
xmiller vdd_miller vss_miller out casp casn comp_fast comp_slow bauxite_miller
vdd_mode vdd vdd_mode 0
vss_mode vss_mode 0 0
vdd_bias vdd vdd_bias 0
vss_bias vss_bias 0 0
vdd_input vdd vdd_input 0
vss_input vss_input 0 0
vdd_summing vdd vdd_summing 0
vss_summing vss_summing 0 0
vdd_output vdd vdd_output 0
vss_output vss_output 0 0
vdd_miller vdd vdd_miller 0
vss_miller vss_miller 0 0

* load
cload out mid 10p
rload out mid 100k

.control
save v(out) v(inp) i(vdd_mode) i(vss_mode) i(vdd_bias) i(vss_bias) i(vdd_input) i(vss_input)
+ i(vdd_summing) i(vss_summing) i(vdd_output) i(vss_output) i(vdd_miller) i(vss_miller)
tran 10n 30u

* average over the last 10 us, in uA flowing from VDD into each block and from each block into VSS
meas tran vdd_mode avg i(vdd_mode) from=20u to=30u
meas tran vss_mode avg i(vss_mode) from=20u to=30u
meas tran vdd_bias avg i(vdd_bias) from=20u to=30u
meas tran vss_bias avg i(vss_bias) from=20u to=30u
meas tran vdd_input avg i(vdd_input) from=20u to=30u
meas tran vss_input avg i(vss_input) from=20u to=30u
meas tran vdd_summing avg i(vdd_summing) from=20u to=30u
meas tran vss_summing avg i(vss_summing) from=20u to=30u
meas tran vdd_output avg i(vdd_output) from=20u to=30u
meas tran vss_output avg i(vss_output) from=20u to=30u
meas tran vdd_miller avg i(vdd_miller) from=20u to=30u
meas tran vss_miller avg i(vss_miller) from=20u to=30u
let vdd_mode_ua = 1e6*vdd_mode
let vss_mode_ua = 1e6*vss_mode
let vdd_bias_ua = 1e6*vdd_bias
let vss_bias_ua = 1e6*vss_bias
let vdd_input_ua = 1e6*vdd_input
let vss_input_ua = 1e6*vss_input
let vdd_summing_ua = 1e6*vdd_summing
let vss_summing_ua = 1e6*vss_summing
let vdd_output_ua = 1e6*vdd_output
let vss_output_ua = 1e6*vss_output
let vdd_miller_ua = 1e6*vdd_miller
let vss_miller_ua = 1e6*vss_miller
let error = v(out) - v(inp)
meas tran follower_error find error at=30u
let follower_error_mv = 1000*follower_error
echo "vdd_mode_ua = $&vdd_mode_ua"
echo "vss_mode_ua = $&vss_mode_ua"
echo "vdd_bias_ua = $&vdd_bias_ua"
echo "vss_bias_ua = $&vss_bias_ua"
echo "vdd_input_ua = $&vdd_input_ua"
echo "vss_input_ua = $&vss_input_ua"
echo "vdd_summing_ua = $&vdd_summing_ua"
echo "vss_summing_ua = $&vss_summing_ua"
echo "vdd_output_ua = $&vdd_output_ua"
echo "vss_output_ua = $&vss_output_ua"
echo "vdd_miller_ua = $&vdd_miller_ua"
echo "vss_miller_ua = $&vss_miller_ua"
echo "follower_error_mv = $&follower_error_mv"
.endc
.end
