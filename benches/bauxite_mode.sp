BAUXITE-SPAN mode block alone: complement delay into the switch gates
.include ../analog/bauxite_mode.spice

* supply
vdd vdd 0 {vdd}

* mode pins, 100 ps edges, COMP_FAST a little after TAIL_FAST
vtail_fast tail_fast 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)
vcomp_fast comp_fast 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)

xdut vdd 0 tail_fast comp_fast tail_slow comp_slow bauxite_mode

* loads: the segment and section switch gates with their wires, rounded up
ctail_slow tail_slow 0 100f
ccomp_slow comp_slow 0 100f

.control
save v(vdd) v(tail_fast) v(comp_fast) v(tail_slow) v(comp_slow)
tran 5p 25n
meas tran supply find v(vdd) at=0.5n
let half = supply/2
meas tran tail_fall trig v(tail_fast) val=half rise=1 targ v(tail_slow) val=half fall=1
meas tran tail_rise trig v(tail_fast) val=half fall=1 targ v(tail_slow) val=half rise=1
meas tran comp_fall trig v(comp_fast) val=half rise=1 targ v(comp_slow) val=half fall=1
meas tran comp_rise trig v(comp_fast) val=half fall=1 targ v(comp_slow) val=half rise=1
let worst = max(max(tail_fall, tail_rise), max(comp_fall, comp_rise))
let complement_delay_ns = 1e9*worst
echo "complement_delay_ns = $&complement_delay_ns"
.endc
.end
