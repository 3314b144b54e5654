BAUXITE-SPAN diode-side and output-side node voltages of the summing stage at mid-supply
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0

* supplies and reference
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u

* mode pins
vmode mode 0 {fast*vdd}
rtail mode tail_fast 1k
rcomp mode comp_fast 1k

* phase pin
vswap phase 0 {swap*vdd}
rswap phase swap 1k

* follower at mid-supply
vin source 0 {vdd/2}
rin source inp 1k
rfeedback out inn 1k
xdut vdd 0 inp inn out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
op

* offset, and each diode-side node against its output-side twin
let offset_uv = 1e6*(v(out) - v(inp))
let left_p_gp_mv = 1000*(v(xdut.xsumming.left_p) - v(xdut.gp))
let left_n_gn_mv = 1000*(v(xdut.xsumming.left_n) - v(xdut.gn))
let pdm_pdp_mv = 1000*(v(xdut.pdm) - v(xdut.pdp))
let ndm_ndp_mv = 1000*(v(xdut.ndm) - v(xdut.ndp))
echo "offset_uv = $&offset_uv"
echo "left_p_gp_mv = $&left_p_gp_mv"
echo "left_n_gn_mv = $&left_n_gn_mv"
echo "pdm_pdp_mv = $&pdm_pdp_mv"
echo "ndm_ndp_mv = $&ndm_ndp_mv"
.endc
.end
