# ------------------------------------------------------------------------------
# ppf.test
# Closed form of the loaded poly-phase filter against ngspice
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# ---- Complex numbers as {re im} ----------------------------------------------

proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c- {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc carg {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)} }

# ---- Closed form ---------------------------------------------------------------
# For the sequence where node k-1 leads node k by rho (j or -j), each stage is a scalar:
# H2 = (G2 + rho Y2) / (G2 + Y2 + YL) and
# H1 = (G1 + rho Y1) / (G1 + Y1 + G2 + Y2 - H2 (G2 + Y2 / rho)). The input (1, 1, -1, -1) / 2
# splits into (1 + j) / 2 of the rho = j sequence and (1 - j) / 2 of the rho = -j one, so
# I = a T(j) + b T(-j) and Q = j (a T(j) - b T(-j)), with Q = V(ppf_qp) - V(ppf_qn).
proc ppf_closed {r c1 c2 rl {f 500e3}} {
    set w [expr {2 * acos(-1) * $f}]
    set g1 [list [expr {1.0 / $r}] 0]
    set g2 $g1
    set y1 [list 0 [expr {$w * $c1}]]
    set y2 [list 0 [expr {$w * $c2}]]
    set yl [list [expr {1.0 / $rl}] 0]
    foreach rho {{0 1} {0 -1}} {
        set h2 [c/ [c+ $g2 [c* $rho $y2]] [c+ [c+ $g2 $y2] $yl]]
        set den [c- [c+ [c+ $g1 $y1] [c+ $g2 $y2]] [c* $h2 [c+ $g2 [c/ $y2 $rho]]]]
        set h1 [c/ [c+ $g1 [c* $rho $y1]] $den]
        lappend t [c* $h1 $h2]
    }
    lassign $t tu tv
    set au [c* {0.5 0.5} $tu]
    set bv [c* {0.5 -0.5} $tv]
    set i [c+ $au $bv]
    set q [c* {0 1} [c- $au $bv]]
    set phase [expr {[carg [c/ $i $q]] - 90}]
    set imbalance [expr {20 * log10([cabs $i] / [cabs $q])}]
    set gain [expr {20 * log10([cabs $i])}]
    return [list $phase $imbalance $gain]
}

# ---- ngspice on the ideal twin -------------------------------------------------

# The ideal netlist with the ppf bench's own measurement lines, after string edits of both
proc ppf_deck {dir params {edits {}}} {
    set f [open [file join $::root tests cases ppf ppf_ideal.cir]]
    set net [read $f]
    close $f
    set f [open [file join $::root benches ppf.sp]]
    set bench [read $f]
    close $f
    if {![regexp {(?s)\n(\.control.*\.endc)} $bench -> control]} { error "benches/ppf.sp holds no .control block" }
    set net [regsub -line {^\.param scale=.*$} $net ".param $params"]
    # The twin has no modulator, so its outputs stand for the modulator's
    set control [string map {v(mod_ip) v(ppf_ip) v(mod_in) v(ppf_in) v(mod_qp) v(ppf_qp) v(mod_qn) v(ppf_qn)} $control]
    set deck [string map $edits "$net\n$control\n.end\n"]
    set path [file join $dir deck.sp]
    set f [open $path w]
    puts $f $deck
    close $f
    set status [catch {exec ngspice -b $path 2>@1} out]
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    foreach name {phase_err_deg amp_imbalance_db gain_db} {
        if {![dict exists $figures $name]} { error "ngspice printed no $name (exit $status): $out" }
    }
    return $figures
}

proc close_to {a b tol} { expr {abs($a - $b) <= $tol} }

