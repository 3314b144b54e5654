BAUXITE-SPAN input-referred noise of the follower
.include ../analog/bauxite_span.spice

* ngspice has no periodic noise analysis, so these figures come from .noise around the
* DC operating point and are an estimate. Switching transients are not part of them.

* KLU gives wrong .noise results, so this deck runs on the Sparse 1.3 solver
.options sparse

.param fast=0
.param swap=0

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

* input at mid-supply
* The source resistance is kept noiseless, so the figures are the buffer's own noise.
* Its 1 kOhm alone would add 4.1 nV/rtHz at 27 C.
vin source 0 dc {vdd/2} ac 1
rin source inp 1k noisy=0
xdut vdd 0 inp out out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
* 20 points a decade from 10 Hz puts 1 kHz and 10 kHz on points 40 and 60
noise v(out) vin dec 20 10 1meg
setplot noise1
let f = real(frequency)
let points = length(f)
if (abs(f[40] - 1e3) > 1) | (abs(f[60] - 1e4) > 10)
  echo "Error: the noise sweep does not fall on 1 kHz and 10 kHz"
end
let density_1k = 1e9*inoise_spectrum[40]
let density_10k = 1e9*inoise_spectrum[60]
echo "noise_points = $&points"
echo "noise_1khz_nv = $&density_1k"
echo "noise_10khz_nv = $&density_10k"

* integrated over the sweep
setplot noise2
let total_in = 1e6*inoise_total
let total_out = 1e6*onoise_total
echo "noise_out_10hz_1mhz_uv = $&total_out"
echo "noise_in_10hz_1mhz_uv = $&total_in"
.endc
.end
