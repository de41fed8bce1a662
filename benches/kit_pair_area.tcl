# ------------------------------------------------------------------------------
# kit_pair_area.tcl
# Kit-drawn nmos and pmos for the area comparison
# ------------------------------------------------------------------------------

# Run in Magic with the kit's magicrc and KIT_AREA_GDS naming the output folder.
if {![info exists env(KIT_AREA_GDS)]} { puts stderr "kit_pair_area: set KIT_AREA_GDS"; exit 1 }

# One device each, w=2u l=1u nf=2, kit guard ring on
foreach type {nmos pmos} {
    load kit_$type -silent
    box values 0 0 0 0
    set p [dict merge [sg13g2::sg13_lv_${type}_defaults] {w 2 l 1 nf 2 guard 1}]
    sg13g2::sg13_lv_${type}_draw $p
    gds write [file join $env(KIT_AREA_GDS) kit_$type.gds]
}

exit 0
