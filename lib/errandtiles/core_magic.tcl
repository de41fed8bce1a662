# ------------------------------------------------------------------------------
# core_magic.tcl
# Kit PCell cores, cached and read into Magic
# ------------------------------------------------------------------------------

namespace eval errandtiles {
    variable cores_loaded [dict create]
}

# ---- Cache -------------------------------------------------------------------

proc errandtiles::cache_dir {} {
    if {[info exists ::env(ERRANDTILES_CACHE)] && $::env(ERRANDTILES_CACHE) ne ""} {
        set d $::env(ERRANDTILES_CACHE)
    } else {
        set d [file join [file dirname [file dirname $::errandtiles::libdir]] build cores]
    }
    file mkdir $d
    return [file normalize $d]
}

# Missing cores, all in one KLayout run
proc errandtiles::make_cores {cores} {
    set dir [cache_dir]
    set req {}
    # A cached core older than core_klayout.py is drawn again.
    set script_time [file mtime [file join $::errandtiles::libdir core_klayout.py]]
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
                           -r [file join $::errandtiles::libdir core_klayout.py] 2>@1} msg]
    file delete $rf
    if {$failed} { error "errandtiles: the kit's PCells failed: $msg" }
}

# ---- Loading -----------------------------------------------------------------

# Core cell and its measured boxes (nm)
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
    # The cores come from the kit's KLayout PCells because Magic's GDS output leaves out layers
    # such as EXTBlock (111/0). Read-only, the core's layers go unchanged into every GDS.
    gds readonly true
    gds rescale false
    gds read $gds
    dict set cores_loaded $cell $meta
    return [list $cell $meta]
}
