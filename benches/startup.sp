BAUXITE-SPAN power-up of the follower
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0
.param level=0.15

* supplies, reference and load return, ramped together in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vref_supply ref_supply 0 pwl(0 0 10u {vdd})
iref ref_supply iref 1u

* mode pins follow the supply
vmode mode 0 pwl(0 0 10u {fast*vdd})
rtail mode tail_fast 1k
rcomp mode comp_fast 1k

* phase pin
vswap phase 0 pwl(0 0 10u {swap*vdd})
rswap phase swap 1k

* input follows the supply, away from the load's mid-supply rest point
vin source 0 pwl(0 0 10u {level*vdd})
rin source inp 1k
xdut vdd 0 inp out out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
set worst = 0
foreach level 0.15 0.85
  set side = low
  if $level > 0.5
    set side = high
  end
  alterparam level = $level
  reset
  save v(vdd) v(out) v(inp)

  * The window must run past 50 us after the 90% point, so an output that never
  * settles reads over the limit rather than within it.
  tran 10n 60u 0 50n
  meas tran supply_high max v(vdd)
  let supply_90 = 0.9*supply_high
  meas tran ramp_90 when v(vdd)=$&supply_90 rise=1
  let miss = abs(v(out) - v(inp))
  meas tran miss_end find miss at=60u
  let miss_end_mv = 1000*miss_end
  * This line does not open with "Error", because signoff voids such a run and the
  * figure that fails the row would be lost.
  if miss_end > 5m
    echo "Never settled: output still $&miss_end_mv mV from its input at 60 us, input at $level VDD"
  end

  * last sample outside 5 mV after the ramp
  * A crossing measure found nothing when that sample was the one at 90% itself,
  * so the settling time is read from the sample times, plus the largest time step (50 ns)
  * to err on the long side.
  let outside = time*(miss gt 5m)*(time ge ramp_90)
  let last_outside = vecmax(outside)
  let settle = 0
  if last_outside > 0
    let settle = 1e6*(last_outside - ramp_90 + 50n)
  end
  echo "miss_end_mv_$side = $&miss_end_mv"
  echo "settle_us_$side = $&settle"
  let worst_settle = max($worst, settle)
  set worst = $&worst_settle
end
echo "settle_us = $worst"
.endc
.end
