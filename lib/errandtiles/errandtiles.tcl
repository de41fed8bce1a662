# ------------------------------------------------------------------------------
# errandtiles.tcl
# Package loader and the generate entry point
# ------------------------------------------------------------------------------

namespace eval errandtiles {
    variable libdir [file dirname [file normalize [info script]]]
    variable generators {guard_ring rppd_array cmim_array mos_pair npn_pair}
}

foreach f {params order order2d writers magic core_magic guard_ring rppd_array cmim_array mos_pair npn_pair
           assemble} {
    source [file join $::errandtiles::libdir $f.tcl]
}

# ---- Entry points ------------------------------------------------------------

# Every parameter is parsed before anything is drawn, and the three views are written into a
# stage first. An error removes the stage, so no view of the cell is left behind.
proc errandtiles::generate {gen params outdir} {
    set p [parse $gen $params]
    need_magic
    set name [dict get $p name]
    set stage [stage_dir $outdir $name]
    if {[catch {
        set views [${gen}::draw $p]
        set files [list [write_layout $stage $name [dict get $views layout]]]
        set spice [spice_text $gen $params $name [dict get $views ports] [dict get $views spice]]
        write_file [file join $stage $name.spice] $spice
        write_file [file join $stage $name.sym] \
            [sym_text $gen $params $name [dict get $views ports] $spice]
        lappend files $name.spice $name.sym
        commit_views $stage $outdir $name $files
    } err opts]} {
        file delete -force $stage
        return -options $opts $err
    }
    return $files
}

# Parameters of one cell, checked by its generator
proc errandtiles::parse {gen params} {
    variable generators
    if {$gen ni $generators} {
        error "errandtiles: '$gen' is not a generator (known: [join $generators {, }])" {} \
            [list ERRANDTILES PARAM generator]
    }
    return [${gen}::parse $params]
}

# Ports of a parsed cell; a lone guard ring's come from its drawing alone
proc errandtiles::ports {gen p} {
    if {[info commands ::errandtiles::${gen}::ports] eq ""} { return {} }
    return [${gen}::ports $p]
}

package provide errandtiles 0.1
