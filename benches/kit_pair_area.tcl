# The pair drawn the kit's way, to set against mos_pair: one sg13_lv_nmos and one sg13_lv_pmos,
# w=2u a finger, 2 fingers, l=1u, each drawn by the kit's Magic proc with its own guard ring on,
# written as GDS into the folder KIT_AREA_GDS (kit_nmos.gds, kit_pmos.gds). Two such devices,
# each in its own ring, are the pair. benches/kit_pair_area.py measures them.
# Run: KIT_AREA_GDS=DIR magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc benches/kit_pair_area.tcl
if {![info exists env(KIT_AREA_GDS)]} { puts stderr "kit_pair_area: set KIT_AREA_GDS"; exit 1 }
foreach type {nmos pmos} {
    load kit_$type -silent
    box values 0 0 0 0
    set p [dict merge [sg13g2::sg13_lv_${type}_defaults] {w 2 l 1 nf 2 guard 1}]
    sg13g2::sg13_lv_${type}_draw $p
    gds write [file join $env(KIT_AREA_GDS) kit_$type.gds]
}
exit 0
