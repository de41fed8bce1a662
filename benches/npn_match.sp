npn_match: offset of the diode-connected npn13G2 pair npn_ref
* ------------------------------------------------------------------------------
* npn_match.sp
* Vbe offset of the npn_ref pair
* ------------------------------------------------------------------------------

* Both sides diode-connected at 100 uA, ntap ring on vdd
Xdut c_a c_a 0 c_b c_b 0 0 vdd npn_ref
Vdd vdd 0 {vdd}
Ia vdd c_a 100u
Ib vdd c_b 100u

.control
set num_threads=1
op
let vbe_offset_mv = (v(c_a) - v(c_b)) * 1000
let vbe_a_mv = v(c_a) * 1000
echo "vbe_offset_mv = $&vbe_offset_mv"
echo "vbe_a_mv = $&vbe_a_mv"
.endc
.end
