# ------------------------------------------------------------------------------
# cmim.test
# Grid orders, errors and build of cmim_array
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]
source [file join $::root lib errandtiles order2d.tcl]

# Grid as a string
proc gs {g} { errandtiles::grid_string $g }

# ---- Grid orders -------------------------------------------------------------

test grid-cc-1 {ABAB/BABA and ABBA/BAAB are common-centroid} -body {
    list [errandtiles::grid_is_cc {{A B A B} {B A B A}}] [errandtiles::grid_is_cc {{A B B A} {B A A B}}]
} -result {1 1}

test grid-cc-2 {AABB/AABB is not; the error names the offsets in x and y} -body {
    errandtiles::grid_check cmim_array order AABB/AABB {4 4} 2 4 1
} -returnCodes error -result {cmim_array: order: 'AABB/AABB' is not common-centroid (centroid offsets x y in slots: A -1.00 +0.00, B +1.00 +0.00)}

test grid-cc-3 {an order off in x and y is not common-centroid; the offsets are signed} -body {
    errandtiles::grid_check cmim_array order AA/BB/AB {3 3} 3 2 1
} -returnCodes error -match glob -result {*'AA/BB/AB' is not common-centroid*A -0.17 +0.33, B +0.17 -0.33*}

test grid-auto-1 {the reference 4:4 on 2 x 4 derives ABAB/BABA} -body {
    gs [errandtiles::grid_auto g order {4 4} 2 4 1]
} -result ABAB/BABA

test grid-auto-2 {1:2 and 2:1 give mirrored placements: BAB and ABA} -body {
    list [gs [errandtiles::grid_auto g order {1 2} 1 3 1]] [gs [errandtiles::grid_auto g order {2 1} 1 3 1]]
} -result {BAB ABA}

test grid-auto-3 {1:2:4 on 3 x 3 is common-centroid, A in the middle, two dummy slots} -body {
    set g [errandtiles::grid_auto g order {1 2 4} 3 3 1]
    list [errandtiles::grid_is_cc $g] [lindex $g 1 1] [llength [lsearch -all [concat {*}$g] -]]
} -result {1 A 2}

test grid-auto-4 {an odd count on an even grid has no common-centroid order} -body {
    errandtiles::grid_auto cmim_array order {1 3} 2 2 1
} -returnCodes error -match glob -result {cmim_array: order: no common-centroid order of units 1:3 fits a 2 x 2 array*}

test grid-auto-6 {3:3 on one row of 7 has no point-symmetric order, but the search finds ABB-AAB, as given} -body {
    list [errandtiles::grid_auto_cc {3 3} 1 7] \
        [errandtiles::grid_string [errandtiles::grid_auto cmim_array order {3 3} 1 7 1]] \
        [errandtiles::grid_string [errandtiles::grid_check cmim_array order ABB-AAB {3 3} 1 7 1]]
} -result {{} ABB-AAB ABB-AAB}

test grid-auto-7 {a grid search past its limit says it gave up, not that no order exists} -body {
    set keep $::errandtiles::order_search_limit
    set ::errandtiles::order_search_limit 2
    set r [catch {errandtiles::grid_auto cmim_array order {3 3} 1 7 1} e]
    set ::errandtiles::order_search_limit $keep
    list $r $e
} -match glob -result {1 {cmim_array: order: no common-centroid order of units 3:3 on a 1 x 7 array was found in 2 tried placements*}}

test grid-auto-5 {too many units for the grid} -body {
    errandtiles::grid_auto cmim_array order {4 4} 2 3 1
} -returnCodes error -result {cmim_array: units: 8 units do not fit a 2 x 3 array}

test grid-garbled-1 {a grid order with a wrong row count or a stray character is an error} -body {
    list [catch {errandtiles::grid_check g order AB/BA/AB {2 2} 2 2 1} e1] $e1 \
         [catch {errandtiles::grid_check g order A?/BA {2 2} 2 2 1} e2] $e2
} -result {1 {g: order: 'AB/BA/AB' has 3 rows, not 2} 1 {g: order: 'A?/BA' is not a grid order (rows of capital letters and -, separated by /)}}

# ---- Generator ---------------------------------------------------------------

set good {cmim_array name=t w=5u l=5u units=4,4 rows=2 columns=4}
foreach {id what extra pattern} {
    fit      {an array too small for its units}           {columns=3}        {*units: 8 units do not fit a 2 x 3 array*}
    wmin     {a unit width under the kit's minimum}       {w=1.13u}          {*w: 1.130 um is under the kit's minimum of 1.140 um*}
    area     {a unit area under the kit's minimum}        {w=1.14u l=1.14u}  {*unit area 1.2996 um2 is under the kit's minimum of 1.3 um2 (MIM.f)*}
    areamax  {a unit area over the kit's maximum}         {w=50u l=112.52u}  {*unit area 5626.0 um2 is over the kit's maximum of 5625 um2 (MIM.g)*}
    step     {a unit size off the 10 nm step}             {w=5.005u}         {*w: 5.005 um is not on the 10 nm step*}
    garbled  {a garbled unit count}                       {units=4,x}        {*units: 'x' is not an integer*}
    order    {a given order that is not common-centroid}  {order=AABB/AABB}  {*'AABB/AABB' is not common-centroid*}
    gridstr  {a garbled grid order}                       {order=AB/B}       {*order: row 'AB' of 'AB/B' has 2 slots, not 4*}
} {
    test error-$id "$what fails, names the rule, and leaves no file" -body {
        set d [scratch cmim-error-$id]
        lassign [errandtiles_run {*}$good {*}$extra out=$d] status out
        list $status [string match $pattern $out] [files_in $d]
    } -result {1 1 {}}
}

test build-ref {cmim_ref builds: 8 units, top plate first, ports a_t a_b b_t b_b dum} -body {
    set d [scratch cmim-build]
    lassign [errandtiles_run cmim_array name=c w=10u l=10u units=4,4 rows=2 columns=4 out=$d] status out
    set f [open [file join $d c.spice]]; set sp [read $f]; close $f
    regexp -line {^\.subckt c (.*)$} $sp -> ports
    list $status [files_in $d] [regexp -all -line {^XCA\d+ a_t a_b cap_cmim } $sp] \
        [regexp -all -line {^XCB\d+ b_t b_b cap_cmim } $sp] $ports
} -result {0 {c.gds c.spice c.sym} 4 4 {a_t a_b b_t b_b dum}}

cleanupTests
