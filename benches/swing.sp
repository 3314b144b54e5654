BAUXITE-SPAN output swing of the follower near both rails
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
xdut vdd 0 inp out out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
save v(out) v(inp)
let limit = 0.005
setplot const
let swing_low_mv = -1
let swing_high_mv = -1
let out_at_zero_mv = -1
let out_at_vdd_mv = -1
let swing_points = 0

* bottom rail, input rising from 0 V
* The swing is the lowest output above which every point of the sweep tracks within 5 mV.
dc vin 0 0.15 0.001
let error = abs(v(out) - v(inp))
let output = v(out)
let count = length(error)
let first_good = count
let k = count - 1
while k >= 0
  if error[k] > limit
    break
  end
  let first_good = k
  let k = k - 1
end
if first_good < count
  let const.swing_low_mv = 1000*output[first_good]
else
  echo "Error: the follower error is over 5 mV at 150 mV above VSS"
end
let const.out_at_zero_mv = 1000*output[0]
destroy

* top rail, input rising to VDD
let sweep_start = supply - 0.15
dc vin $&sweep_start $&supply 0.001
let error = abs(v(out) - v(inp))
let output = v(out)
let count = length(error)
let last_good = -1
let k = 0
while k < count
  if error[k] > limit
    break
  end
  let last_good = k
  let k = k + 1
end
if last_good >= 0
  let const.swing_high_mv = 1000*(const.supply - output[last_good])
else
  echo "Error: the follower error is over 5 mV at 150 mV below VDD"
end
let const.out_at_vdd_mv = 1000*output[count - 1]
let const.swing_points = count
destroy

setplot const
let out_below_vdd_mv = 1000*supply - out_at_vdd_mv
echo "swing_points = $&swing_points"
echo "out_at_zero_mv = $&out_at_zero_mv"
echo "out_at_vdd_mv = $&out_at_vdd_mv"
echo "out_below_vdd_mv = $&out_below_vdd_mv"
if swing_low_mv >= 0
  echo "swing_low_mv = $&swing_low_mv"
end
if swing_high_mv >= 0
  echo "swing_high_mv = $&swing_high_mv"
end
.endc
.end
