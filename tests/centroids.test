# ------------------------------------------------------------------------------
# centroids.test
# Tests of checks/centroids.py
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# Synthetic layouts
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set cases [scratch centroid-cases]
exec $py [file join $::root tests cases centroids make_cases.py] $cases

# Run the check, return {exit-code last-line}
proc centroids {path args} {
    set status [catch {exec $::py [file join $::root checks centroids.py] $path {*}$args 2>@1} out opts]
    set code [expr {$status ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set lines [lsearch -all -inline -not [split [string trim $out] \n] {child process exited abnormally}]
    return [list $code [lindex $lines end]]
}

# Largest x difference (um) of a result line
proc dx_of {line} {
    regexp {dx ([0-9.]+) um} $line -> dx
    return $dx
}

# ---- Synthetic cases ---------------------------------------------------------

test symmetric {a symmetric ABBA passes with no difference} -body {
    lassign [centroids $cases/abba.gds] code line
    list $code [dx_of $line]
} -result {0 0.0000}

test moved-step {one finger moved one 5 nm grid step (2.5 nm of centroid) fails: just past the limit} -body {
    lassign [centroids $cases/abba_move5.gds] code line
    list $code [dx_of $line]
} -result {1 0.0025}

test moved-dbu {one finger moved 1 nm (0.5 nm of centroid) passes: just inside the limit} -body {
    lassign [centroids $cases/abba_move1.gds] code line
    list $code [dx_of $line]
} -result {0 0.0005}

test both-orders {the moved case with the device names swapped gives the same verdict and offset} -body {
    lassign [centroids $cases/abba_move5.gds] c1 l1
    lassign [centroids $cases/abba_swapped.gds] c2 l2
    list $c1 $c2 [expr {[dx_of $l1] == [dx_of $l2]}]
} -result {1 1 1}

test worst-both-orders {three devices: the largest difference is the same whichever name the worst pair has} -body {
    lassign [centroids $cases/abc_worst_last.gds] c1 l1
    lassign [centroids $cases/abc_worst_first.gds] c2 l2
    list $c1 $c2 [dx_of $l1] [dx_of $l2]
} -result {1 1 1.9950 1.9950}

test not-cc {AABB fails, with its offset in microns} -body {
    lassign [centroids $cases/aabb.gds] code line
    list $code [dx_of $line]
} -result {1 2.0000}

test rppd-symmetric {rppd bodies: a symmetric chain pair passes; dummies on bn are left out} -body {
    lassign [centroids $cases/rppd_abba.gds] code line
    list $code [string match {*2 devices by rppd body area*a1-a2 vs b1-b2*} $line]
} -result {0 1}

test rppd-moved {rppd bodies: one body moved one grid step fails} -body {
    lassign [centroids $cases/rppd_move5.gds] code line
    list $code [dx_of $line]
} -result {1 0.0025}

test npn-quad {npn emitters: a symmetric cross-quad passes} -body {
    lassign [centroids $cases/npn_quad.gds] code line
    list $code [string match {*2 devices by emitter area*} $line] [dx_of $line]
} -result {0 1 0.0000}

test npn-moved {npn emitters: one emitter moved one grid step fails} -body {
    lassign [centroids $cases/npn_move5.gds] code line
    list $code [dx_of $line]
} -result {1 0.0025}

# ---- Built npn cells ---------------------------------------------------------

test built-npn-ref {the built npn_ref passes} -body {
    lindex [centroids [file join $::root build cells npn_ref.gds]] 0
} -result 0

# One core pitch apart, the 6.70 um core frame plus the 0.60 um gap
test built-npn-single {the built npn_single (one a side, cc 0) is reported with an offset of 7.3 um} -body {
    lassign [centroids [file join $::root build cells npn_single.gds] --report] code line
    list $code [dx_of $line]
} -result {0 7.3000}

# ---- Errors and --report -----------------------------------------------------

test unnamed {a gate on a net without a name can't be judged: error} -body {
    lassign [centroids $cases/unnamed.gds] code line
    list $code [string match {ERROR*a net without a name*} $line]
} -result {2 1}

test single {one device only can't be judged: error} -body {
    lindex [centroids $cases/single.gds] 0
} -result 2

test empty {a layout with no device: error} -body {
    lindex [centroids $cases/empty.gds] 0
} -result 2

test garbled {a garbled layout: error} -body {
    lassign [centroids $cases/garbled.gds] code line
    list $code [string match {ERROR*cannot read*} $line]
} -result {2 1}

test missing {a missing layout: error} -body {
    lassign [centroids $cases/none.gds] code line
    list $code [string match {ERROR*no layout*} $line]
} -result {2 1}

# -I -S leave out site-packages, where klayout is installed
test no-klayout {a Python without klayout.db can't run the check: error} -body {
    set lacks [catch {exec $py -I -S -c "import klayout.db" 2>@1}]
    set status [catch {exec $py -I -S [file join $::root checks centroids.py] $cases/abba.gds 2>@1} out opts]
    set code [expr {$status ? [lindex [dict get $opts -errorcode] 2] : 0}]
    list $lacks $code [string match {ERROR*no klayout.db*} [lindex [split $out \n] 0]]
} -result {1 2 1}

test report {--report prints the offset of a cell not meant to be common-centroid and exits 0} -body {
    lassign [centroids $cases/aabb.gds --report] code line
    list $code [string match {REPORT case: not common-centroid*dx 2.0000 um*} $line]
} -result {0 1}

# ---- Built nmos cells --------------------------------------------------------

test built-nmos-ref {the built nmos_ref passes} -body {
    lindex [centroids [file join $::root build cells nmos_ref.gds]] 0
} -result 0

# Two slots apart (mean slots 0.5 and 2.5) at a pitch of l + 2 x 0.19 um = 0.88 um
test built-aabb {the built nmos_aabb (cc 0) is reported with an offset of 1.76 um} -body {
    lassign [centroids [file join $::root build cells nmos_aabb.gds] --report] code line
    list $code [dx_of $line]
} -result {0 1.7600}

cleanupTests
