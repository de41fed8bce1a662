# Runs every tests/*.test file with tcltest in this tclsh; the generator tests start Magic through
# bin/errandtiles. Exits 1 when any test failed. Prints tcltest's total line, which tests/run reads.
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set ::tcltest::failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::tcltest::failed [expr {$numTests(Failed) > 0}]
}
runAllTests
exit $::tcltest::failed
