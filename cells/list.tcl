# Lists cells of the parameter files for the Makefile's checks, reading each line with its
# generator's own parser (pure Tcl: nothing is drawn).
#   tclsh cells/list.tcl rings FILE ...      names of the guard_ring cells (no device: the ring stand-in)
#   tclsh cells/list.tcl centroids FILE ...  "name:cc" of each rppd_array, mos_pair and npn_pair cell:
#                                            cc 1 or 0 as drawn, "one" where it has one device only
# A line that does not parse is an error, as it is for the build.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib errandtiles errandtiles.tcl]

lassign $argv what
foreach f [lrange $argv 1 end] {
    set h [open $f]
    set lines [split [read $h] \n]
    close $h
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set gen [lindex $line 0]
        set p [errandtiles::${gen}::parse [lrange $line 1 end]]
        switch -- $what {
            rings {
                if {$gen eq "guard_ring"} { puts [dict get $p name] }
            }
            centroids {
                set n [switch -- $gen {
                    rppd_array { dict get $p resistors }
                    mos_pair   { llength [dict get $p counts] }
                    npn_pair   { expr {2} }
                    default    { expr {0} }
                }]
                if {$n == 0} continue
                puts "[dict get $p name]:[expr {$n < 2 ? "one" : [dict get $p cc]}]"
            }
            default { error "cells/list.tcl: rings or centroids, not '$what'" }
        }
    }
}
