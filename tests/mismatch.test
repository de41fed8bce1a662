# ------------------------------------------------------------------------------
# mismatch.test
# Tests of studies/mismatch/view.py
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set view [file join $::root studies mismatch view.py]

# A run log printing the figures; phase2 given, the rest fixed
proc run_log {dir phase2 {drop ""} {extra ""}} {
    file mkdir $dir
    set h [open [file join $dir run.log] w]
    puts $h "Circuit: mismatch"
    foreach {k v} [list phase2_err_deg $phase2 amp2_imbalance_db 0.01 irr2_db 40 \
                       phase1_err_deg 0.1 amp1_imbalance_db 0.02 irr1_db 50] {
        if {$k ne $drop} { puts $h "$k = $v" }
    }
    foreach stages {1 2} {
        foreach v {15 20 25 50 25 20 15} { puts $h "irr${stages}_shift_db = $v" }
    }
    if {$extra ne ""} { puts $h $extra }
    close $h
}

# Runs of one corner with the given phase errors
proc runs_of {name phases args} {
    set d [scratch mismatch-$name]
    set n 0
    foreach p $phases {
        incr n
        run_log [file join $d tt_sample_$n] $p {*}$args
    }
    return $d
}

proc view {args} {
    set status [catch {exec python3 $::view {*}$args 2>@1} out opts]
    set code [expr {$status ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set lines [lsearch -all -inline -not [split [string trim $out] \n] {child process exited abnormally}]
    return [list $code $lines]
}

# ---- Statistics of a known set -----------------------------------------------------

test stats-exact {mean and sample sigma of 1, 2, 3, 4 deg are 2.5 and 1.29099} -body {
    set d [runs_of known {1 2 3 4}]
    view collect $d tt 4 $d/runs.csv
    lassign [view stats $d/runs.csv] code lines
    list $code [lsearch -inline $lines phase2_err_deg,*]
} -result {0 phase2_err_deg,4,2.5,1.29099,1,4}

test stats-order {the same set in the other order gives the same figures} -body {
    set d [runs_of known_rev {4 3 2 1}]
    view collect $d tt 4 $d/runs.csv
    lindex [view stats $d/runs.csv] 1 1
} -result {phase2_err_deg,4,2.5,1.29099,1,4}

test nominal-shift {the run without mismatch gives the seven shift points of each variant} -body {
    set d [scratch mismatch-nominal]
    run_log [file join $d tt] -1.1
    view nominal $d tt $d/nominal.csv
    set h [open $d/nominal.csv]; set rows [split [string trim [read $h]] \n]; close $h
    list [llength $rows] [lindex $rows 1] [lindex $rows 4]
} -result {8 -30,15.0,15.0 0,50.0,50.0}

# ---- Inputs that cannot be judged ----------------------------------------------------

test missing-run {one run fewer than asked fails} -body {
    set d [runs_of short {1 2 3}]
    view collect $d tt 4 $d/runs.csv
} -match glob -result {2 {{ERROR 3 runs of tt under * not 4}}}

test missing-figure {a run without one figure fails} -body {
    set d [runs_of nofig {1 2} irr1_db]
    view collect $d tt 2 $d/runs.csv
} -match glob -result {2 {{ERROR * lacks irr1_db}}}

test garbled-value {a figure that is no number fails} -body {
    set d [runs_of garbled {1 x2}]
    view collect $d tt 2 $d/runs.csv
} -match glob -result {2 {{ERROR *: phase2_err_deg = x2 is not a number}}}

test doubled-figure {a figure printed twice in one run fails} -body {
    set d [runs_of twice {1 2} "" "irr2_db = 41"]
    view collect $d tt 2 $d/runs.csv
} -match glob -result {2 {{ERROR * prints irr2_db twice}}}

test missing-log {a run folder without its log fails} -body {
    set d [runs_of nolog {1 2}]
    file delete [file join $d tt_sample_2 run.log]
    view collect $d tt 2 $d/runs.csv
} -match glob -result {2 {{ERROR no run log *}}}

test missing-table {statistics of a missing table fail} -body {
    view stats [file join [scratch mismatch-none] none.csv]
} -match glob -result {2 {{ERROR no table *}}}

# ---- The sample-size spread ------------------------------------------------------

test ratio-bounds {the 95 % spread of a 100-run sigma over a 40-run one, fixed seed} -body {
    exec python3 -c "import sys; sys.path.insert(0, '[file dirname $::view]'); import view; print('%.2f %.2f' % view.sigma_ratio_bounds(100, 40))"
} -result {0.78 1.32}

cleanupTests
