BAUXITE-SPAN input stage headroom at mid-supply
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
xdut vdd 0 inp out out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

* thermal voltage at the run temperature
bthermal thermal 0 v = 8.617e-5*(temper + 273.15)

.control
save v(vdd) v(thermal) v(xdut.xinput.csp) v(xdut.xinput.csn) v(xdut.xinput.csn_d)
tran 10n 10u
meas tran supply find v(vdd) at=10u
meas tran tail_drain find v(xdut.xinput.csp) at=10u
meas tran mirror_drain find v(xdut.xinput.csn) at=10u
meas tran mirror_middle find v(xdut.xinput.csn_d) at=10u
meas tran thermal_voltage find v(thermal) at=10u

* drain voltage left above 4 UT on each side
* The mirror's bottom device runs at the diode side's V_DS by design, so the nMOS side
* is judged on the top device of the self-cascode.
let headroom_p_mv = 1000*(supply - tail_drain - 4*thermal_voltage)
let headroom_n_mv = 1000*(mirror_drain - mirror_middle - 4*thermal_voltage)
echo "headroom_p_mv = $&headroom_p_mv"
echo "headroom_n_mv = $&headroom_n_mv"
.endc
.end
