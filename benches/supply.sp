BAUXITE-SPAN quiescent supply current of the follower at mid-supply
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0

* supplies and reference
* The reference has its own supply, so the VDD source carries the buffer current alone.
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

.control
save v(out) v(inp) i(vdd)
tran 10n 30u

* average over the last 10 us
meas tran supply_current avg i(vdd) from=20u to=30u
meas tran early_current avg i(vdd) from=10u to=20u
let error = v(out) - v(inp)
meas tran follower_error find error at=30u
let idd_ua = -1e6*supply_current
let idd_early_ua = -1e6*early_current
let follower_error_mv = 1000*follower_error
echo "idd_early_ua = $&idd_early_ua"
echo "follower_error_mv = $&follower_error_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
