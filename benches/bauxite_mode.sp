BAUXITE-SPAN mode block alone: complement delay and swap line timing into the switch gates
.include ../analog/bauxite_mode.spice

* supply
vdd vdd 0 {vdd}

* mode pins, 100 ps edges, COMP_FAST a little after TAIL_FAST, SWAP after both
vtail_fast tail_fast 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)
vcomp_fast comp_fast 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)
vswap swap 0 pulse(0 {vdd} 4n 100p 100p 40n 80n)

xdut vdd 0 tail_fast comp_fast tail_slow comp_slow swap ph0 ph0b ph1 ph1b bauxite_mode

* loads: the segment and section switch gates with their wires, rounded up
ctail_slow tail_slow 0 100f
ccomp_slow comp_slow 0 100f

* swap lines: the input and fold switch gates with their wires, rounded up
cph0 ph0 0 350f
cph0b ph0b 0 350f
cph1 ph1 0 350f
cph1b ph1b 0 350f

.control
save v(vdd) v(tail_fast) v(comp_fast) v(tail_slow) v(comp_slow) v(ph0) v(ph0b) v(ph1) v(ph1b)
tran 5p 90n
meas tran supply find v(vdd) at=0.5n
let half = supply/2
meas tran tail_fall trig v(tail_fast) val=half rise=1 targ v(tail_slow) val=half fall=1
meas tran tail_rise trig v(tail_fast) val=half fall=1 targ v(tail_slow) val=half rise=1
meas tran comp_fall trig v(comp_fast) val=half rise=1 targ v(comp_slow) val=half fall=1
meas tran comp_rise trig v(comp_fast) val=half fall=1 targ v(comp_slow) val=half rise=1
let worst = max(max(tail_fall, tail_rise), max(comp_fall, comp_rise))
let complement_delay_ns = 1e9*worst
echo "complement_delay_ns = $&complement_delay_ns"

* swap timing, SWAP rising at 4 ns and falling at 44 ns
* input gap: the leaving phase's nMOS gates off (its PH falling, after its PHB has risen) before the
* entering phase's pMOS gates on (its PHB falling, before its PH rises)
meas tran gap_to_1 trig v(ph0) val=half fall=1 targ v(ph1b) val=half fall=1
meas tran gap_to_0 trig v(ph1) val=half fall=1 targ v(ph0b) val=half fall=1
let input_gap_ns = 1e9*min(gap_to_1, gap_to_0)
echo "input_gap_ns = $&input_gap_ns"

* fold overlap, both fold phases on: at the top from the leaving phase's PH falling (the entering
* phase's pMOS on) to the entering phase's PH rising (the leaving phase's pMOS off), at the bottom
* from the leaving phase's PHB rising to the entering phase's PHB falling
meas tran top_to_1 trig v(ph0) val=half fall=1 targ v(ph1) val=half rise=1
meas tran top_to_0 trig v(ph1) val=half fall=1 targ v(ph0) val=half rise=1
meas tran bottom_to_1 trig v(ph0b) val=half rise=1 targ v(ph1b) val=half fall=1
meas tran bottom_to_0 trig v(ph1b) val=half rise=1 targ v(ph0b) val=half fall=1
let fold_overlap_ns = 1e9*min(min(top_to_1, top_to_0), min(bottom_to_1, bottom_to_0))
echo "fold_overlap_ns = $&fold_overlap_ns"
.endc
.end
