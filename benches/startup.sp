BAUXITE-SPAN power-up of the follower
.include ../analog/bauxite_span.spice

.param fast=0

* supplies and reference, ramped together in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 {vdd/2}
vref_supply ref_supply 0 pwl(0 0 10u {vdd})
iref ref_supply iref 1u

* mode pins follow the supply
vmode mode 0 pwl(0 0 10u {fast*vdd})
rtail mode tail_fast 1k
rcomp mode comp_fast 1k

* input at mid-supply from the start
vin source 0 {vdd/2}
rin source inp 1k
xdut vdd 0 inp out out iref tail_fast comp_fast bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
save v(vdd) v(out) v(inp)
tran 10n 80u 0 50n
meas tran supply_high max v(vdd)
let supply_90 = 0.9*supply_high
meas tran ramp_90 when v(vdd)=$&supply_90 rise=1
let miss = abs(v(out) - v(inp))
meas tran miss_end find miss at=80u
let miss_end_mv = 1000*miss_end
if miss_end > 5m
  echo "Error: output still $&miss_end_mv mV from its input at 80 us"
end

* last sample outside 5 mV after the ramp
* A crossing measure found nothing when that sample was the one at 90% itself,
* so the settling time is read from the sample times, plus the largest time step (50 ns)
* to err on the long side.
let outside = time*(miss gt 5m)*(time ge ramp_90)
let last_outside = vecmax(outside)
let settle_us = 0
if last_outside > 0
  let settle_us = 1e6*(last_outside - ramp_90 + 50n)
end
echo "miss_end_mv = $&miss_end_mv"
echo "settle_us = $&settle_us"
.endc
.end
