# ------------------------------------------------------------------------------
# mixer.test
# The mixer load model shared by the ppf and mixer benches
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# The lines of a deck from the model's banner to the Bmodel line
proc model_lines {deck} {
    set f [open [file join $::root $deck]]
    set lines [split [read $f] \n]
    close $f
    set out {}
    set on 0
    foreach line $lines {
        if {[string match {* ---- Mixer load model*} $line]} { set on 1; continue }
        if {$on} {
            lappend out $line
            if {[string match {Bmodel *} $line]} { return $out }
        }
    }
    error "$deck holds no mixer load model"
}

test model-equal {the ppf bench loads the PPF with the very model that the mixer bench measures against} -body {
    string equal [model_lines benches/ppf.sp] [model_lines benches/mixer.sp]
} -result 1

test model-equal-study {the mismatch study's testbench loads its filters with the same model} -body {
    string equal [model_lines benches/mixer.sp] [model_lines studies/mismatch/mismatch.sch]
} -result 1

test model-values {the model gives a value at each of the four corners} -body {
    set params [lindex [model_lines benches/ppf.sp] 0]
    lsort [regexp -all -inline {rl_\w+} $params]
} -result {rl_fast_hot rl_slow_cold rl_slow_hot rl_tt}

test model-missing {a deck without the model is an error} -body {
    model_lines benches/modulator.sp
} -returnCodes error -result {benches/modulator.sp holds no mixer load model}

cleanupTests
