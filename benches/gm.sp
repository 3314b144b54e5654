BAUXITE-SPAN open-loop gain over the input common mode
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0
.param probe_frequency = {fast ? 100k : 10k}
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

* thermal voltage at the run temperature
bthermal thermal 0 v = 8.617e-5*(temper + 273.15)

* load
cload out mid 10p
rload out mid 100k

.control
save v(out) v(inp) v(thermal) v(xdut.xinput.csp) v(xdut.xinput.csn) v(xdut.ndp) v(xdut.pdp)
let points = ceil(supply/0.025)
let level_step = supply/points
setplot const
let gain = vector(points + 1)
let phase = vector(points + 1)
let pair_vsd_p_mv = 0
let pair_vds_n_mv = 0
let pair_margin_p_mv = 0
let pair_margin_n_mv = 0
let index = 0
while index <= points
  let level = index*level_step
  alter vcm dc = $&level
  ac lin 1 $&probe_frequency $&probe_frequency
  let const.gain[index] = abs(v(out)/v(inp))
  let const.phase[index] = 180*cph(v(out)/v(inp))/pi
  destroy
  let index = index + 1
end

* spread of |A|, which is Gm over 2 pi f Cc
let gain_max = vecmax(gain)
let gain_min = vecmin(gain)
if gain_min <= 0
  echo "Error: no open-loop gain at some common mode"
end
let gm_variation_pct = 100*(gain_max - gain_min)/gain_min
let levels = vector(points + 1)*level_step
let level_max = vecmax(levels*(gain eq gain_max))
let level_min = vecmax(levels*(gain eq gain_min))
echo "gm_max = $&gain_max"
echo "gm_max_vcm = $&level_max"
echo "gm_min = $&gain_min"
echo "gm_min_vcm = $&level_min"
echo "gm_variation_pct = $&gm_variation_pct"

* sweep for the measurement code
* wrdata takes the plot's scale as its first column, and const has none until we set one.
setplot const
let vcm = levels
setscale vcm
set wr_singlescale
set wr_vecnames
wrdata gm_sweep.txt gain

* pair drain voltages at the rails (design review R4)
* The pMOS pair conducts alone at VCM = 0 and the nMOS pair at VCM = VDD, and each
* should keep 4 UT of drain voltage there; the margins print what is left.
alter vcm dc = 0
op
let const.pair_vsd_p_mv = 1000*(v(xdut.xinput.csp) - v(xdut.pdp))
let const.pair_margin_p_mv = const.pair_vsd_p_mv - 4000*v(thermal)
destroy
alter vcm dc = $&supply
op
let const.pair_vds_n_mv = 1000*(v(xdut.ndp) - v(xdut.xinput.csn))
let const.pair_margin_n_mv = const.pair_vds_n_mv - 4000*v(thermal)
destroy
setplot const
echo "pair_vsd_p_mv = $&pair_vsd_p_mv"
echo "pair_vds_n_mv = $&pair_vds_n_mv"
echo "pair_margin_p_mv = $&pair_margin_p_mv"
echo "pair_margin_n_mv = $&pair_margin_n_mv"

* far from -90 degrees the probe frequency is not mid-band
let phase_max = vecmax(phase)
let phase_min = vecmin(phase)
echo "gm_phase_max_deg = $&phase_max"
echo "gm_phase_min_deg = $&phase_min"
.endc
.end
