* supplies, reference, mode pins and swap lines shared by every fit deck

* The fixtures' servos need ngspice's own gmin stepping back (gminsteps=1): source stepping alone left
* the summing stage's servo off mid-supply at ss_cold.
.option gminsteps=1
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u
vtail_mode tail_mode 0 {tail*vdd}
vcomp_mode comp_mode 0 {comp*vdd}
rtail tail_mode tail_fast 1k
rcomp comp_mode comp_fast 1k
vswap_mode swap_mode 0 {swap*vdd}
rswap swap_mode swap 1k
xmode vdd 0 tail_fast comp_fast tail_slow comp_slow swap ph0 ph0b ph1 ph1b bauxite_mode
.csparam supply = {vdd}
