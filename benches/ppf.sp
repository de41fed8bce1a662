ppf: I/Q phase error of the poly-phase filter at 500 kHz, mixer load modelled
* ------------------------------------------------------------------------------
* ppf.sp
* I/Q phase error of the loaded poly-phase filter
* ------------------------------------------------------------------------------

* ---- Tone, pin table ----------------------------------------------------------
* 100 mV peak a side around the 0.25 V common mode. The filter is passive, so vdd
* only sets the mixer switches' gate drive in the load model below.
.param vcm=0.25 vtone=0.1
Vp tone_p 0 dc {vcm} ac {vtone}
Vn tone_n 0 dc {vcm} ac {vtone} 180

Xdut tone_p tone_n ppf_ip ppf_in ppf_qp ppf_qn 0 ppf

* ---- Mixer load, modelled ------------------------------------------------------
* Each output sees a running passive mixer: R_on + 1/(4 f_LO C_L), with C_L = 100 fF
* (the driver's input) giving 2732 ohm. R_on is 257 ohm for an nmos switch of w=4u at
* 0.25 V common mode, tt and 1.2 V (tests/cases/ppf/switch_ron_tt.sp), scaled as
* 1/(vdd - vcm - 0.5 V) at the other supplies.
* A source at the common mode keeps the DC of the outputs where the tone puts it.
.param vgate={vdd}
.param r_on={257 * (1.2 - 0.75) / (vgate - 0.75)}
.param r_load={2732 + r_on}
Vcm cm 0 {vcm}
Rli ppf_ip cm {r_load}
Rlin ppf_in cm {r_load}
Rlq ppf_qp cm {r_load}
Rlqn ppf_qn cm {r_load}

.control
set num_threads=1
ac lin 1 500k 500k
let vi = v(ppf_ip) - v(ppf_in)
let vq = v(ppf_qp) - v(ppf_qn)
let vin = v(tone_p) - v(tone_n)

* I leads Q by 90 deg when perfect; wrapped to (-180, 180]
let raw = (cph(vi) - cph(vq)) * 180 / pi - 90
let phase_err_deg = raw - 360 * ceil((raw - 180) / 360)
let amp_imbalance_db = db(mag(vi) / mag(vq))
let gain_db = db(mag(vi) / mag(vin))
echo "phase_err_deg = $&phase_err_deg"
echo "amp_imbalance_db = $&amp_imbalance_db"
echo "gain_db = $&gain_db"
.endc
.end
