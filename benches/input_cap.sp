BAUXITE-SPAN input capacitance of the follower over the input common mode
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0
.param probe_frequency = 10k
.csparam probe_frequency = {probe_frequency}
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
* 10 kHz lies a decade and more below the low-mode unity-gain bandwidth, so the loop
* still bootstraps the pairs' gate-source capacitance as it does in use.
vin source 0 dc {vdd/2} ac 1
rin source inp 1k
xdut vdd 0 inp out out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
save v(inp) vin#branch

* common-mode grid from 0 V to VDD, then 0.1 V, VDD/2 and VDD - 0.1 V on their own
let points = ceil(supply/0.05)
let level_step = supply/points
let count = points + 4
setplot const
let levels = vector(count)*level_step
let levels[points + 1] = 0.1
let levels[points + 2] = supply/2
let levels[points + 3] = supply - 0.1
let capacitance = vector(count)*0 - 1
let index = 0
while index < count
  let level = levels[index]
  alter vin dc = $&level
  ac lin 1 $&probe_frequency $&probe_frequency
  if (length(frequency) ne 1) | (abs(real(frequency) - probe_frequency) > 1)
    echo "Error: the input admittance is not taken at the probe frequency"
  end

  * C_in = Im(I_in/V_inp)/(2 pi f), with I_in the current that vin delivers
  let admittance = -vin#branch/v(inp)
  let const.capacitance[index] = 1e15*imag(admittance)/(2*pi*real(frequency))
  destroy
  let index = index + 1
end

* A point whose analysis did not run keeps its -1.
setplot const
let cin_min_ff = vecmin(capacitance)
let cin_max_ff = vecmax(capacitance)
if cin_min_ff <= 0
  echo "Error: no input capacitance at some common mode"
end
let cin_low_ff = capacitance[points + 1]
let cin_mid_ff = capacitance[points + 2]
let cin_high_ff = capacitance[points + 3]
echo "cin_min_ff = $&cin_min_ff"
echo "cin_max_ff = $&cin_max_ff"
echo "cin_low_ff = $&cin_low_ff"
echo "cin_mid_ff = $&cin_mid_ff"
echo "cin_high_ff = $&cin_high_ff"

* curve for the datasheet plot
* wrdata takes the plot's scale as its first column, and const has none until we set one.
let vcm = levels[0, points]
let cin_ff = capacitance[0, points]
setscale vcm
set wr_singlescale
set wr_vecnames
wrdata input_cap_sweep.txt cin_ff
.endc
.end
