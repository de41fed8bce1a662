npn_match: offset of the diode-connected npn13G2 pair npn_ref
* Each side of the extracted npn_ref (cross-quad, two Nx=1 devices a side, emitters split) is
* diode-connected, its base on its collector, and fed 100 uA from the supply {vdd}; emitters and
* the ptap ring at ground, the ntap ring on {vdd}. vbe_offset_mv = Vbe_A - Vbe_B.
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
