nmos_match: offset of the diode-connected sg13_lv_nmos pair nmos_ref
* Each device of the extracted nmos_ref (w=4u l=1u in 2 fingers, ABBA, dummies) is
* diode-connected, its gate on its drain, and fed 10 uA from the supply {vdd}; source and bulk
* at ground. vos_mv = Vgs_A - Vgs_B.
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
