# ------------------------------------------------------------------------------
# edge.test
# Tests of benches/post/edge_fit.py on synthetic edge runs
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set cases [scratch edge-cases]
exec python3 [file join $::root tests cases edge make_cases.py] $cases

# Run the fit on a case folder, return {exit-code {name value ...}}
proc edge_fit {dir} {
    set status [catch {exec python3 [file join $::root benches post edge_fit.py] $dir 2>@1} out opts]
    set code [expr {$status ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set pairs {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { lappend pairs $k $v }
    }
    return [list $code $pairs $out]
}

# The values printed under one name, in order
proc values_of {pairs name} {
    set out {}
    foreach {k v} $pairs { if {$k eq $name} { lappend out $v } }
    return $out
}

proc closed {case} {
    set h [open [file join $::cases $case closed.txt]]
    set v [string trim [read $h]]
    close $h
    return $v
}

# Each edge's figure against its closed form, within 1 dB
proc within_1db {case} {
    lassign [edge_fit [file join $::cases $case]] code pairs
    set got [values_of $pairs opposite_dbc]
    set out [list $code]
    foreach g $got c [closed $case] { lappend out [expr {abs($g - $c) <= 1.0}] }
    return $out
}

# ---- The closed form ------------------------------------------------------------

test exponential {a 40 ns exponential settling reads its closed form within 1 dB at both edges} -body {
    within_1db exp
} -result {0 1 1}

test unequal {edges of 20 ns and 60 ns settling each read their own closed form} -body {
    within_1db unequal
} -result {0 1 1}

test unequal-swapped {the same settling times in the other order} -body {
    within_1db unequal_swapped
} -result {0 1 1}

test unequal-order {the slower edge reads the larger figure and settles later, in both orders} -body {
    lassign [edge_fit [file join $cases unequal]] - a
    lassign [edge_fit [file join $cases unequal_swapped]] - b
    lassign [values_of $a opposite_dbc] a1 a2
    lassign [values_of $b opposite_dbc] b1 b2
    lassign [values_of $a settle_ns] s1 s2
    lassign [values_of $b settle_ns] t1 t2
    list [expr {$a2 > $a1}] [expr {$b1 > $b2}] [expr {$s2 > $s1}] [expr {$t1 > $t2}]
} -result {1 1 1 1}

# ---- The -20 dBc of the settling time ---------------------------------------------

test just-over {a residue at -19.9 dBc never settles} -body {
    lassign [edge_fit [file join $cases over]] code pairs
    list $code [values_of $pairs unsettled_edge] [values_of $pairs settle_ns] \
        [lmap v [values_of $pairs opposite_dbc] { expr {$v > -20} }]
} -result {0 {1 2} {} {1 1}}

test just-under {a residue at -20.1 dBc settles at once} -body {
    lassign [edge_fit [file join $cases under]] code pairs
    list $code [values_of $pairs settle_ns] [lmap v [values_of $pairs opposite_dbc] { expr {$v < -20} }]
} -result {0 {0 0} {1 1}}

# ---- Inputs that cannot be judged ---------------------------------------------------

test truncated {a waveform that ends before the second edge's settled copy fails} -body {
    lassign [edge_fit [file join $cases short]] code pairs out
    list $code [string match "*ends before the settled copy*" $out]
} -result {1 1}

test missing-waveform {a run without its waveform fails} -body {
    set d [scratch edge-nowave]
    file copy [file join $cases exp run.log] $d
    lassign [edge_fit $d] code pairs out
    list $code [string match "*no waveform file*" $out]
} -result {1 1}

test garbled-waveform {a garbled line in the waveform fails} -body {
    set d [scratch edge-garbled]
    file copy [file join $cases exp run.log] $d
    set h [open [file join $d edge.dat] w]
    puts $h "0.0 0.0"
    puts $h "6.830601092896e-11 nan-ish"
    close $h
    lassign [edge_fit $d] code pairs out
    list $code [string match "*not a number*" $out]
} -result {1 1}

test missing-edges {a log without the edge times fails} -body {
    set d [scratch edge-nolog]
    file copy [file join $cases exp edge.dat] $d
    set h [open [file join $d run.log] w]; puts $h "edge1_s = 2.57e-06"; close $h
    lassign [edge_fit $d] code pairs out
    list $code [string match "*lacks edge1_s or edge2_s*" $out]
} -result {1 1}

cleanupTests
