pmos_match: offset of the diode-connected sg13_lv_pmos pair pmos_ref
* ------------------------------------------------------------------------------
* pmos_match.sp
* Offset of the pmos_ref pair
* ------------------------------------------------------------------------------

* Both devices diode-connected, 10 uA drawn to ground
Xdut d_a d_a d_b d_b vdd vdd pmos_ref
Vdd vdd 0 {vdd}
Ia d_a 0 10u
Ib d_b 0 10u

.control
set num_threads=1
op
* Vsg_A - Vsg_B is V(d_b) - V(d_a)
let vos_mv = (v(d_b) - v(d_a)) * 1000
let vsg_a_mv = (v(vdd) - v(d_a)) * 1000
echo "vos_mv = $&vos_mv"
echo "vsg_a_mv = $&vsg_a_mv"
.endc
.end
