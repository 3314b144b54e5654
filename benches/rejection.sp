BAUXITE-SPAN common-mode and supply rejection of the follower
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0
.csparam fast = {fast}
.csparam swap = {swap}

* supplies and reference
vdd vdd 0 dc {vdd} ac 0
vmid mid 0 {vdd/2}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u

* mode pins
* In the supply run the high mode level moves with VDD, as it would from logic on the same supply.
vmode mode 0 dc {fast*vdd} ac 0
rtail mode tail_fast 1k
rcomp mode comp_fast 1k

* phase pin
vswap phase 0 dc {swap*vdd} ac 0
rswap phase swap 1k

* input at mid-supply
* vcm_p and vcm_n put the same signal on both inputs while the follower loop stays closed,
* so OUT carries the input-referred common-mode error, Acm/Ad, and no differential gain term.
vin source 0 {vdd/2}
vcm_p source common_p dc 0 ac 0
rin common_p inp 1k
vcm_n out inn dc 0 ac 0
xdut vdd 0 inp inn out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
save v(out)

* common mode
alter vcm_p acmag = 1
alter vcm_n acmag = 1
ac dec 1 1 10k
let f = real(frequency)
if (length(f) ne 5) | (abs(f[4] - 1e4) > 1)
  echo "Error: the rejection sweep does not end on 10 kHz"
end
let cmrr = -db(v(out))
let cmrr_dc_db = cmrr[0]
let cmrr_10k_db = cmrr[4]
echo "cmrr_dc_db = $&cmrr_dc_db"
echo "cmrr_10k_db = $&cmrr_10k_db"
destroy

* supply
alter vcm_p acmag = 0
alter vcm_n acmag = 0
alter vdd acmag = 1
alter vmode acmag = $&fast
alter vswap acmag = $&swap
ac dec 1 1 10k
let psrr = -db(v(out))
let psrr_dc_db = psrr[0]
let psrr_10k_db = psrr[4]
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_10k_db = $&psrr_10k_db"
.endc
.end
