# ------------------------------------------------------------------------------
# all.tcl
# tcltest driver for every test file
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# Exit status 1 on any failed test
set ::tcltest::failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::tcltest::failed [expr {$numTests(Failed) > 0}]
}

# tests/run reads the total line printed here.
runAllTests
exit $::tcltest::failed
