# Device cores drawn by the kit's KLayout PCells, for what Magic's own generators cannot give:
# an rppd body needs EXTBlock (111/0) in the GDS, which Magic's GDS output leaves out. A core is
# made once a size (klayout -zz with lib/errandtiles/kit_core.py), cached, and read into Magic
# with `gds readonly true`, so its layers go unchanged into every GDS that holds it.

namespace eval errandtiles {
    variable cores_loaded [dict create]
}

proc errandtiles::cache_dir {} {
    if {[info exists ::env(ERRANDTILES_CACHE)] && $::env(ERRANDTILES_CACHE) ne ""} {
        set d $::env(ERRANDTILES_CACHE)
    } else {
        set d [file join [file dirname [file dirname $::errandtiles::libdir]] build cores]
    }
    file mkdir $d
    return [file normalize $d]
}

# Make, in one KLayout run, every core of the list that the cache lacks.
#   cores: a list of {kind cell pcell_params}, pcell_params a dict of PCell parameter strings.
proc errandtiles::make_cores {cores} {
    set dir [cache_dir]
    set req {}
    # A cached core older than the script that draws cores is drawn again.
    set script_time [file mtime [file join $::errandtiles::libdir kit_core.py]]
    foreach c $cores {
        lassign $c kind cell pp
        set gds [file join $dir $cell.gds]
        if {[file exists $gds] && [file exists [file join $dir $cell.tcl]]
            && [file mtime $gds] >= $script_time} continue
        set words [list $kind $cell $gds]
        dict for {k v} $pp { lappend words $k=$v }
        lappend req [join $words " "]
    }
    if {![llength $req]} return
    if {![info exists ::env(PDK_ROOT)]} { error "errandtiles: PDK_ROOT is not set" }
    set rf [file join $dir .request[pid]]
    set f [open $rf w]; puts $f [join [lsort -unique $req] \n]; close $f
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    set failed [catch {exec klayout -zz -rd request=$rf \
                           -r [file join $::errandtiles::libdir kit_core.py] 2>@1} msg]
    file delete $rf
    if {$failed} { error "errandtiles: the kit's PCells failed: $msg" }
}

# The core cell of a kit PCell, in Magic memory; returns {cellname meta}, meta a dict of
# measured boxes in nm (see kit_core.py).
proc errandtiles::kit_core {kind cell pcell_params} {
    variable cores_loaded
    if {[dict exists $cores_loaded $cell]} { return [list $cell [dict get $cores_loaded $cell]] }
    make_cores [list [list $kind $cell $pcell_params]]
    set dir [cache_dir]
    set gds [file join $dir $cell.gds]
    set tcl [file join $dir $cell.tcl]
    if {![file exists $gds] || ![file exists $tcl]} { error "errandtiles: no core $cell was written" }
    set f [open $tcl]
    set meta [dict create]
    foreach line [split [read $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set meta [lindex $line 0] [lindex $line 1]
    }
    close $f
    gds readonly true
    gds rescale false
    gds read $gds
    dict set cores_loaded $cell $meta
    return [list $cell $meta]
}
