BAUXITE-SPAN follower transient with the output-side cascode currents (schematic only)
.include ../analog/bauxite_span.spice

* The device probes need the schematic: signoff sim ... follower_currents --schematic

.param fast=0
.param swap=0
.param low_level = 0.05
.param high_level = {vdd - 0.05}
.param small_step = 0.02
.csparam small_step = {small_step}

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

* input: plateaus at 50 mV, VDD/2 and VDD - 50 mV, each followed by a 20 mV step
vin source 0 pwl(
+ 0 {low_level}
+ 20u {low_level} 20.01u {low_level + small_step}
+ 30u {low_level + small_step} 30.1u {vdd/2}
+ 50u {vdd/2} 50.01u {vdd/2 + small_step}
+ 60u {vdd/2 + small_step} 60.1u {high_level}
+ 80u {high_level} 80.01u {high_level - small_step})
rin source inp 1k
xdut vdd 0 inp out out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
save v(out) v(inp) @n.xdut.xsumming.xmc2.nsg13_lv_pmos[ids] @n.xdut.xsumming.xmd2.nsg13_lv_nmos[ids]
tran 5n 90u 0 20n
let error = v(out) - v(inp)

* waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata follower_wave.txt v(inp) v(out)

* tracking at the end of each plateau
meas tran error_low find error at=20u
meas tran error_middle find error at=50u
meas tran error_high find error at=80u
let track_low = 1000*abs(error_low)
let track_middle = 1000*abs(error_middle)
let track_high = 1000*abs(error_high)
let track_error_mv = max(track_low, max(track_middle, track_high))

* 20 mV steps: final value at the end of each window
meas tran final_low find v(out) at=30u
meas tran final_middle find v(out) at=60u
meas tran final_high find v(out) at=90u
meas tran peak_low max v(out) from=20u to=30u
meas tran peak_middle max v(out) from=50u to=60u
meas tran trough_high min v(out) from=80u to=90u
let overshoot_low = 100*(peak_low - final_low)/small_step
let overshoot_middle = 100*(peak_middle - final_middle)/small_step
let overshoot_high = 100*(final_high - trough_high)/small_step
let overshoot_pct = max(0, max(overshoot_low, max(overshoot_middle, overshoot_high)))

* settling into 1% of the step, from the start of the input edge
let band = 0.01*small_step
let miss_low = abs(v(out) - final_low)
let miss_middle = abs(v(out) - final_middle)
let miss_high = abs(v(out) - final_high)
meas tran leave_low when miss_low=$&band cross=last from=20u to=30u
meas tran leave_middle when miss_middle=$&band cross=last from=50u to=60u
meas tran leave_high when miss_high=$&band cross=last from=80u to=90u
let settle_low = 1e9*(leave_low - 20u)
let settle_middle = 1e9*(leave_middle - 50u)
let settle_high = 1e9*(leave_high - 80u)
let settle_ns = max(settle_low, max(settle_middle, settle_high))

* lowest current in the output-side cascodes over the full-swing steps (design review R6)
let cascode_top = abs(@n.xdut.xsumming.xmc2.nsg13_lv_pmos[ids])
let cascode_bottom = abs(@n.xdut.xsumming.xmd2.nsg13_lv_nmos[ids])
meas tran top_up min cascode_top from=30u to=40u
meas tran top_down min cascode_top from=60u to=70u
meas tran bottom_up min cascode_bottom from=30u to=40u
meas tran bottom_down min cascode_bottom from=60u to=70u
let cascode_top_min_ua = 1e6*min(top_up, top_down)
let cascode_bottom_min_ua = 1e6*min(bottom_up, bottom_down)
echo "cascode_top_min_ua = $&cascode_top_min_ua"
echo "cascode_bottom_min_ua = $&cascode_bottom_min_ua"

echo "track_error_mv_low = $&track_low"
echo "track_error_mv_middle = $&track_middle"
echo "track_error_mv_high = $&track_high"
echo "overshoot_pct_low = $&overshoot_low"
echo "overshoot_pct_middle = $&overshoot_middle"
echo "overshoot_pct_high = $&overshoot_high"
echo "settle_ns_low = $&settle_low"
echo "settle_ns_middle = $&settle_middle"
echo "settle_ns_high = $&settle_high"
echo "track_error_mv = $&track_error_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
.endc
.end
