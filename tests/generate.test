# ------------------------------------------------------------------------------
# generate.test
# Generator errors, builds and forced failures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# ---- Errors ------------------------------------------------------------------

set good {rppd_array name=t w=1u l=10u resistors=2 segments=4}

foreach {id what extra pattern} {
    unknown  {an unknown key}                        {colour=red}      {*colour: unknown key*}
    number   {a bad number}                          {w=1x}            {*w: '1x' is not a number*}
    grid     {a value off the 5 nm grid}             {l=10.002u}       {*l: 10.002 um is off the 5 nm grid*}
    minimum  {a value under the kit's minimum}       {w=0.495u}        {*w: 0.495 um is under the kit's minimum of 0.500 um*}
    order    {an order that is not common-centroid}  {order=AABBABAB}  {*order: 'AABBABAB' is not common-centroid*}
    count    {an order with a wrong count}           {order=ABBAABB}   {*device A has 3 slots*}
    kit      {a wrong kit}                           {kit=nokit}       {*kit: 'nokit' is not a kit*}
} {
    test error-$id "$what fails, names the key and the rule, and leaves no file" -body {
        set d [scratch error-$id]
        lassign [errandtiles_run {*}$good {*}$extra out=$d] status out
        list $status [string match $pattern $out] [files_in $d]
    } -result {1 1 {}}
}

test error-generator {an unknown generator fails and leaves no file} -body {
    set d [scratch error-generator]
    lassign [errandtiles_run rppd_aray name=t w=1u out=$d] status out
    list $status [string match {*'rppd_aray' is not a generator*} $out] [files_in $d]
} -result {1 1 {}}

test error-counts {segment counts that disagree with the resistor count fail} -body {
    set d [scratch error-counts]
    lassign [errandtiles_run rppd_array name=t w=1u l=2u resistors=3 segments=4,4 out=$d] status out
    list $status [string match {*segments: 2 counts given for 3 resistors*} $out] [files_in $d]
} -result {1 1 {}}

# ---- Builds ------------------------------------------------------------------

test build-4424 {segment counts 4 4 2 4 build with a derived order: four resistors, 14 segments} -body {
    set d [scratch build-4424]
    lassign [errandtiles_run rppd_array name=u w=1u l=5u "segments=4 4 2 4" order=auto out=$d] status out
    set f [open [file join $d u.spice]]; set sp [read $f]; close $f
    set n {}
    foreach r {A B C D} { lappend n [regexp -all -line "^XR$r\\d+ " $sp] }
    regexp -line {^\.subckt u (.*)$} $sp -> ports
    list $status [files_in $d] $n $ports
} -result {0 {u.gds u.spice u.sym} {4 4 2 4} {a1 a2 b1 b2 c1 c2 d1 d2 bn}}

test build-ring {a ptap guard ring builds as a .mag with its net the one port} -body {
    set d [scratch build-ring]
    lassign [errandtiles_run guard_ring name=r w=2u h=3u net=vss out=$d] status out
    set f [open [file join $d r.spice]]; set sp [read $f]; close $f
    list $status [files_in $d] [regexp -line {^\.subckt r vss$} $sp]
} -result {0 {r.mag r.spice r.sym} 1}

test build-replace {regenerating a cell as another layout kind leaves one layout} -body {
    set d [scratch build-replace]
    errandtiles_run guard_ring name=x w=2u h=3u out=$d
    lassign [errandtiles_run rppd_array name=x w=1u l=2u resistors=2 segments=2 out=$d] status out
    list $status [files_in $d]
} -result {0 {x.gds x.spice x.sym}}

# ---- Forced failures ---------------------------------------------------------

# Fail the generator at one step, in Magic
proc forced {step} {
    set d [scratch forced-$step]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set ::env(ET_OUT) $d
    set ::env(ET_STEP) $step
    set ::env(ET_ROOT) $::root
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $::root tests cases forced_failure.tcl] </dev/null 2>@1} out
    regexp -line {^result: (\d)} $out -> r
    regexp -line {^left: (.*)$} $out -> left
    list $r $left [files_in $d]
}

test forced-draw {a failure mid-draw (inside the ring, segments placed) leaves no partial view} -body {
    forced draw
} -result {1 {} {}}

test forced-write {a failure after the layout is staged leaves no view and no stage} -body {
    forced write
} -result {1 {} {}}

cleanupTests
