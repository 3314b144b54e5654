BAUXITE-SPAN mode changes driven by the sequencer RTL, follower error from each rise of READY
.include ../analog/bauxite_span.spice

* The reset count is cut from 2500 to 50 clocks in this deck only. The buffers start
* from their operating point, and the 50 us power-up is the startup bench's.
.param reset_count = 50
* record = 1 runs long lead and settle counts for the settling record
.param record = 0
.param record_count = 100

* timeline
.param t_release = 0.2u
* Each change leaves READY about 1.6 us before the next pin change with the sequencer's
* own counts, more than the longest settling in the record.
.param t_up = 2u
.param phase_fast = {record > 0 ? (2*record_count + 60)*20n : 3u}
.param phase_low = {record > 0 ? (2*record_count + 60)*20n : 4u}
.param t_down = {t_up + phase_fast}
.param t_end = {t_down + phase_low}
.param half = {vdd/2}
.csparam reset_count = {reset_count}
.csparam record = {record}
.csparam record_count = {record_count}
.csparam t_up = {t_up}
.csparam t_down = {t_down}
.csparam t_end = {t_end}
.csparam half = {half}

* supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vref_supply ref_supply 0 {vdd}

* converter clock, reset, mode pin and swap request
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 9n 20n)
rclock clock_source clock 1k
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rreset reset_source rst_n 1k
vpin pin_source 0 pwl(0 0 {t_up} 0 {t_up + 1n} {vdd} {t_down} {vdd} {t_down + 1n} 0)
rpin pin_source pin 1k
* The swap request is held low, phase 0 throughout.
vswap_req swap_req 0 0

