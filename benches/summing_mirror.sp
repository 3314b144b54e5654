BAUXITE-SPAN summing stage mirror pole, stage alone
.include ../analog/bauxite_summing.spice

.param fast=0
.param swap=0

* operating point of the follower at mid-supply, typical (fold sinks, pair drains, floating source gates)
.param fold_current = {fast ? 41u : 4.6u}
.param pair_current = {fast ? 7.5u : 0.75u}
.param mirror_drop = {fast ? 0.116 : 0.093}
.param sink_drop = {fast ? 0.162 : 0.148}
.param vabp_extra = {fast ? 0.06 : 0.10}
.param vabn_extra = {fast ? 0.265 : 0.37}
.param gate_drop = {fast ? 0.472 : 0.436}
.param gate_n = {fast ? 0.411 : 0.421}

* supplies
vdd vdd 0 {vdd}
vsense vss 0 0

* swap lines as the mode block drives them in the phase of the run
vph0 ph0 0 {(1 - swap)*vdd}
vph0b ph0b 0 {swap*vdd}
vph1 ph1 0 {swap*vdd}
vph1b ph1b 0 {(1 - swap)*vdd}

* ideal pair drain currents at mid-supply, one AC unit into the mirror's input
indp ndp 0 {pair_current}
indm ndm 0 dc {pair_current} ac 1
ipdp vdd pdp {pair_current}
ipdm vdd pdm {pair_current}

* output gates held at their operating point, which also reads the output current
vgp gp 0 {vdd - gate_drop}
vgn gn 0 {gate_n}

* bias servos, open above 1 uHz and held inside the rails so that the solver cannot run away
* VBN sets the fold current in the sinks, VCP and VCN the mirror's and the sinks' drain voltage.
bbn bn_drive 0 v = max(0, min(vdd, 0.25 + 1e6*(2*fold_current - i(vsense))))
rbn bn_drive vbn 1meg
cbn vbn 0 1
bcp cp_drive 0 v = max(0, min(vdd, vdd - mirror_drop - 0.4 - 100*(v(ndm) - (vdd - mirror_drop))))
rcp cp_drive vcp 1meg
ccp vcp 0 1
bcn cn_drive 0 v = max(0, min(vdd, sink_drop + 0.25 + 100*(sink_drop - v(pdm))))
rcn cn_drive vcn 1meg
ccn vcn 0 1

* floating source gates as the bias block's class-AB stacks make them
* Two diode drops of the cascode's own type plus a fixed step, which follows the follower's
* VABP and VABN within 15 mV at tt, ss_cold and ff_hot.
babp abp_drive 0 v = max(0, min(vdd, vdd - 2*(v(ndm) - v(vcp)) - vabp_extra))
rabp abp_drive vabp 1meg
cabp vabp 0 1
babn abn_drive 0 v = max(0, min(vdd, 2*(v(vcn) - v(pdm)) + vabn_extra))
rabn abn_drive vabn 1meg
cabn vabn 0 1

* a start near the answer, as the servos' loops are solved with the stage
.nodeset v(vbn)={fast ? 0.28 : 0.17} v(vcp)={vdd - (fast ? 0.53 : 0.42)} v(vcn)={fast ? 0.38 : 0.29}
+ v(ndm)={vdd - mirror_drop} v(ndp)={vdd - mirror_drop} v(pdm)={sink_drop} v(pdp)={sink_drop}

xdut vdd vss ndp ndm pdp pdm vbn vcp vcn vabp vabn gp gn casp casn ph0 ph0b ph1 ph1b bauxite_summing

.control
ac dec 50 1k 1g

* mirror pole: phase lag of the mirrored current in GP reaching 45 degrees
let lag = -180*cph(i(vgp))/pi
meas ac pole when lag=45 cross=1
let mirror_pole_mhz = 1e-6*pole
let mirror_gain = abs(i(vgp))[0]

* an operating point with the mirror off reads zero, not a pole
if mirror_gain < 0.5
  let mirror_pole_mhz = 0
end
echo "mirror_gain = $&mirror_gain"
echo "mirror_pole_mhz = $&mirror_pole_mhz"
.endc
.end
