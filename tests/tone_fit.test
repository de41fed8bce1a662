# ------------------------------------------------------------------------------
# tone_fit.test
# The sideband bench's tone fit on synthetic waveforms
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set maker [file join $::root tests cases tone_fit make_case.py]
set fitter [file join $::root benches post tone_fit.py]

# A synthetic run folder, then the fit at a data value; returns {status figures}
proc fit_case {name data args} {
    set d [scratch tone-fit-$name]
    exec $::python $::maker $d {*}$args
    return [fit_dir $d $data]
}

proc fit_dir {dir data} {
    set ::env(SIGNOFF_DATA) $data
    set status [catch {exec $::python $::fitter $dir 2>@1} out]
    unset ::env(SIGNOFF_DATA)
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures $out]
}

proc figure {result name} { format %.2f [dict get [lindex $result 1] $name] }

# ---- Rejection just past the bound, both senses -------------------------------

foreach {id rejection sense data} {
    upper-under 24.9  1 1
    upper-over  25.1  1 1
    lower-under 24.9 -1 0
    lower-over  25.1 -1 0
} {
    test fit-$id "a $rejection dB case of sense $sense at data $data reads $rejection dB" -body {
        set r [fit_case $id $data $rejection $sense]
        list [lindex $r 0] [figure $r rejection_db]
    } -result [list 0 [format %.2f $rejection]]
}

test fit-swapped {the wanted tone is named from the data value, so the other sense reads negative} -body {
    set r [fit_case swapped 0 24.9 1]
    list [lindex $r 0] [figure $r rejection_db]
} -result {0 -24.90}

test fit-wanted-level {one 1 mV tone at the upper sideband reads 1 mV, at both data values' names} -body {
    set r [fit_case level 1 pure 1]
    set s [fit_dir [file join $::root build tests tone-fit-level] 0]
    list [figure $r wanted_mv] [expr {[figure $s rejection_db] < -100}] [expr {[figure $s wanted_mv] < 0.01}]
} -result {1.00 1 1}

test fit-carrier {a carrier of known level reads its ratio to the wanted tone} -body {
    set r [fit_case carrier 1 pure 1 0.0005]
    figure $r carrier_dbc
} -result [format %.2f [expr {20 * log10(0.5)}]]

test fit-ppf-phase {the PPF's I/Q phase error is the pair's own, with its sign} -body {
    set r [fit_case ppf 1 30 1]
    figure $r ppf_phase_err_deg
} -result [format %.2f [expr {2 * atan(pow(10, -1.5)) * 180 / acos(-1)}]]

test fit-second {the rejection predicted from the mixer inputs and the fourier reading agree with the fit} -body {
    set r [fit_case second 1 24.9 1]
    list [figure $r predicted_rejection_db] [expr {abs([dict get [lindex $r 1] rejection_pred_err_db]) < 0.01}] \
        [expr {abs([dict get [lindex $r 1] fourier_wanted_err_db]) < 0.05}]
} -result {24.90 1 1}

test fit-common {the pairs' common modes and the I pair's offset read their levels and phases} -body {
    # The window is the run's last 2 us of 16 points a LO period, which starts at its 7321st
    # point (36600 steps of the 2.5 us run, less 29280), a quarter tone period and a step on
    set r [fit_case common 1 30 1]
    lmap name {ppf_ci_mv ppf_ci_deg ppf_cq_mv ppf_cq_deg ppf_i_dc_mv ppf_q_dc_mv} {figure $r $name}
} -result [list 0.40 [format %.2f [expr {0.5 * 180 / acos(-1) + 360 * 500e3 * 7321 / (915e6 * 16)}]] 0.20 \
               [format %.2f [expr {-1.0 * 180 / acos(-1) + 360 * 500e3 * 7321 / (915e6 * 16)}]] -2.50 0.00]

# ---- Inputs that must fail ----------------------------------------------------

test fit-missing {no waveform file is an error, not a figure} -body {
    set d [scratch tone-fit-missing]
    lrange [fit_dir $d 1] 0 1
} -result {1 {}}

test fit-truncated {a waveform shorter than one window is an error} -body {
    set d [scratch tone-fit-truncated]
    exec $::python $::maker $d 25 1
    set f [open $d/sideband.dat]; set lines [split [string trim [read $f]] \n]; close $f
    set f [open $d/sideband.dat w]; puts $f [join [lrange $lines 0 20000] \n]; close $f
    set r [fit_dir $d 1]
    list [lindex $r 0] [string match {*fewer than*} [lindex $r 2]]
} -result {1 1}

test fit-garbled {a garbled line is an error naming the line} -body {
    set d [scratch tone-fit-garbled]
    exec $::python $::maker $d 25 1
    set f [open $d/sideband.dat a]; puts $f "1e-6 x 1e-6 0 1e-6 0 1e-6 0 1e-6 0 1e-6 0 1e-6 0"; close $f
    set r [fit_dir $d 1]
    list [lindex $r 0] [string match {*not a number*} [lindex $r 2]]
} -result {1 1}

test fit-grid {a waveform of 12 points a LO period, which folds images onto the bins, is refused} -body {
    set r [fit_case grid 1 25 1 0 12]
    list [lindex $r 0] [string match {*grid*} [lindex $r 2]]
} -result {1 1}

test fit-no-log {a run without its log has no fourier reading and fails} -body {
    set d [scratch tone-fit-no-log]
    exec $::python $::maker $d 25 1
    file delete $d/run.log
    set r [fit_dir $d 1]
    list [lindex $r 0] [string match {*no run log*} [lindex $r 2]]
} -result {1 1}

test fit-garbled-fourier {a garbled fourier line fails} -body {
    set d [scratch tone-fit-garbled-fourier]
    exec $::python $::maker $d 25 1
    set f [open $d/run.log w]; puts $f "Fourier analysis for out:\n 1831 9.155e8 x 0 0 0"; close $f
    set r [fit_dir $d 1]
    list [lindex $r 0] [string match {*garbled fourier line*} [lindex $r 2]]
} -result {1 1}

test fit-no-data {a run without a data value reads as data 1, the deck's default, and a garbled one is an error} -body {
    set d [scratch tone-fit-no-data]
    exec $::python $::maker $d 25 1
    set status [catch {exec $::python $::fitter $d 2>@1} out]
    regexp {rejection_db = (\S+)} $out -> rejection
    set r [fit_dir $d x]
    list $status [format %.2f $rejection] [lindex $r 0] [string match {*SIGNOFF_DATA*} [lindex $r 2]]
} -result {0 25.00 1 1}

cleanupTests
