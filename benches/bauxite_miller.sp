BAUXITE-SPAN Miller capacitance from OUT to CASP, fast mode
.include ../analog/bauxite_miller.spice

.param fast=1
.param frequency = 1meg
.csparam frequency = {frequency}

* cascode sources near their operating points, OUT at mid-supply
vdd vdd 0 {vdd}
vcomp_fast comp_fast 0 {fast*vdd}
vcomp_slow comp_slow 0 {vdd - fast*vdd}
vcasp casp 0 {vdd - 0.15}
vcasn casn 0 0.15
vout out 0 dc {vdd/2} ac 1
xdut vdd 0 out casp casn comp_fast comp_slow bauxite_miller

.control
ac lin 1 $&frequency $&frequency
let casp_pf = 1e12*abs(i(vcasp))/(2*pi*frequency)
let casn_pf = 1e12*abs(i(vcasn))/(2*pi*frequency)
echo "casp_pf = $&casp_pf"
echo "casn_pf = $&casn_pf"
.endc
.end
