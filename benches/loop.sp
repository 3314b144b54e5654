BAUXITE-SPAN unity-gain loop gain at three common modes
.include ../analog/bauxite_span.spice

.param fast=0
.param swap=0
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

* input
vin source 0 {vdd/2}
rin source inp 1k

* loop break at INN
* A voltage and a current injection are combined (Middlebrook's general feedback theorem), so the
* gate capacitance at INN loads OUT as in the real follower and the DC loop stays closed.
vprobe out inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0
xdut vdd 0 inp inn out iref tail_fast comp_fast swap bauxite_span

* load
cload out mid 10p
rload out mid 100k

.control
* output window at mid-supply (design review R5)
* Drain voltage of the top fold device and cascode above GP, and of the sink and cascode below GN.
let middle = supply/2
alter vin dc = $&middle
op
let window_fold_p_mv = 1000*(v(vdd) - v(xdut.ndp))
let window_cascode_p_mv = 1000*(v(xdut.casp) - v(xdut.gp))
let window_fold_n_mv = 1000*v(xdut.pdp)
let window_cascode_n_mv = 1000*(v(xdut.gn) - v(xdut.casn))
echo "window_fold_p_mv = $&window_fold_p_mv"
echo "window_cascode_p_mv = $&window_cascode_p_mv"
echo "window_fold_n_mv = $&window_fold_n_mv"
echo "window_cascode_n_mv = $&window_cascode_n_mv"
destroy

save v(out) v(inn) i(vprobe)
setplot const
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = supply/2
let levels[2] = supply - 0.1
let ugb_all = vector(3)
let pm_all = vector(3)
let gm_all = vector(3)
let dc_gain_all = vector(3)
let crossing_all = vector(3)
let out_voltage = vector(1)
let inn_voltage = vector(1)

let cm = 0
while cm < 3
  let level = levels[cm]
  alter vin dc = $&level

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 0.1 10g
  let const.out_voltage = v(out)
  let const.inn_voltage = v(inn)
  destroy

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 0.1 10g
  let forward = i(vprobe)
  let returned = forward + 1
  let t = (out_voltage*forward - inn_voltage*returned)/(2*inn_voltage*returned - out_voltage*returned - inn_voltage*forward)

  let magnitude = abs(t)
  let phase = 180*cph(t)/pi
  let f = real(frequency)
  let count = length(f)
  let const.dc_gain_all[cm] = db(magnitude[0])

  * Bode data at VDD/2 for the datasheet plot
  if cm = 1
    let loop_gain_db = db(magnitude)
    let loop_phase_deg = phase
    set wr_singlescale
    set wr_vecnames
    wrdata loop_bode.txt loop_gain_db loop_phase_deg
  end

  * every fall through 0 dB, the first one is the ugb
  let ugb = 0
  let pm = 1e3
  let k = 1
  while k < count
    if (magnitude[k-1] >= 1) & (magnitude[k] < 1)
      let fraction = ln(magnitude[k-1])/(ln(magnitude[k-1]) - ln(magnitude[k]))
      let crossing = exp(ln(f[k-1]) + fraction*(ln(f[k]) - ln(f[k-1])))
      let margin = 180 + phase[k-1] + fraction*(phase[k] - phase[k-1])
      if ugb = 0
        let ugb = crossing
      end
      if margin < pm
        let pm = margin
      end
    end
    let k = k + 1
  end
  if ugb = 0
    let low_gain = db(magnitude[0])
    echo "Error: at VCM = $&level V the loop gain never falls through 0 dB ($&low_gain dB at 0.1 Hz)"
  end

  * every pass through -180 degrees above the ugb, else the most negative phase
  let gain_margin = 1e3
  let phase_low = 1e3
  let phase_low_margin = 1e3
  let crossed = 0
  let k = 1
  while k < count
    if f[k-1] > ugb
      if ((phase[k-1] + 180)*(phase[k] + 180) <= 0) & (phase[k-1] ne phase[k])
        let fraction = (phase[k-1] + 180)/(phase[k-1] - phase[k])
        let margin = -db(magnitude[k-1]) - fraction*(db(magnitude[k]) - db(magnitude[k-1]))
        if margin < gain_margin
          let gain_margin = margin
        end
        let crossed = 1
      end
      if phase[k] < phase_low
        let phase_low = phase[k]
        let phase_low_margin = -db(magnitude[k])
      end
    end
    let k = k + 1
  end
  * phase that stays above -180 degrees up to 10 GHz: the margin at its lowest point is reported
  if crossed = 0
    let gain_margin = phase_low_margin
  end

  let const.ugb_all[cm] = ugb
  let const.pm_all[cm] = pm
  let const.gm_all[cm] = gain_margin
  let const.crossing_all[cm] = crossed
  destroy
  let cm = cm + 1
end

* per common mode: 0.1 V, VDD/2, VDD - 0.1 V
let ugb_bottom = ugb_all[0]
let ugb_middle = ugb_all[1]
let ugb_top = ugb_all[2]
let pm_bottom = pm_all[0]
let pm_middle = pm_all[1]
let pm_top = pm_all[2]
let margin_bottom = gm_all[0]
let margin_middle = gm_all[1]
let margin_top = gm_all[2]
let crossed_bottom = crossing_all[0]
let crossed_middle = crossing_all[1]
let crossed_top = crossing_all[2]
echo "ugb_hz_bottom = $&ugb_bottom"
echo "ugb_hz_middle = $&ugb_middle"
echo "ugb_hz_top = $&ugb_top"
echo "pm_deg_bottom = $&pm_bottom"
echo "pm_deg_middle = $&pm_middle"
echo "pm_deg_top = $&pm_top"
echo "gain_margin_db_bottom = $&margin_bottom"
echo "gain_margin_db_middle = $&margin_middle"
echo "gain_margin_db_top = $&margin_top"
echo "phase_crossing_bottom = $&crossed_bottom"
echo "phase_crossing_middle = $&crossed_middle"
echo "phase_crossing_top = $&crossed_top"

* worst of the three
let dc_gain_db = dc_gain_all[1]
let ugb_hz = vecmin(ugb_all)
let pm_deg = vecmin(pm_all)
let gain_margin_db = vecmin(gm_all)
echo "dc_gain_db = $&dc_gain_db"
echo "ugb_hz = $&ugb_hz"
echo "pm_deg = $&pm_deg"
echo "gain_margin_db = $&gain_margin_db"
.endc
.end
