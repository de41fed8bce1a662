# errandtiles: Magic layout generators of matched analog primitives for IHP SG13G2.
# package require errandtiles, inside Magic with the kit's magicrc loaded.

namespace eval errandtiles {
    variable libdir [file dirname [file normalize [info script]]]
    variable generators {guard_ring rppd_array cmim_array mos_pair npn_pair}
}

foreach f {params order order2d writers magic kitcore guard_ring rppd_array cmim_array mos_pair npn_pair} {
    source [file join $::errandtiles::libdir $f.tcl]
}

# Run one generator: parse every parameter first (nothing drawn on a bad one), draw, write the
# three views into a stage and move them into outdir. On any error the stage is removed and the
# error goes on to the caller, so no view of the cell is left behind.
#   gen: a generator name; params: key value pairs as strings, name among them.
# Returns the list of files written.
proc errandtiles::generate {gen params outdir} {
    variable generators
    if {$gen ni $generators} {
        error "errandtiles: '$gen' is not a generator (known: [join $generators {, }])" {} \
            [list ERRANDTILES PARAM generator]
    }
    set p [${gen}::parse $params]
    need_magic
    set name [dict get $p name]
    set stage [stage_dir $outdir $name]
    if {[catch {
        set views [${gen}::draw $p]
        set files [list [write_layout $stage $name [dict get $views layout]]]
        write_file [file join $stage $name.spice] \
            [spice_text $gen $params $name [dict get $views ports] [dict get $views spice]]
        write_file [file join $stage $name.sym] \
            [sym_text $gen $params $name [dict get $views ports]]
        lappend files $name.spice $name.sym
        commit_views $stage $outdir $name $files
    } err opts]} {
        file delete -force $stage
        return -options $opts $err
    }
    return $files
}

# The kit cores that a cell of this generator and these parameters needs (see kitcore.tcl).
proc errandtiles::cores_of {gen params} {
    variable generators
    if {$gen ni $generators} { return {} }
    return [${gen}::cores [${gen}::parse $params]]
}

package provide errandtiles 0.1
