# Shared by the test files: paths, a scratch folder a test, and a runner of bin/errandtiles.
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $::root lib]
source [file join $::root lib errandtiles params.tcl]
source [file join $::root lib errandtiles order.tcl]

# A new empty folder under build/tests for one test.
proc scratch {name} {
    set d [file join $::root build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Run bin/errandtiles; returns {status output}.
proc errandtiles_run {args} {
    set status [catch {exec [file join $::root bin errandtiles] {*}$args 2>@1} out]
    return [list [expr {$status ? 1 : 0}] $out]
}

# Files and folders in a folder, hidden ones too (a leftover stage is a hidden folder), with
# what those folders hold.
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
