BAUXITE-SPAN chopped mode: the follower through swaps at three input levels
.include ../analog/bauxite_span.spice

.param fast=0
.param tight=0
.csparam tight = {tight}

* READY comes (count + 1) clocks of 20 ns after SWAP moves; the count is the sequencer's
* SWAP_SETTLE_COUNT, which tests/test_swap_count.py holds equal to this one.
.param swap_count = 125
.csparam ready_delay = {(swap_count + 1)*20n}

* supplies and reference
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u

* mode pins
vmode mode 0 {fast*vdd}
rtail mode tail_fast 1k
rcomp mode comp_fast 1k

* phase pin: up and back down at each input level, 4 us to each phase, 1 ns edges as the
* sequencer's flop drives them
vswap phase 0 pwl(
+ 0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0
+ 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0
+ 22u 0 22.001u {vdd} 26u {vdd} 26.001u 0)
rswap phase swap 10

* input: 0.1 V, VDD/2 and VDD - 0.1 V through the sensed node's 1 kOhm
vin source 0 pwl(0 0.1 10u 0.1 10.1u {vdd/2} 20u {vdd/2} 20.1u {vdd - 0.1})
rin source inp 1k
xdut vdd 0 inp out out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
* The deck's tolerances are ten times tighter than the configuration's; the confirming run of the
* settling record takes them and the time step ten times tighter again.
if tight = 1
  option reltol=1e-6 abstol=1e-13 vntol=1e-9
  tran 0.1n 30u 0 2n
else
  option reltol=1e-5 abstol=1e-12 vntol=1e-8
  tran 1n 30u 0 20n
end

* each swap: its edge, the end of its hold, and the hold before it
let edges = vector(6)
let edges[0] = 2u
let edges[1] = 6u
let edges[2] = 12u
let edges[3] = 16u
let edges[4] = 22u
let edges[5] = 26u
let ends = vector(6)
let ends[0] = 6u
let ends[1] = 10u
let ends[2] = 16u
let ends[3] = 20u
let ends[4] = 26u
let ends[5] = 30u

let settle_worst = 0
let error_worst = 0
let out_kick_worst = 0
let inp_kick_worst = 0
let step_worst = 0
let k = 0
while k < 6
  let edge = edges[k]
  let finish = ends[k] - 1n
  let before = edge - 1n
  let ready = edge + ready_delay
  meas tran out_old find v(out) at=$&before
  meas tran out_new find v(out) at=$&finish
  meas tran inp_old find v(inp) at=$&before
  meas tran inp_new find v(inp) at=$&finish

  * settling into 0.05 mV of the value at the end of the hold, from the edge
  * (a swap whose step stays inside the band reads zero)
  let miss = abs(v(out) - out_new)
  let late = (time - edge)*(miss gt 50u)*(time ge edge)*(time le finish)
  let settle = vecmax(late)

  * error from READY on
  meas tran error_high max v(out) from=$&ready to=$&finish
  meas tran error_low min v(out) from=$&ready to=$&finish
  let error = max(error_high - out_new, out_new - error_low)

  * kicks: OUT outside the span of its two settled values, INP away from its own
  meas tran out_top max v(out) from=$&edge to=$&finish
  meas tran out_bottom min v(out) from=$&edge to=$&finish
  meas tran inp_top max v(inp) from=$&edge to=$&finish
  meas tran inp_bottom min v(inp) from=$&edge to=$&finish
  let out_kick = max(0, max(out_top - max(out_old, out_new), min(out_old, out_new) - out_bottom))
  let inp_kick = max(inp_top - inp_new, inp_new - inp_bottom)
  let step = abs(out_new - out_old)

  let swap_number = k + 1
  let settle_ns = 1e9*settle
  let error_mv = 1000*error
  let out_kick_mv = 1000*out_kick
  let inp_kick_mv = 1000*inp_kick
  let step_mv = 1000*step
  echo "swap_step_mv_$&swap_number = $&step_mv"
  echo "swap_settle_ns_$&swap_number = $&settle_ns"
  echo "swap_error_mv_$&swap_number = $&error_mv"
  echo "out_kick_mv_$&swap_number = $&out_kick_mv"
  echo "inp_kick_mv_$&swap_number = $&inp_kick_mv"
  let settle_worst = max(settle_worst, settle_ns)
  let error_worst = max(error_worst, error_mv)
  let out_kick_worst = max(out_kick_worst, out_kick_mv)
  let inp_kick_worst = max(inp_kick_worst, inp_kick_mv)
  let step_worst = max(step_worst, step_mv)
  let k = k + 1
end

echo "swap_step_mv = $&step_worst"
echo "swap_settle_ns = $&settle_worst"
echo "swap_error_mv = $&error_worst"
echo "out_kick_mv = $&out_kick_worst"
echo "inp_kick_mv = $&inp_kick_worst"
.endc
.end
