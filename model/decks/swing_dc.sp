* output block near each rail with the load, driven through the summing stage
xbias vdd 0 iref tail_fast tail_slow vtail vsw vbn vcp vcn vabp vabn bauxite_bias
xsumming vdd 0 ndp ndm pdp pdm vbn vcp vcn vabp vabn gp gn casp casn ph0 ph0b ph1 ph1b bauxite_summing
xoutput vdd 0 gp gn vabp vabn out tail_fast tail_slow bauxite_output
cload out mid 10p
rload out mid 100k
indp ndp 0 dc {i_ndp}
indm ndm 0 dc {i_ndm}
ipdp vdd pdp dc {i_pdp}
ipdm vdd pdm dc {i_pdm}

* differential drive, a tenth of the tail each way
idrive ndp 0 dc 0
.csparam tail_current = {itail}

.control
let span = tail_current/10
let bottom = -span
let increment = span/200
dc idrive $&bottom $&span $&increment
let out_min = vecmin(v(out))
let out_max = vecmax(v(out))
let swing_low_v = out_min
let swing_high_v = supply - out_max
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
.endc
