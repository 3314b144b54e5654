BAUXITE-SPAN follower offset over the input common mode
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0
.csparam supply = {vdd}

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

* input and follower
vin source 0 {vdd/2}
rin source inp 1k
rfeedback out inn 1k
xdut vdd 0 inp inn out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
save v(out) v(inp)
let sweep_top = supply - 0.1
dc vin 0.1 $&sweep_top 0.005
let vos = v(out) - v(inp)

* offset at mid-supply, interpolated in the sweep
let middle = supply/2
meas dc vos_middle find vos when v(inp)=$&middle
let vos_mid_mv = 1000*vos_middle

* shift over the whole sweep
let vos_shift_mv = 1000*(vecmax(vos) - vecmin(vos))
let points = length(vos)
echo "offset_points = $&points"
echo "vos_mid_mv = $&vos_mid_mv"
echo "vos_shift_mv = $&vos_shift_mv"

* sweep for the measurement code
let vin = v(inp)
setscale vin
set wr_singlescale
set wr_vecnames
wrdata offset_sweep.txt vos
.endc
.end
