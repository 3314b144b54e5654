BAUXITE-SPAN follower offset over the input common mode, in both phases of the chopped mode
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0
.csparam supply = {vdd}
.csparam swap = {swap}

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
let middle = supply/2

* first in the phase of the run ({swap}, 0 unless a row sets it), the plot dc1
dc vin 0.1 $&sweep_top 0.005
let vos = v(out) - v(inp)

* offset at mid-supply, interpolated in the sweep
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

* then in the other phase, the plot dc2, over the same input points
let other = supply*(1 - swap)
alter vswap dc = $&other
dc vin 0.1 $&sweep_top 0.005
let vos = v(out) - v(inp)
meas dc vos_middle find vos when v(inp)=$&middle

* mean of the two phases (the residual that the converter's average leaves), point by point
let residual = (dc1.vos + dc2.vos)/2
let first_mv = 1000*dc1.vos_middle
let second_mv = 1000*dc2.vos_middle
let vos_mid_0_mv = (1 - swap)*first_mv + swap*second_mv
let vos_mid_1_mv = swap*first_mv + (1 - swap)*second_mv
let residual_mv = (first_mv + second_mv)/2
let residual_abs_mv = abs(residual_mv)
let residual_shift_mv = 1000*(vecmax(residual) - vecmin(residual))
let phase_step_mv = vos_mid_1_mv - vos_mid_0_mv
let other_points = length(dc2.vos)
echo "residual_points = $&other_points"
echo "vos_mid_0_mv = $&vos_mid_0_mv"
echo "vos_mid_1_mv = $&vos_mid_1_mv"
echo "phase_step_mv = $&phase_step_mv"
echo "residual_mv = $&residual_mv"
echo "residual_abs_mv = $&residual_abs_mv"
echo "residual_shift_mv = $&residual_shift_mv"
.endc
.end
