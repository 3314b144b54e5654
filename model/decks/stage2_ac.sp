* summing and output blocks with their Miller capacitors and the load
* The input core is replaced by its drain currents, each a DC part from the input
* fixture at the common mode where that pair works alone, and an AC part of 0.5 A
* a side on the pair of the run (path_n = 1 for the nMOS pair, 0 for the pMOS pair),
* so V(out) is the transimpedance of that pair's path through the summing stage.
xbias vdd 0 iref tail_fast tail_slow vtail vsw vbn vcp vcn vabp vabn bauxite_bias
xsumming vdd 0 ndp ndm pdp pdm vbn vcp vcn vabp vabn gp gn casp casn ph0 ph0b ph1 ph1b bauxite_summing
xoutput vdd 0 gp gn vabp vabn out tail_fast tail_slow bauxite_output
xmiller vdd 0 out casp casn comp_fast comp_slow bauxite_miller

* wire loads
* The pair drains' route loads the fold nodes, the Miller capacitors' route the cascode sources.
xwire_ndp ndp 0 cparasitic c=15f
xwire_ndm ndm 0 cparasitic c=15f
xwire_pdp pdp 0 cparasitic c=15f
xwire_pdm pdm 0 cparasitic c=15f
xwire_casp casp 0 cparasitic c=20f
xwire_casn casn 0 cparasitic c=20f
xwire_gp gp 0 cparasitic c=20f
xwire_gn gn 0 cparasitic c=20f
xwire_out out 0 cparasitic c=50f
cload out mid 10p
rload out mid 100k

* nMOS pair drains sink, pMOS pair drains source
indp ndp 0 dc {i_ndp} ac {0.5*path_n}
indm ndm 0 dc {i_ndm} ac {0.5*path_n} 180
ipdp vdd pdp dc {i_pdp} ac {0.5*(1 - path_n)} 180
ipdm vdd pdm dc {i_pdm} ac {0.5*(1 - path_n)}

* output servo
* It trims the nMOS drain current at DC only (pole near 1e-7 Hz), so OUT sits at mid-supply.
bservo servo 0 v = v(mid) - v(out)
rservo servo trim 1meg
cservo trim 0 1
gservo ndp 0 trim 0 1e-4

.control
set wr_singlescale
set wr_vecnames
op
let gp_dc = v(gp)
let out_dc = v(out)
echo "stage2_out_v = $&out_dc"
echo "stage2_gp_v = $&gp_dc"

ac dec 20 1 1g
let z_re = real(v(out))
let z_im = imag(v(out))
let gp_re = real(v(gp))
let gp_im = imag(v(gp))
wrdata stage2_path.txt z_re z_im gp_re gp_im
.endc
