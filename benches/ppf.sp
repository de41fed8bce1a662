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
* Each modulator output sees a running passive mixer, whose input resistance to the common
* mode is measured at each corner by benches/mixer.sp (extracted mixer, LO running, 147 fF on
* each RF node), which also holds this model within 10 % of it (row rin_model). The corner is
* told by vdd and the temperature. A source at the common mode keeps the DC of the outputs
* where the tone puts it.
* ---- Mixer load model, the same lines as in benches/mixer.sp (tests/mixer.test) ----
.param rl_tt=1490 rl_slow_hot=1490 rl_slow_cold=1490 rl_fast_hot=1490
Bmodel r_model 0 V = vdd > 1.25 ? rl_fast_hot : (vdd < 1.15 ? (temper > 50 ? rl_slow_hot : rl_slow_cold) : rl_tt)
Vcm cm 0 {vcm}
Bli mod_ip cm I = (v(mod_ip) - v(cm)) / v(r_model)
Blin mod_in cm I = (v(mod_in) - v(cm)) / v(r_model)
Blq mod_qp cm I = (v(mod_qp) - v(cm)) / v(r_model)
Blqn mod_qn cm I = (v(mod_qn) - v(cm)) / v(r_model)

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
