# ------------------------------------------------------------------------------
# guard_rings.test
# Tests of checks/guard_rings.py
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# Synthetic layouts
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set cases [scratch guard-ring-cases]
exec $py [file join $::root tests cases guard_rings make_cases.py] $cases

# Run the check, return {exit-code output-lines}
proc guards {path args} {
    set status [catch {exec $::py [file join $::root checks guard_rings.py] $path {*}$args 2>@1} out opts]
    set code [expr {$status ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set lines [lsearch -all -inline -not [split [string trim $out] \n] {child process exited abnormally}]
    return [list $code $lines]
}

# The line of one judged cell, by the end of its path
proc line_of {lines path} {
    lsearch -inline -regexp $lines "^(PASS|FAIL) \[^ \]*$path "
}

# ---- Ring rule ---------------------------------------------------------------

test closed-passes {a closed ptap ring around an nmos gate, strapped to vss, passes} -body {
    lassign [guards $cases/closed.gds --supply vdd] code lines
    list $code [lindex $lines end]
} -result {0 {guard_rings: 1 cells judged, 0 failed}}

test gap-fails {the same ring with a gap one grid step (5 nm) wide fails on the ring rule} -body {
    lassign [guards $cases/gap5.gds --supply vdd] code lines
    list $code [string match "*no closed ptap ring of its own around its 1 nmos gates*" \
        [line_of $lines top/prim]]
} -result {1 1}

test wrong-kind-fails {an ntap ring around an nmos gate fails} -body {
    lassign [guards $cases/ntap_nmos.gds --supply vdd] code lines
    list $code [string match "FAIL*no closed ptap ring*" [line_of $lines top/prim]]
} -result {1 1}

test double-ring-npn-passes {ptap and ntap rings around an npn13G2 emitter pass} -body {
    lassign [guards $cases/double_npn.gds --supply vdd] code lines
    list $code [line_of $lines top/prim]
} -result {0 {PASS top/prim (prim): 2 rings, devices inside}}

test double-ring-nmos-passes {an ntap ring inside a ptap ring around an nmos gate passes} -body {
    lassign [guards $cases/double_nmos.gds --supply vdd] code lines
    lindex $code
} -result 0

test npn-needs-both {an npn13G2 emitter with a ptap ring alone fails for want of the ntap ring} -body {
    lassign [guards $cases/ptap_npn.gds --supply vdd] code lines
    list $code [string match "*no closed ntap ring*npn13G2 emitters*" [line_of $lines top/prim]]
} -result {1 1}

test neighbour-ring-first {devices inside a neighbour's ring fail, the ring's cell placed first} -body {
    lassign [guards $cases/neighbour_ab.gds --supply vdd] code lines
    list $code [string match "FAIL*no closed ptap ring*" [line_of $lines top/nb]] \
        [string match "PASS*" [line_of $lines top/ra]]
} -result {1 1 1}

test neighbour-ring-last {the same with the ring's cell placed last} -body {
    lassign [guards $cases/neighbour_ba.gds --supply vdd] code lines
    list $code [string match "FAIL*no closed ptap ring*" [line_of $lines top/nb]] \
        [string match "PASS*" [line_of $lines top/ra]]
} -result {1 1 1}

# ---- Strap rule --------------------------------------------------------------

test strap-routed {two rings, both routed to vss on Metal1, pass} -body {
    lassign [guards $cases/strap_routed.gds --supply vdd] code lines
    list $code [lindex $lines end]
} -result {0 {guard_rings: 2 cells judged, 0 failed}}

test strap-open {the second ring with no metal to vss fails on the strap rule, the first passes} -body {
    lassign [guards $cases/strap_open.gds --supply vdd] code lines
    list $code [string match "FAIL*not strapped to vss through metal" [line_of $lines {prim@\(20.000,0.000\)}]] \
        [string match "PASS*" [line_of $lines {prim@\(0.000,0.000\)}]]
} -result {1 1 1}

# Second review, case 1: Magic joins the unrouted ring to vss through the substrate, and LVS
# sees nothing wrong; the strap rule does not.
test substrate-join {the review's case of a ring joined to vss only through the substrate fails} -body {
    set d [scratch guard-ring-substrate]
    errandtiles_run guard_ring name=ring_small type=p w=1u h=1u out=$d
    file copy [file join $::root tests cases review substrate_join.tcl] $d
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $d
    catch {exec magic -dnull -noconsole -rcfile $rc substrate_join.tcl </dev/null >magic.log 2>@1}
    cd $here
    # The extraction puts both rings on vss, so LVS cannot see the open one
    set h [open [file join $d top.spice]]; set spice [read $h]; close $h
    lassign [guards [file join $d top.gds]] code lines
    list [regexp {\.subckt top vss\s*\n} $spice] $code \
        [string match "FAIL*not strapped to vss through metal" [line_of $lines {ring_small@\(20.000,0.000\)}]] \
        [string match "PASS*" [line_of $lines {ring_small@\(0.000,0.000\)}]]
} -result {1 1 1 1}

# ---- Inputs that cannot be judged ----------------------------------------------

test missing-file {a missing layout cannot be judged} -body {
    lassign [guards $cases/none.gds] code lines
    list $code [string match "ERROR*no layout*" [lindex $lines end]]
} -result {2 1}

test missing-cell {a layout without the named cell cannot be judged} -body {
    lassign [guards $cases/closed.gds nocell] code lines
    list $code [string match "ERROR*holds no cell nocell" [lindex $lines end]]
} -result {2 1}

test garbled-file {a garbled layout cannot be judged} -body {
    lassign [guards $cases/garbled.gds] code lines
    list $code [string match "ERROR*cannot read*" [lindex $lines end]]
} -result {2 1}

# -I -S leave out site-packages, where klayout is installed
test no-klayout {a Python without klayout.db cannot judge} -body {
    set lacks [catch {exec $py -I -S -c "import klayout.db" 2>@1}]
    set status [catch {exec $py -I -S [file join $::root checks guard_rings.py] $cases/closed.gds 2>@1} out opts]
    set code [expr {$status ? [lindex [dict get $opts -errorcode] 2] : 0}]
    list $lacks $code [string match {ERROR*no klayout.db*} [lindex [split $out \n] 0]]
} -result {1 2 1}

test missing-pin {a ring whose named pin the top lacks cannot be judged} -body {
    lassign [guards $cases/closed.gds --vss gnd] code lines
    list $code [string match "ERROR*no pin gnd" [lindex $lines end]]
} -result {2 1}

test nothing-to-judge {a cell with no device and no ring cannot be judged} -body {
    lassign [guards [file join $::root build cells cmim_ref.gds]] code lines
    list $code [string match "ERROR*holds no MOS gate*" [lindex $lines end]]
} -result {2 1}

# ---- Hand check on a generated cell ---------------------------------------------

# nmos_ref is mos_pair w=2u l=1u fingers 2 dummies 1: six gates of l by w (x by y), and
# mos_pair puts its ring ring_margin (600 nm) left of and below the origin of its rows.
test hand-nmos-ref {the hole and the gates that the check reads on nmos_ref against mos_pair's numbers} -body {
    lassign [guards [file join $::root build cells nmos_ref.gds] --vss * --supply * --report] code lines
    set hole [lsearch -inline $lines "  ptap hole *"]
    regexp {\(([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)\)} $hole -> hx0 hy0 hx1 hy1
    set gates [regexp -all -inline {\(([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)\)} \
        [lsearch -inline $lines "  nmos gates *"]]
    set sizes {}
    foreach {- x0 y0 x1 y1} $gates {
        lappend sizes [format %.3fx%.3f [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    }
    list $code $hx0 $hy0 [lsort -unique $sizes] [llength $sizes]
} -result {0 -0.600 -0.600 1.000x2.000 6}

cleanupTests
