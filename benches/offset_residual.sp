BAUXITE-SPAN chopped-mode offset: the follower swept in both phases and their mean
.include ../analog/bauxite_span.spice

.param fast=0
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

* phase pin, set by the sweeps below
vswap phase 0 0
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

* phase 0, then phase 1: the plots dc1 and dc2 over the same input points
alter vswap dc = 0
dc vin 0.1 $&sweep_top 0.005
let vos = v(out) - v(inp)
meas dc vos_middle find vos when v(inp)=$&middle
alter vswap dc = $&supply
dc vin 0.1 $&sweep_top 0.005
let vos = v(out) - v(inp)
meas dc vos_middle find vos when v(inp)=$&middle

* mean of the two phases, point by point over the sweep
let residual = (dc1.vos + dc2.vos)/2
let vos_mid_0_mv = 1000*dc1.vos_middle
let vos_mid_1_mv = 1000*dc2.vos_middle
let residual_mv = (vos_mid_0_mv + vos_mid_1_mv)/2
let residual_abs_mv = abs(residual_mv)
let residual_shift_mv = 1000*(vecmax(residual) - vecmin(residual))
let phase_step_mv = vos_mid_1_mv - vos_mid_0_mv
let points_0 = length(dc1.vos)
let points_1 = length(dc2.vos)
echo "residual_points_0 = $&points_0"
echo "residual_points_1 = $&points_1"
echo "vos_mid_0_mv = $&vos_mid_0_mv"
echo "vos_mid_1_mv = $&vos_mid_1_mv"
echo "phase_step_mv = $&phase_step_mv"
echo "residual_mv = $&residual_mv"
echo "residual_abs_mv = $&residual_abs_mv"
echo "residual_shift_mv = $&residual_shift_mv"
.endc
.end