# The RC product at the locked corners' passives spans about -19 % .. +21 %
foreach {id scale rl} {
    nominal 1.0 2989
    rc_low  0.9 2935
    rc_high 1.1 3082
} {
    test ideal-$id "the ideal twin at scale $scale agrees with the closed form within 0.5 deg and 0.5 dB" -body {
        set d [scratch ppf-ideal-$id]
        set sim [ppf_deck $d "scale=$scale r=205.6k c1=1.898p c2=1.267p rl=$rl data=1"]
        lassign [ppf_closed [expr {205.6e3 * $scale}] [expr {1.898e-12 * $scale}] [expr {1.267e-12 * $scale}] $rl] phase imbalance gain
        list [close_to [dict get $sim phase_err_deg] $phase 0.5] \
             [close_to [dict get $sim amp_imbalance_db] $imbalance 0.5] \
             [close_to [dict get $sim gain_db] $gain 0.5] \
             [expr {abs($phase) < 3}]
    } -result {1 1 1 1}
}

test closed-nominal {the closed form at the chosen values: -1.16 deg, 0 dB, -36.9 dB into 2989 ohm} -body {
    lassign [ppf_closed 205.6e3 1.898e-12 1.267e-12 2989] phase imbalance gain
    list [format %.2f $phase] [format %.2f [expr {abs($imbalance)}]] [format %.1f $gain]
} -result {-1.16 0.00 -36.9}

# ---- The bench's measurement lines -------------------------------------------

test bench-sense-q {a swapped Q pair reads 180 deg off, wrapped into (-180, 180]} -body {
    set d [scratch ppf-sense-q]
    set sim [ppf_deck $d "scale=1 r=205.6k c1=1.898p c2=1.267p rl=2989 data=1" \
        {{v(ppf_qp) - v(ppf_qn)} {v(ppf_qn) - v(ppf_qp)}}]
    format %.2f [dict get $sim phase_err_deg]
} -result 178.84

test bench-sense-iq {I and Q exchanged read the error of the other sense} -body {
    set d [scratch ppf-sense-iq]
    set sim [ppf_deck $d "scale=1 r=205.6k c1=1.898p c2=1.267p rl=2989 data=1" \
        {{let vi = v(ppf_ip) - v(ppf_in)} {let vi = v(ppf_qp) - v(ppf_qn)}
         {let vq = v(ppf_qp) - v(ppf_qn)} {let vq = v(ppf_ip) - v(ppf_in)}}]
    format %.2f [dict get $sim phase_err_deg]
} -result -178.84

test bench-halved {an output-stage resistor into ppf_qn halved moves tt past -3 deg, as the fault's patch says} -body {
    set d [scratch ppf-halved]
    set sim [ppf_deck $d "scale=1 r=205.6k c1=1.898p c2=1.267p rl=2989 data=1" {{R21 mid1 ppf_qn {r * scale}} {R21 mid1 ppf_qn {r * scale / 2}}}]
    format %.1f [dict get $sim phase_err_deg]
} -result -4.2

# The row's figure is the worse of the data values; the twin reads the same at both, so one
# data value is moved by a known amount
foreach {id shift worst second} {
    second-smaller {+ $level * 0.5} -1.16 -0.66
    second-larger  {- $level * 0.5} -1.66 -1.66
    second-sign    {+ $level * 2.5}  1.34  1.34
} {
    test bench-worst-$id "the bench keeps the data value of larger magnitude ($id)" -body {
        set d [scratch ppf-worst-$id]
        set line {let raw = (cph(vi) - cph(vq)) * 180 / pi - 90}
        set sim [ppf_deck $d "scale=1 r=205.6k c1=1.898p c2=1.267p rl=2989 data=1" [list $line "$line $shift"]]
        list [format %.2f [dict get $sim phase_err_deg]] \
            [format %.2f [dict get $sim phase_err_deg_d0]] [format %.2f [dict get $sim phase_err_deg_d1]]
    } -result [list $worst -1.16 $second]
}

test bench-missing {a netlist that breaks the deck is an error, not a figure} -body {
    set d [scratch ppf-missing]
    ppf_deck $d "scale=1 r=205.6k c1=1.898p c2=1.267p rl=2989 data=1" {{let vi =} {let vi = nosuchvector +}}
} -returnCodes error -match glob -result {*printed no*}

cleanupTests
