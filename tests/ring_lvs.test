# ------------------------------------------------------------------------------
# ring_lvs.test
# Tests of checks/ring_lvs.py
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases ring_lvs]

# Fresh ring_small in a scratch folder
proc ring {dir} {
    lassign [errandtiles_run guard_ring name=ring_small type=p w=1u h=1u out=$dir] status out
    if {$status} { error $out }
}

# Run the check, return {status first-line}
proc ring_lvs {mag spice} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set status [catch {exec $py [file join $::root checks ring_lvs.py] $mag $spice ring_small 2>@1} out]
    return [list [expr {$status ? 1 : 0}] [lindex [split $out \n] 0]]
}

# Stand-in Python that leaves the file used beside it and runs the real one
proc marking_python {dir real} {
    set path [file join $dir python]
    set f [open $path w]
    puts $f "#!/bin/sh\ntouch '[file join $dir used]'\nexec '$real' \"\$@\""
    close $f
    file attributes $path -permissions 0755
    return $path
}

test good {a generated ring passes: no device, the same port} -body {
    set d [scratch ring-lvs-good]; ring $d
    ring_lvs $d/ring_small.mag $d/ring_small.spice
} -result {0 {PASS ring_small: no device on either side; ports sub}}

test renamed {a schematic whose port has another name fails} -body {
    set d [scratch ring-lvs-renamed]; ring $d
    ring_lvs $d/ring_small.mag $cases/renamed_port.spice
} -result {1 {FAIL ring_small: ports differ: schematic vss, layout sub}}

test continued {a port on a continuation line after a comment belongs to the .subckt line} -body {
    set d [scratch ring-lvs-continued]; ring $d
    ring_lvs $d/ring_small.mag $cases/continued_port.spice
} -result {0 {PASS ring_small: no device on either side; ports sub}}

test unlabelled {a layout whose port label is gone fails} -body {
    set d [scratch ring-lvs-unlabelled]; ring $d
    set f [open $d/ring_small.mag]; set t [read $f]; close $f
    file mkdir $d/cut
    set f [open $d/cut/ring_small.mag w]
    puts -nonewline $f [join [lsearch -all -inline -not -regexp [split $t \n] {^(rlabel|port) }] \n]
    close $f
    lindex [ring_lvs $d/cut/ring_small.mag $d/ring_small.spice] 0
} -result 1

test device {a schematic with a device is refused: signoff's lvs must judge it} -body {
    set d [scratch ring-lvs-device]; ring $d
    ring_lvs $d/ring_small.mag $cases/with_device.spice
} -result {1 {FAIL ring_small: the cell holds devices (schematic 1, layout 0): use signoff's lvs}}

test garbled {a garbled layout fails} -body {
    set d [scratch ring-lvs-garbled]; ring $d
    file copy $cases/garbled.mag $d/garbled.mag
    set r [ring_lvs $d/garbled.mag $d/ring_small.spice]
    list [lindex $r 0] [string match {*could not extract*format error*} [lindex $r 1]]
} -result {1 1}

test missing {a missing layout fails} -body {
    set d [scratch ring-lvs-missing]
    ring_lvs $d/none.mag $cases/renamed_port.spice
} -match glob -result {1 {FAIL ring_small: no file *none.mag}}

# ---- Python ------------------------------------------------------------------

test python-exe {the check runs with the Python of PYTHON_EXE} -setup {
    set saved [array get ::env PYTHON_EXE]
} -body {
    set d [scratch ring-lvs-python]; ring $d
    set real [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set ::env(PYTHON_EXE) [marking_python $d $real]
    list [ring_lvs $d/ring_small.mag $d/ring_small.spice] [file exists [file join $d used]]
} -cleanup {
    unset -nocomplain ::env(PYTHON_EXE)
    array set ::env $saved
} -result {{0 {PASS ring_small: no device on either side; ports sub}} 1}

test make-python-exe {make check-rings runs the check with PYTHON_EXE} -body {
    set out [exec make -n -C $::root check-rings PYTHON_EXE=/stand/in/python 2>@1]
    list [string match {*/stand/in/python checks/ring_lvs.py *} $out] \
        [string match {*python3 checks/ring_lvs.py *} $out]
} -result {1 0}

cleanupTests
