BAUXITE-SPAN full-scale step of the follower
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0
.param low_level = 0.1
.param high_level = {vdd - 0.1}
.param edge = 5n
.param start = 1u
* each edge gets about three times the slowest settling seen over the corners
.param window = {fast ? 1.5u : 8u}
.param stop_time = {start + 2*window}
.csparam start = {start}
.csparam window = {window}
.csparam stop_time = {stop_time}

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

* input: 0.1 V to VDD - 0.1 V and back, 5 ns edges
vin source 0 pwl(
+ 0 {low_level}
+ {start} {low_level} {start + edge} {high_level}
+ {start + window} {high_level} {start + window + edge} {low_level})
rin source inp 1k
xdut vdd 0 inp out out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
save v(out) v(inp)
let step_max = window/2000
tran $&step_max $&stop_time 0 $&step_max
let rise_at = start
let fall_at = start + window
let rise_end = fall_at
let fall_end = stop_time

* levels before each edge and at the end of its window
meas tran level_low find v(out) at=$&rise_at
meas tran level_high find v(out) at=$&rise_end
meas tran level_final find v(out) at=$&fall_end

* slew, 10 % to 90 % of each output transition
let swing = level_high - level_low
let rise_10 = level_low + 0.1*swing
let rise_90 = level_low + 0.9*swing
let fall_90 = level_final + 0.9*(level_high - level_final)
let fall_10 = level_final + 0.1*(level_high - level_final)
meas tran rise_t10 when v(out)=$&rise_10 rise=1 from=$&rise_at to=$&rise_end
meas tran rise_t90 when v(out)=$&rise_90 rise=1 from=$&rise_at to=$&rise_end
meas tran fall_t90 when v(out)=$&fall_90 fall=1 from=$&fall_at to=$&fall_end
meas tran fall_t10 when v(out)=$&fall_10 fall=1 from=$&fall_at to=$&fall_end
let slew_rise_v_us = 0.8*swing/(1e6*(rise_t90 - rise_t10))
let slew_fall_v_us = 0.8*(level_high - level_final)/(1e6*(fall_t10 - fall_t90))

* settling into 1 mV of the level at the end of the window, from the start of the input edge
let miss_rise = abs(v(out) - level_high)
let miss_fall = abs(v(out) - level_final)
meas tran rise_leave when miss_rise=1m cross=last from=$&rise_at to=$&rise_end
meas tran fall_leave when miss_fall=1m cross=last from=$&fall_at to=$&fall_end
let settle_rise_us = 1e6*(rise_leave - rise_at)
let settle_fall_us = 1e6*(fall_leave - fall_at)

* drift over the last quarter of each window, which must stay well inside 1 mV
let quarter = window/4
let rise_tail = rise_end - quarter
let fall_tail = fall_end - quarter
meas tran rise_drift_v pp v(out) from=$&rise_tail to=$&rise_end
meas tran fall_drift_v pp v(out) from=$&fall_tail to=$&fall_end
let drift_mv = 1000*max(rise_drift_v, fall_drift_v)
if drift_mv > 0.25
  echo "Error: the output still moves $&drift_mv mV in the last quarter of a window, so it has not settled"
end

echo "step_swing_v = $&swing"
echo "tail_drift_mv = $&drift_mv"
echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
.endc
.end
