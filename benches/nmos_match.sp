nmos_match: offset of the diode-connected sg13_lv_nmos pair nmos_ref
* ------------------------------------------------------------------------------
* nmos_match.sp
* Offset of the nmos_ref pair
* ------------------------------------------------------------------------------

* Both devices diode-connected at 10 uA
Xdut d_a d_a d_b d_b 0 0 nmos_ref
Vdd vdd 0 {vdd}
Ia vdd d_a 10u
Ib vdd d_b 10u

.control
set num_threads=1
op
let vos_mv = (v(d_a) - v(d_b)) * 1000
let vgs_a_mv = v(d_a) * 1000
echo "vos_mv = $&vos_mv"
echo "vgs_a_mv = $&vgs_a_mv"
.endc
.end
