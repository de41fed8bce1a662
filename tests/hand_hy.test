# ------------------------------------------------------------------------------
# hand_hy.test
# The hand values of the short form's H and Y on a stand-in of known elements
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# benches/hand_hy.sp on the stand-in with the given parameters (and string edits of the
# stand-in); returns the "name = number" lines as a dict, with refused = 1 when the deck
# printed its own refusal of the hand values
proc hand_run {dir params {edits {}}} {
    set f [open [file join $::root benches hand_hy.sp]]
    set bench [read $f]
    close $f
    set f [open [file join $::root tests cases hand_hy standin.spice]]
    set standin [string map $edits [read $f]]
    close $f
    set f [open [file join $dir standin.spice] w]; puts $f $standin; close $f
    set lines [split $bench \n]
    set deck [join [concat [lrange $lines 0 0] [list ".param vdd=1.2 $params" ".include standin.spice"] \
        [lrange $lines 1 end]] \n]
    set f [open [file join $dir run.sp] w]; puts $f $deck; close $f
    catch {exec sh -c "cd '$dir' && ngspice -b run.sp" 2>@1} out
    set vals [dict create]
    foreach {-> k v} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $out] { dict set vals $k $v }
    dict set vals refused [regexp -line {^hand_hy: an element is out of its range} $out]
    return $vals
}

proc close_rel {a b tol} { expr {abs($a / $b - 1) <= $tol} }

# The hand values of the elements: 4 f C_rf, and 4/pi g / |1 + j 2 pi f tau|
proc expected {crp crn cmp cmn rmod g} {
    set pi [expr {acos(-1)}]
    set crf [expr {($crp + $crn) / 2.0}]
    set tau [expr {$rmod * (($cmp + $cmn) / 2.0 + $crf)}]
    set rho [expr {1 / sqrt(1 + pow(2 * $pi * 915e6 * $tau, 2))}]
    list [expr {4 * 915e6 * $crf * 1e3}] [expr {4 / $pi * $rho * $g}]
}

# Unequal capacitances of the two outputs, in both orders
foreach {id crp crn cmp cmn} {
    p-larger 160f 140f 220f 180f
    n-larger 140f 160f 180f 220f
} {
    test elements-$id "the bench reads the stand-in's elements and its hand values ($id)" -body {
        set v [hand_run [scratch hand-hy-$id] "crp=$crp crn=$crn cmp=$cmp cmn=$cmn rmod=250 gdrv=3"]
        lassign [expected 160e-15 140e-15 220e-15 180e-15 250 3] y h
        list [format %.1f [dict get $v c_rf_ff]] [format %.1f [dict get $v c_mod_ff]] \
            [format %.1f [dict get $v r_mod_ohm]] [format %.3f [dict get $v g_drv]] \
            [close_rel [dict get $v y_hand_ms] $y 1e-4] [close_rel [dict get $v h_hand] $h 1e-4]
    } -result {150.0 200.0 250.0 3.000 1 1}
}

test elements-factor {a load twice as large reads a hand load twice as large and a slower settling} -body {
    set a [hand_run [scratch hand-hy-one] "crp=150f crn=150f cmp=200f cmn=200f rmod=250 gdrv=3"]
    set b [hand_run [scratch hand-hy-two] "crp=300f crn=300f cmp=200f cmn=200f rmod=250 gdrv=3"]
    list [format %.3f [expr {[dict get $b y_hand_ms] / [dict get $a y_hand_ms]}]] \
        [expr {[dict get $b rho] < [dict get $a rho]}]
} -result {2.000 1}

# The deck runs through and refuses: an absence of values from a crash would not pass
test elements-missing-net {a top without the I RF nodes reads no RF capacitance and prints no hand value} -body {
    set v [hand_run [scratch hand-hy-nonet] "crp=150f crn=150f cmp=200f cmn=200f rmod=250 gdrv=3" \
        {rf_ip rf_a rf_in rf_b}]
    list [expr {abs([dict get $v c_rf_ff]) < 1}] [dict exists $v y_hand_ms] [dict exists $v h_hand] \
        [dict get $v refused]
} -result {1 0 0 1}

test elements-no-gain {a top whose outputs do not follow the RF nodes prints no hand value} -body {
    set v [hand_run [scratch hand-hy-nogain] "crp=150f crn=150f cmp=200f cmn=200f rmod=250 gdrv=0"]
    list [format %.1f [dict get $v c_rf_ff]] [dict exists $v y_hand_ms] [dict exists $v h_hand] \
        [dict get $v refused]
} -result {150.0 0 0 1}

test elements-accepted {a whole stand-in is not refused} -body {
    dict get [hand_run [scratch hand-hy-whole] "crp=150f crn=150f cmp=200f cmn=200f rmod=250 gdrv=3"] refused
} -result 0

cleanupTests