* sequencer
* Bridge and cosim delays are left at their 1 ns defaults, which is close to a gate.
ainputs [clock rst_n pin swap_req] [clock_d rst_n_d pin_d swap_req_d] input_bridge
.model input_bridge adc_bridge in_low={half} in_high={half}
asequencer [clock_d rst_n_d pin_d swap_req_d] [tail_d comp_d ready_d settled_d swap_d settled_swap_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
aoutputs [tail_d comp_d ready_d settled_d swap_d] [tail_drive comp_drive ready_monitor settled_monitor swap_drive] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

* follower at one input level, with its own reference and mode pin resistors
.subckt follower vdd mid ref_supply tail_drive comp_drive swap_drive inp out level=0.6
vin source 0 {level}
rin source inp 1k
iref ref_supply iref 1u
rtail tail_drive tail_fast 1k
rcomp comp_drive comp_fast 1k
rswap swap_drive swap 1k
xdut vdd 0 inp out out iref tail_fast comp_fast swap bauxite_span
cload out mid 10p
rload out mid 100k
.ends follower

xbottom vdd mid ref_supply tail_drive comp_drive swap_drive inp_bottom out_bottom follower level=0.1
xmiddle vdd mid ref_supply tail_drive comp_drive swap_drive inp_middle out_middle follower level={vdd/2}
xtop vdd mid ref_supply tail_drive comp_drive swap_drive inp_top out_top follower level={vdd - 0.1}

.control
* RTL into this run's folder
if record > 0
  shell iverilog -g2012 -o sequencer.vvp -P bauxite_sequencer.RESET_COUNT=$&reset_count -P bauxite_sequencer.TAIL_LEAD_COUNT=$&record_count -P bauxite_sequencer.COMP_LEAD_COUNT=$&record_count -P bauxite_sequencer.FAST_SETTLE_COUNT=$&record_count -P bauxite_sequencer.LOW_SETTLE_COUNT=$&record_count $ROOT/rtl/bauxite_sequencer.sv
else
  shell iverilog -g2012 -o sequencer.vvp -P bauxite_sequencer.RESET_COUNT=$&reset_count $ROOT/rtl/bauxite_sequencer.sv
end
shell test -s sequencer.vvp || echo "Error: sequencer.vvp was not built"

save v(tail_drive) v(comp_drive) v(ready_monitor) v(settled_monitor) v(inp_bottom) v(out_bottom) v(inp_middle) v(out_middle) v(inp_top) v(out_top) v(xbottom.source) v(xmiddle.source) v(xtop.source)
tran 5n $&t_end 0 20n

* control edges
let tail_rise = -1
let comp_rise = -1
let comp_fall = -1
let tail_fall = -1
meas tran tail_rise when v(tail_drive)=$&half rise=1
meas tran comp_rise when v(comp_drive)=$&half rise=1
meas tran comp_fall when v(comp_drive)=$&half fall=1
meas tran tail_fall when v(tail_drive)=$&half fall=1
if (tail_rise < t_up) | (comp_rise < tail_rise) | (comp_fall < t_down) | (tail_fall < comp_fall)
  echo "Error: control edges out of order or missing"
end

* settled mode, on the second control edge of each change
let settled_rise = -1
let settled_fall = -1
meas tran settled_rise when v(settled_monitor)=$&half rise=1
meas tran settled_fall when v(settled_monitor)=$&half fall=1
if (abs(settled_rise - comp_rise) > 1n) | (abs(settled_fall - tail_fall) > 1n)
  echo "Error: SETTLED_FAST missing or apart from the second control edge"
end

* READY rises: after reset, after the change to fast mode, after the change to low mode
let ready_reset = -1
let ready_fast = -1
let ready_low = -1
meas tran ready_reset when v(ready_monitor)=$&half rise=1
meas tran ready_fast when v(ready_monitor)=$&half rise=2
meas tran ready_low when v(ready_monitor)=$&half rise=3
if (ready_reset < 0) | (ready_reset > t_up) | (ready_fast < comp_rise) | (ready_fast > t_down) | (ready_low < tail_fall)
  echo "Error: READY missing or out of its window"
end

let edge_times = vector(5)
let edge_times[0] = tail_rise
let edge_times[1] = comp_rise
let edge_times[2] = t_down
let edge_times[3] = comp_fall
let edge_times[4] = tail_fall
let worst = 0
let worst_current = 0

foreach level bottom middle top
  let error = abs(v(out_$level) - v(inp_$level))

  * settling after each control edge, until the next one
  let edge = 0
  foreach name tail_rise comp_rise comp_fall tail_fall
    if edge = 2
      let edge = 3
    end
    let start = edge_times[edge]
    if edge = 4
      let stop = t_end
    else
      let stop = edge_times[edge + 1]
    end
    let glitch = -1
    let final = -1
    let last_point = stop - 1n
    meas tran glitch max error from=$&start to=$&stop
    meas tran final find error at=$&last_point
    if (glitch < 0) | (final < 0)
      echo "Error: no error figures after $name"
    end
    let settle = 0
    if final > 0.005
      let settle = stop - start
    else
      if glitch > 0.005
        let leave = -1
        meas tran leave when error=0.005 cross=last from=$&start to=$&stop
        if leave < 0
          echo "Error: no last crossing of 5 mV after $name"
        end
        let settle = leave - start
      end
    end
    let glitch_mv = 1000*glitch
    let settle_ns = 1e9*settle
    echo "glitch_mv_{$level}_$name = $&glitch_mv"
    echo "settle_ns_{$level}_$name = $&settle_ns"
    let edge = edge + 1
  end

  * error from each rise of READY to the next pin change or the end
  let after_reset = -1
  let after_fast = -1
  let after_low = -1
  meas tran after_reset max error from=$&ready_reset to=$&t_up
  meas tran after_fast max error from=$&ready_fast to=$&t_down
  meas tran after_low max error from=$&ready_low to=$&t_end
  if (after_reset < 0) | (after_fast < 0) | (after_low < 0)
    echo "Error: no error figure after READY at $level"
  end
  let reset_mv = 1000*after_reset
  let fast_mv = 1000*after_fast
  let low_mv = 1000*after_low
  echo "mode_change_error_mv_{$level}_reset = $&reset_mv"
  echo "mode_change_error_mv_{$level}_to_fast = $&fast_mv"
  echo "mode_change_error_mv_{$level}_to_low = $&low_mv"
  let worst = max(worst, max(reset_mv, max(fast_mv, low_mv)))

  * input current, the drop across rin, from the pin change to the end
  * Starting at the pin change leaves the start-up, the reset release and the first READY wait out.
  let input_current = abs(v(x{$level}.source) - v(inp_$level))/1k
  let current_peak = -1
  meas tran current_peak max input_current from=$&t_up to=$&t_end
  if current_peak < 0
    echo "Error: no input current figure at $level"
  end
  let current_na = 1e9*current_peak
  echo "input_current_{$level}_na = $&current_na"
  let worst_current = max(worst_current, current_na)
end

* READY after each pin change, in clocks of 20 ns
let ready_fast_clocks = (ready_fast - t_up)/20n
let ready_low_clocks = (ready_low - t_down)/20n
echo "ready_fast_clocks = $&ready_fast_clocks"
echo "ready_low_clocks = $&ready_low_clocks"
echo "mode_change_error_mv = $&worst"
echo "input_current_max_na = $&worst_current"
.endc
.end
