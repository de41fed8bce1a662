# ------------------------------------------------------------------------------
# list.tcl
# Cell lists of the parameter files for the Makefile
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] lib errandtiles errandtiles.tcl]

lassign $argv what
foreach f [lrange $argv 1 end] {
    set h [open $f]
    set lines [split [read $h] \n]
    close $h
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        # Parsed in pure Tcl, nothing drawn. A bad line fails here as it does in the build.
        set gen [lindex $line 0]
        set p [errandtiles::${gen}::parse [lrange $line 1 end]]
        switch -- $what {
            rings {
                # Names of the guard_ring cells
                if {$gen eq "guard_ring"} { puts [dict get $p name] }
            }
            guards {
                # name:gds or name:mag for the cells whose devices need a ring or that are
                # rings; name:none for the capacitor arrays, which hold neither
                set kind [switch -- $gen {
                    guard_ring { expr {"mag"} }
                    cmim_array { expr {"none"} }
                    default    { expr {"gds"} }
                }]
                puts "[dict get $p name]:$kind"
            }
            centroids {
                # name:cc, cc 1 or 0 as drawn, or one for a single device
                set n [switch -- $gen {
                    rppd_array { dict get $p resistors }
                    mos_pair   { llength [dict get $p counts] }
                    npn_pair   { expr {2} }
                    default    { expr {0} }
                }]
                if {$n == 0} continue
                puts "[dict get $p name]:[expr {$n < 2 ? "one" : [dict get $p cc]}]"
            }
            default { error "cells/list.tcl: rings, guards or centroids, not '$what'" }
        }
    }
}
