# The area of a pair drawn the kit's way, to set against mos_pair: one sg13_lv_nmos (or pmos),
# w=2u a finger, 2 fingers, l=1u, drawn by the kit's Magic proc with its own guard ring on, its
# bounding box. Two such devices, each in its own ring, are the pair. Prints
# "kit_<type>_area_um2 = N" for one device.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc benches/kit_pair_area.tcl
foreach type {nmos pmos} {
    load kit_$type -silent
    box values 0 0 0 0
    set p [dict merge [sg13g2::sg13_lv_${type}_defaults] {w 2 l 1 nf 2 guard 1}]
    sg13g2::sg13_lv_${type}_draw $p
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    puts stderr [format "kit_%s_area_um2 = %.3f" $type [expr {($x1 - $x0) * ($y1 - $y0)}]]
}
exit 0
