hand_hy: hand values of the short form's load Y and conversion H, elements of the top by AC
* ------------------------------------------------------------------------------
* hand_hy.sp
* Hand check of the sideband short form's H and Y
* ------------------------------------------------------------------------------

* ---- What the hand values are ------------------------------------------------------
* With the LO running, each RF node of a mixer is connected to each of its baseband inputs in
* turn and settles within every half period, so a differential DC v at the PPF outputs draws
* 4 f_LO C_rf v from each output (the switched capacitor of the up-converter's datasheet,
* section 5.3): the load, one output against the differential step, is 4 f_LO C_rf. The
* modulator's switch is not in series, as the RF node and the modulator's output node settle
* through it with tau = R_mod (C_mod + C_rf), a quarter of the half period. The same settling
* rounds the RF node's square wave: its f_LO component is 4/pi over |1 + j 2 pi f_LO tau| of
* the PPF's differential DC, and the driver turns that into the output with its gain in the
* top. So the conversion, output f_LO amplitude over the I pair's differential DC, is
* 4/pi * g_drv / |1 + j 2 pi f_LO tau|. The elements are read here by AC runs of the
* extracted top at f_LO with the LO held: the I mixer's switches off, the Q mixer's held as in
* half of its period, the PPF outputs held at the tone's common mode.

.param vcm=0.25 mode=0
Vdd vdd 0 {vdd}
Vsw vdd_sw 0 {vdd}
Vdata data 0 {vdd}
* The I mixer takes the Q phase of the LO (lo_qp, lo_qn), both low; the Q mixer lo_ip high
Vlip lo_ip 0 {vdd}
Vlin lo_in 0 0
Vlqp lo_qp 0 0
Vlqn lo_qn 0 0
Vtp tone_p 0 {vcm}
Vtn tone_n 0 {vcm}

Xdut tone_p tone_n lo_ip lo_in lo_qp lo_qn data out_p out_n vdd vdd_sw 0 bfsk_upconv
Clp out_p 0 100f
Cln out_n 0 100f

* The PPF outputs held by ideal sources, as the copies hold their levels
Vpip xdut.ppf_ip 0 {vcm}
Vpin xdut.ppf_in 0 {vcm}
Vpqp xdut.ppf_qp 0 {vcm}
Vpqn xdut.ppf_qn 0 {vcm}

* Mode 0: AC currents into the I RF nodes in antiphase, each node on 1 Gohm to the common mode
* for its DC. Mode 1: the same into the modulator's I outputs. Mode 2: the I RF nodes driven by
* +-0.5 V of AC.
Vcm cm 0 {vcm}
Rdp cm xdut.rf_ip 1g
Rdn cm xdut.rf_in 1g
Irp 0 xdut.rf_ip ac {mode == 0 ? 1 : 0}
Irn xdut.rf_in 0 ac {mode == 0 ? 1 : 0}
Imp 0 xdut.mod_ip ac {mode == 1 ? 1 : 0}
Imn xdut.mod_in 0 ac {mode == 1 ? 1 : 0}
Vgp gp 0 dc {vcm} ac {mode == 2 ? 0.5 : 0}
Vgn gn 0 dc {vcm} ac {mode == 2 ? -0.5 : 0}
Rgp gp xdut.rf_ip {mode == 2 ? 1m : 1t}
Rgn gn xdut.rf_in {mode == 2 ? 1m : 1t}

.control
set num_threads=1

* The I RF nodes' capacitance, mean of the two, as each sees the other in antiphase
ac lin 1 915meg 915meg
let y_p = 1 / v(xdut.rf_ip)
let y_n = -1 / v(xdut.rf_in)
let c_rf_ff = (imag(y_p) + imag(y_n)) / 2 / (2 * pi * 915meg) * 1e15
echo "c_rf_ff = $&c_rf_ff"
set c_rf = "$&c_rf_ff"

* The modulator's I outputs: the switch's conductance to the held PPF outputs and the node's
* own capacitance, the I mixer's switches off
alterparam mode=1
reset
ac lin 1 915meg 915meg
let y_p = 1 / v(xdut.mod_ip)
let y_n = -1 / v(xdut.mod_in)
let r_mod_ohm = 2 / (real(y_p) + real(y_n))
let c_mod_ff = (imag(y_p) + imag(y_n)) / 2 / (2 * pi * 915meg) * 1e15
echo "r_mod_ohm = $&r_mod_ohm"
echo "c_mod_ff = $&c_mod_ff"
set r_mod = "$&r_mod_ohm"
set c_mod = "$&c_mod_ff"

* The driver's gain in the top, from the I RF nodes' difference to the outputs' difference
alterparam mode=2
reset
ac lin 1 915meg 915meg
let g_drv = mag(v(out_p) - v(out_n)) / mag(v(xdut.rf_ip) - v(xdut.rf_in))
echo "g_drv = $&g_drv"

* The hand values, from the three runs' figures. An element out of its range (a net that the
* netlist lacks reads no capacitance or gain) prints none, and the rows then fail.
let ok = ($c_rf gt 1) and ($c_mod gt 1) and ($r_mod gt 1) and ($r_mod lt 1e6) and (g_drv gt 1e-2)
if ok
  let tau_ps = $r_mod * ($c_mod + $c_rf) * 1e-3
  let rho = 1 / sqrt(1 + (2 * pi * 915meg * tau_ps * 1e-12) ^ 2)
  let y_hand_ms = 4 * 915meg * $c_rf * 1e-15 * 1e3
  let h_hand = 4 / pi * rho * g_drv
  echo "tau_ps = $&tau_ps"
  echo "rho = $&rho"
  echo "y_hand_ms = $&y_hand_ms"
  echo "h_hand = $&h_hand"
else
  echo "hand_hy: an element is out of its range, no hand value"
end
.endc
.end
