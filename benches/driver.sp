driver: bias, headroom and gain of the summing stage and npn13G2 driver
* ------------------------------------------------------------------------------
* driver.sp
* Bias, headroom and gain of the driver
* ------------------------------------------------------------------------------

* ---- Supply, inputs and load ---------------------------------------------------
* The mixers' RF nodes sit at the tone's common mode; I and Q are driven alike, so the
* summed differential input is 1 V. Each output carries 100 fF, the next stage's input.
.param vcm=0.25 ai=1 aq=1 ci=0
Vdd vdd 0 {vdd}
Vip rf_ip 0 dc {vcm} ac {0.5 * ai + ci}
Vin rf_in 0 dc {vcm} ac {-0.5 * ai}
Vqp rf_qp 0 dc {vcm} ac {0.5 * aq}
Vqn rf_qn 0 dc {vcm} ac {-0.5 * aq}

Xdut rf_ip rf_in rf_qp rf_qn out_p out_n tail bias gate vdd 0 driver
Clp out_p 0 100f
Cln out_n 0 100f

* ---- Tail saturation voltage ---------------------------------------------------------
* One finger of the tail (w=10u l=0.5u) copied at the tail's own gate and drain voltages, so
* the kit's model gives its vdss without touching the circuit
Egc gcopy 0 gate 0 1
Edc dcopy 0 tail 0 1
Xcopy dcopy gcopy 0 0 sg13_lv_nmos w=10u l=0.5u ng=1

* Thermal voltage at the run's temperature
Bvt vt 0 V = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1
op
let i_supply_ua = -i(Vdd) * 1e6
let tail_margin_mv = (v(tail) - @n.xcopy.nsg13_lv_nmos[vdss]) * 1000
let vce_a = v(out_n) - v(tail)
let vce_b = v(out_p) - v(tail)
let out_cm_v = (v(out_p) + v(out_n)) / 2
let drop = v(vdd) - (v(out_p) + v(out_n)) / 2
let gm_rl = drop / v(vt)
set gm_rl = "$&gm_rl"
echo "i_supply_ua = $&i_supply_ua"
echo "tail_margin_mv = $&tail_margin_mv"
echo "vce_v = $&vce_a"
echo "vce_v = $&vce_b"
echo "out_cm_v = $&out_cm_v"
let tail_v = v(tail)
let bias_v = v(bias)
let tail_vdsat_mv = @n.xcopy.nsg13_lv_nmos[vdss] * 1000
echo "tail_v = $&tail_v"
echo "bias_v = $&bias_v"
echo "tail_vdsat_mv = $&tail_vdsat_mv"

* Summed input to the outputs at 915 MHz
ac lin 1 915meg 915meg
let gain_db = db(mag(v(out_p) - v(out_n)))
echo "gain_db = $&gain_db"

* Hand check: base to output at 100 MHz, under the output pole, against gm R_L, which is the
* collectors' DC drop over the thermal voltage
ac lin 1 100meg 100meg
let g_be = mag(v(out_p) - v(out_n)) / mag(v(xdut.base_p) - v(xdut.base_n))
let gain_hand_err_pct = (g_be / $gm_rl - 1) * 100
echo "gain_hand_err_pct = $&gain_hand_err_pct"

* Capacitance that one RF node presents to its mixer, the other three held
alterparam ai=0
alterparam aq=0
alterparam ci=1
reset
ac lin 1 915meg 915meg
let cin_ff = mag(i(Vip)) / (2 * pi * 915meg) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
