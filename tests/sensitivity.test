# ------------------------------------------------------------------------------
# sensitivity.test
# Tests of studies/sensitivity/compare.py
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set compare [file join $::root studies sensitivity compare.py]
set cases [scratch sensitivity-cases]

# Closed forms from compare.py itself, rounded
proc closed {what dphi {da 0}} {
    exec python3 -c "import sys; sys.path.insert(0, '[file dirname $::compare]'); import compare; print('%.6f' % compare.$what\($dphi, $da\))"
}

# A points file: one {iq dphi da verr image} a line
proc points_file {name points} {
    set path [file join $::cases $name]
    set h [open $path w]
    foreach p $points {
        lassign $p iq dphi da verr image
        puts $h "point iq_err_deg=$iq dphi_deg=$dphi da=$da verr_rms=$verr image_db=$image"
    }
    close $h
    return $path
}

# The four points of the short form at the closed forms, with one of them replaced
proc short_points {args} {
    set pts [list \
        [list 90 45 0 [closed verr_rms 45] 0] \
        [list 180 90 0 [closed verr_rms 90] 90] \
        [list 360 180 0 [closed verr_rms 180] -170] \
        [list 3 1.5 0 [closed verr_rms 1.5] [closed image_db 1.5]]]
    foreach {k p} $args { lset pts $k $p }
    return $pts
}

# Run the comparison, return {exit-code last-line}
proc cmp {path} {
    set status [catch {exec python3 $::compare $path 2>@1} out opts]
    set code [expr {$status ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set lines [lsearch -all -inline -not [split [string trim $out] \n] {child process exited abnormally}]
    return [list $code [lindex $lines end]]
}

# ---- Closed forms --------------------------------------------------------------

test closed-points {equation 3.10 at dphi 45, 90 and 180 deg, unit amplitudes, da 0} -body {
    lmap d {45 90 180} { format %.3f [closed verr_rms $d] }
} -result {0.541 1.000 1.414}

test closed-image {the image ratio at 3 deg of I/Q error (dphi 1.5 deg) is tan(1.5 deg)} -body {
    list [format %.1f [closed image_db 1.5]] \
        [format %.4f [expr {abs([closed image_db 1.5] - 20 * log10(tan(1.5 * acos(-1) / 180)))}]]
} -result {-31.6 0.0000}

test closed-image-amplitude {with da the image ratio follows (1 + g^2 -/+ 2 g cos 2dphi)} -body {
    # g = 1.1, dphi 0: ((1 - 1.1)^2) / ((1 + 1.1)^2)
    format %.3f [expr {abs([closed image_db 0 0.1] - 20 * log10(0.1 / 2.1))}]
} -result 0.000

# ---- Bounds ----------------------------------------------------------------------

test exact-passes {the short form's points at the closed forms pass} -body {
    cmp [points_file exact.txt [short_points]]
} -result {0 {compare: 4 points, 0 outside}}

test verr-inside {V_ERR,rms 0.9 % high at dphi 45 deg passes} -body {
    set v [expr {[closed verr_rms 45] * 1.009}]
    lindex [cmp [points_file verr_in.txt [short_points 0 [list 90 45 0 $v 0]]]] 0
} -result 0

test verr-past {V_ERR,rms 1.1 % high at dphi 45 deg fails} -body {
    set v [expr {[closed verr_rms 45] * 1.011}]
    cmp [points_file verr_out.txt [short_points 0 [list 90 45 0 $v 0]]]
} -result {1 {compare: 4 points, 1 outside}}

test verr-past-low {V_ERR,rms 1.1 % low at dphi 180 deg fails} -body {
    set v [expr {[closed verr_rms 180] * 0.989}]
    lindex [cmp [points_file verr_low.txt [short_points 2 [list 360 180 0 $v -170]]]] 0
} -result 1

test image-inside {the 3 deg image ratio 0.19 dB off passes} -body {
    set i [expr {[closed image_db 1.5] + 0.19}]
    lindex [cmp [points_file image_in.txt [short_points 3 [list 3 1.5 0 [closed verr_rms 1.5] $i]]]] 0
} -result 0

test image-past {the 3 deg image ratio 0.21 dB off fails, both signs} -body {
    set out {}
    foreach s {1 -1} {
        set i [expr {[closed image_db 1.5] + $s * 0.21}]
        lappend out [lindex [cmp [points_file image_out$s.txt [short_points 3 [list 3 1.5 0 [closed verr_rms 1.5] $i]]]] 0]
    }
    set out
} -result {1 1}

# DR12: a factor of 2 lost in the phase axis
test factor2-label {a point labelled with dphi as its I/Q error fails} -body {
    lindex [cmp [points_file f2_label.txt [short_points 0 [list 45 45 0 [closed verr_rms 45] 0]]]] 0
} -result 1

test factor2-value {a point simulated at dphi = its I/Q error (the value of dphi 90 at dphi 45) fails} -body {
    lindex [cmp [points_file f2_value.txt [short_points 0 [list 90 45 0 [closed verr_rms 90] 0]]]] 0
} -result 1

test factor2-image {the image ratio of 3 deg read at dphi 3 deg fails} -body {
    lindex [cmp [points_file f2_image.txt [short_points 3 [list 3 1.5 0 [closed verr_rms 1.5] [closed image_db 3]]]]] 0
} -result 1

# ---- Inputs that cannot be judged ------------------------------------------------

test missing-file {a missing points file cannot be judged} -body {
    cmp [file join $cases none.txt]
} -match glob -result {2 {ERROR cannot read*}}

test empty-file {an empty points file cannot be judged} -body {
    cmp [points_file empty.txt {}]
} -match glob -result {2 {ERROR * holds no point}}

test garbled-line {a garbled line cannot be judged} -body {
    set path [points_file garbled.txt [short_points]]
    set h [open $path a]; puts $h "point iq_err_deg=3 dphi_deg=1.5 da=0 verr_rms=0.0185"; close $h
    cmp $path
} -match glob -result {2 {ERROR *garbled.txt:5: not a point line}}

test not-a-number {a value that is no number cannot be judged} -body {
    cmp [points_file nan.txt [short_points 1 [list 180 90 0 one 90]]]
} -match glob -result {2 {ERROR *nan.txt:2: not a number}}

test required-missing {a short form without the 3 deg point cannot be judged} -body {
    cmp [points_file three.txt [lrange [short_points] 0 2]]
} -match glob -result {2 {ERROR no point at dphi 1.5 deg*}}

cleanupTests
