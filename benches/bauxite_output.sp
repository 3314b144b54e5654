BAUXITE-SPAN output stage drive near the rails, fast mode
.include ../analog/bauxite_output.spice

.param fast=1
* gates 0.25 V from the far rail: the most that the summing stage's fold source and cascode leave
.param drive = 0.25
.param rail_gap = 0.1
.csparam drive = {drive}
.csparam top = {vdd - rail_gap}

vdd vdd 0 {vdd}
vabp vabp 0 {vdd/2}
vabn vabn 0 {vdd/2}
vtail_fast tail_fast 0 {fast*vdd}
vtail_slow tail_slow 0 {vdd - fast*vdd}
vgp gp 0 {vdd}
vgn gn 0 {vdd - drive}
vout out 0 {rail_gap}
xdut vdd 0 gp gn vabp vabn out tail_fast tail_slow bauxite_output

.control
* sinking, OUT 0.1 V above VSS with the nMOS gates driven
op
let sink_ma = -1000*i(vout)
echo "sink_ma = $&sink_ma"
* a variable, since the next op starts a new plot
set sink = $&sink_ma
* sourcing, OUT 0.1 V below VDD with the pMOS gates driven
alter vgp dc = $&drive
alter vgn dc = 0
alter vout dc = $&top
op
let source_ma = 1000*i(vout)
echo "source_ma = $&source_ma"
let drive_ma = source_ma
if $sink < drive_ma
  let drive_ma = $sink
end
echo "drive_ma = $&drive_ma"
.endc
.end
