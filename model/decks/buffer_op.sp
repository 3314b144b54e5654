* whole buffer as a follower: node voltages for the block fixtures, at mid-supply and over the input range
vin source 0 {vdd/2}
rin source inp 1k
rfeedback out inn 1k
xdut vdd 0 inp inn out iref tail_fast comp_fast swap bauxite_span
cload out mid 10p
rload out mid 100k

.control
op
let out_v = v(out)
let casp_v = v(xdut.casp)
let casn_v = v(xdut.casn)
let ndp_v = v(xdut.ndp)
let ndm_v = v(xdut.ndm)
let pdp_v = v(xdut.pdp)
let pdm_v = v(xdut.pdm)
let gp_v = v(xdut.gp)
let gn_v = v(xdut.gn)
let idd_a = -i(vdd)
echo "out_v = $&out_v"
echo "casp_v = $&casp_v"
echo "casn_v = $&casn_v"
echo "ndp_v = $&ndp_v"
echo "ndm_v = $&ndm_v"
echo "pdp_v = $&pdp_v"
echo "pdm_v = $&pdm_v"
echo "gp_v = $&gp_v"
echo "gn_v = $&gn_v"
echo "idd_a = $&idd_a"

* fold nodes over the input range, for the input fixture's drain holders
set wr_singlescale
set wr_vecnames
dc vin 0 $&supply 0.025
let ndp = v(xdut.ndp)
let ndm = v(xdut.ndm)
let pdp = v(xdut.pdp)
let pdm = v(xdut.pdm)
wrdata buffer_nodes.txt ndp ndm pdp pdm
.endc
