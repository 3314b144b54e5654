BAUXITE-SPAN gm bench cross-check against the pairs' own gm (schematic only)
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0
.param probe_frequency = {fast ? 100k : 10k}
.csparam probe_frequency = {probe_frequency}
.param miller_cap = {fast ? 4.02e-12 : 4.51e-12}
.csparam miller_cap = {miller_cap}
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

* common mode and signal
vcm cm 0 0
vsignal source cm dc 0 ac 1
rin source inp 1k

* output servo
* A unity-gain level shift closes the loop at DC only, so OUT sits at mid-supply at every common mode.
* The RC pole near 1e-7 Hz leaves INN an AC ground at the probe frequency.
bservo servo 0 v = v(cm) + v(out) - v(mid)
rservo servo inn 1meg
cservo inn 0 1

xdut vdd 0 inp inn out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
* Device probes need the schematic's instance names: run with signoff sim --schematic.
save v(out) v(inp) @n.xdut.xinput.xmn1.nsg13_lv_nmos[gm] @n.xdut.xinput.xmp1.nsg13_lv_pmos[gm]
setplot const
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = supply/2
let levels[2] = supply - 0.1
let ratios = vector(3)
let pair_gm = 0

* Gm read back from |A| with the mode's nominal Miller capacitance, 4.51 pF low
* and 4.02 pF fast from the cap_cmim sizes, against gm of XMN1 plus XMP1
let index = 0
while index < 3
  let level = levels[index]
  alter vcm dc = $&level
  op
  let devices = @n.xdut.xinput.xmn1.nsg13_lv_nmos[gm] + @n.xdut.xinput.xmp1.nsg13_lv_pmos[gm]
  let const.pair_gm = devices
  destroy
  ac lin 1 $&probe_frequency $&probe_frequency
  let const.ratios[index] = abs(v(out)/v(inp))*2*pi*probe_frequency*miller_cap/const.pair_gm
  destroy
  let index = index + 1
end
setplot const
let gm_check_bottom = ratios[0]
let gm_check_middle = ratios[1]
let gm_check_top = ratios[2]
echo "gm_check_bottom = $&gm_check_bottom"
echo "gm_check_middle = $&gm_check_middle"
echo "gm_check_top = $&gm_check_top"
.endc
.end
