BAUXITE-SPAN bias block alone: switch gate divider ratio
.include ../analog/bauxite_bias.spice

.param fast=0

* supplies and reference
vdd vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u

* mode pins, ideal levels
vtail_fast tail_fast 0 {fast*vdd}
vtail_slow tail_slow 0 {(1-fast)*vdd}

* every output but VSW is a diode node and is left open
xdut vdd 0 iref tail_fast tail_slow vtail vsw vbn vcp vcn vabp vabn bauxite_bias

.control
save v(vdd) v(vsw)
tran 10n 5u
meas tran supply find v(vdd) at=5u
meas tran switch_gate find v(vsw) at=5u
let vsw_ratio = switch_gate/supply
echo "vsw_ratio = $&vsw_ratio"
.endc
.end
