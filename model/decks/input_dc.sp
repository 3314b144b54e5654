* input core with its bias, drains held at the buffer's operating voltages
* No device probe: the drain currents are read at the holding sources, so the
* extracted core runs here as it is. The holders follow the common mode through
* tables of the whole buffer's node voltages, which the fit script adds below.
xbias vdd 0 iref tail_fast tail_slow vtail vsw vbn vcp vcn vabp vabn bauxite_bias
xinput vdd 0 inp inn vtail vsw ndp ndm pdp pdm ph0 ph0b ph1 ph1b bauxite_input
vndp ndp ndp_hold 0
vndm ndm ndm_hold 0
vpdp pdp pdp_hold 0
vpdm pdm pdm_hold 0

* common mode and a small differential step
vcm cm 0 0
vhalf_p inp_source cm {step/2}
vhalf_n inn_source cm {-step/2}
rinp inp_source inp 1k
rinn inn_source inn 1k
.csparam step_size = {step}

.control
set wr_singlescale
set wr_vecnames
let points = ceil(supply/0.025)
let top = supply
let half_step = step_size/2

* positive step
dc vcm 0 $&top 0.025
let ndp_plus = -i(vndp)
let ndm_plus = -i(vndm)
let pdp_plus = i(vpdp)
let pdm_plus = i(vpdm)

* negative step
alter vhalf_p dc = -$&half_step
alter vhalf_n dc = $&half_step
dc vcm 0 $&top 0.025
let ndp_minus = -i(vndp)
let ndm_minus = -i(vndm)
let pdp_minus = i(vpdp)
let pdm_minus = i(vpdm)

* pair transconductances and currents; the pMOS pair's drain current falls as INP rises
* The positive step's vectors stay in the first sweep's plot, dc1.
let gm_n = (dc1.ndp_plus - dc1.ndm_plus - ndp_minus + ndm_minus)/(2*step_size)
let gm_p = -(dc1.pdp_plus - dc1.pdm_plus - pdp_minus + pdm_minus)/(2*step_size)
let i_n = (dc1.ndp_plus + dc1.ndm_plus + ndp_minus + ndm_minus)/2
let i_p = (dc1.pdp_plus + dc1.pdm_plus + pdp_minus + pdm_minus)/2
let i_ndp = (dc1.ndp_plus + ndp_minus)/2
let i_ndm = (dc1.ndm_plus + ndm_minus)/2
let i_pdp = (dc1.pdp_plus + pdp_minus)/2
let i_pdm = (dc1.pdm_plus + pdm_minus)/2
wrdata input_sweep.txt gm_n gm_p i_n i_p i_ndp i_ndm i_pdp i_pdm
echo "input_points = $&points"
.endc
