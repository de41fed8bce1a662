ppf: I/Q phase error of the poly-phase filter and modulator at 500 kHz, mixer load modelled
* ------------------------------------------------------------------------------
* ppf.sp
* I/Q phase error of the loaded poly-phase filter
* ------------------------------------------------------------------------------

* ---- Tone and data, pin table ----------------------------------------------------
* 100 mV peak a side around the 0.25 V common mode
.param vcm=0.25 vtone=0.1 vsw={vdd} data=1
Vp tone_p 0 dc {vcm} ac {vtone}
Vn tone_n 0 dc {vcm} ac {vtone} 180
Vsw vdd_sw 0 {vsw}
Vdata data 0 {data * vsw}

Xppf tone_p tone_n ppf_ip ppf_in ppf_qp ppf_qn 0 ppf
Xmod ppf_ip ppf_in ppf_qp ppf_qn mod_ip mod_in mod_qp mod_qn data vdd_sw 0 modulator

* ---- Mixer load, modelled ------------------------------------------------------
* Each modulator output sees a running passive mixer: R_on + 1/(4 f_LO C_L), with
* C_L = 100 fF (the driver's input) giving 2732 ohm. R_on is 257 ohm for an nmos switch of
* w=4u at 0.25 V common mode, tt and 1.2 V (tests/cases/ppf/switch_ron_tt.sp), scaled as
* 1/(vdd - vcm - 0.5 V) at the other supplies. A source at the common mode keeps the DC of
* the outputs where the tone puts it.
.param r_on={257 * (1.2 - 0.75) / (vsw - 0.75)}
.param r_load={2732 + r_on}
Vcm cm 0 {vcm}
Rli mod_ip cm {r_load}
Rlin mod_in cm {r_load}
Rlq mod_qp cm {r_load}
Rlqn mod_qn cm {r_load}

.control
set num_threads=1
foreach level 0 1
  alterparam data=$level
  reset
  ac lin 1 500k 500k
  let vi = v(ppf_ip) - v(ppf_in)
  let vq = v(ppf_qp) - v(ppf_qn)
  let vin = v(tone_p) - v(tone_n)

  * I leads Q by 90 deg when perfect; wrapped to (-180, 180]
  let raw = (cph(vi) - cph(vq)) * 180 / pi - 90
  let ppf_err = raw - 360 * ceil((raw - 180) / 360)
  let amp_imbalance_db = db(mag(vi) / mag(vq))
  let gain_db = db(mag(vi) / mag(vin))
  set ppf_err_$level = "$&ppf_err"
  echo "phase_err_deg_d$level = $&ppf_err"
  echo "amp_imbalance_db = $&amp_imbalance_db"
  echo "gain_db = $&gain_db"

  * At the modulator's outputs, Q taken with the sign that the data gives it
  let mi = v(mod_ip) - v(mod_in)
  let mq = (v(mod_qp) - v(mod_qn)) * (2 * $level - 1)
  let raw = (cph(mi) - cph(mq)) * 180 / pi - 90
  let mod_phase_err_deg = raw - 360 * ceil((raw - 180) / 360)
  echo "mod_phase_err_deg = $&mod_phase_err_deg"
  let q_deg = cph(v(mod_qp) - v(mod_qn)) * 180 / pi
  let err_deg = mod_phase_err_deg
  set q_deg_$level = "$&q_deg"
  set err_deg_$level = "$&err_deg"
end

* The row's figure is the worse of the two data values, one value a run
let e0 = $ppf_err_0
let e1 = $ppf_err_1
let pick = abs(e0) >= abs(e1)
let phase_err_deg = e0 * pick + e1 * (1 - pick)
echo "phase_err_deg = $&phase_err_deg"

* The Q pair turns by 180 deg between the data values; the I/Q error changes by little
let raw = $q_deg_1 - $q_deg_0 - 180
let q_flip_err_deg = raw - 360 * ceil((raw - 180) / 360)
let data_delta_deg = $err_deg_1 - $err_deg_0
echo "q_flip_err_deg = $&q_flip_err_deg"
echo "data_delta_deg = $&data_delta_deg"
.endc
.end
