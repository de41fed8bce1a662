# ------------------------------------------------------------------------------
# common.tcl
# Paths and helpers shared by the test files
# ------------------------------------------------------------------------------

# Project root and library
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $::root lib]
source [file join $::root lib errandtiles params.tcl]
source [file join $::root lib errandtiles order.tcl]

# Empty scratch folder under build/tests
proc scratch {name} {
    set d [file join $::root build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Run bin/errandtiles, return {status output}
proc errandtiles_run {args} {
    set status [catch {exec [file join $::root bin errandtiles] {*}$args 2>@1} out]
    return [list [expr {$status ? 1 : 0}] $out]
}

# Recursive listing of a folder. Hidden entries are listed too, because a leftover stage
# folder is hidden.
proc files_in {dir {prefix ""}} {
    set out {}
    foreach e [glob -nocomplain -tails -directory $dir * .*] {
        if {$e in {. ..}} continue
        lappend out $prefix$e
        if {[file isdirectory [file join $dir $e]]} {
            lappend out {*}[files_in [file join $dir $e] $prefix$e/]
        }
    }
    lsort $out
}
