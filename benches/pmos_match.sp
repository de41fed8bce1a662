pmos_match: offset of the diode-connected sg13_lv_pmos pair pmos_ref
* Each device of the extracted pmos_ref (w=4u l=1u in 2 fingers, ABBA, dummies) is
* diode-connected, its gate on its drain, 10 uA drawn from the drain to ground; source and bulk
* (the n-well ring) on the supply {vdd}. vos_mv = Vsg_A - Vsg_B = V(d_b) - V(d_a).
Xdut d_a d_a d_b d_b vdd vdd pmos_ref
Vdd vdd 0 {vdd}
Ia d_a 0 10u
Ib d_b 0 10u
.control
set num_threads=1
op
let vos_mv = (v(d_b) - v(d_a)) * 1000
let vsg_a_mv = (v(vdd) - v(d_a)) * 1000
echo "vos_mv = $&vos_mv"
echo "vsg_a_mv = $&vsg_a_mv"
.endc
.end
