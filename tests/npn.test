# ------------------------------------------------------------------------------
# npn.test
# Errors and builds of npn_pair
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set good {npn_pair name=t nx=1 devices=2}
foreach {id what extra pattern} {
    nxmax     {an Nx the kit's PCell does not draw (11)}       {nx=11}            {*nx: 11 is over the maximum of 10*}
    nxzero    {Nx 0}                                           {nx=0}             {*nx: 0 is under the minimum of 1*}
    single    {one device a side with common-centroid asked}   {devices=1}        {*devices: one device a side can't be common-centroid*}
    odd       {three a side cannot be cross-quad on two rows}  {devices=3}        {*order: no common-centroid order of units 3:3 fits a 2 x 3 array*}
    order     {a given order that is not common-centroid}      {order=AA/BB}      {*order: 'AA/BB' is not common-centroid*}
    emitters  {an unknown emitter wiring}                      {emitters=joined}  {*emitters: 'joined' is not one of: split, common*}
    garbled   {a garbled device count}                         {devices=2x}       {*devices: '2x' is not an integer*}
} {
    test error-$id "$what fails, names the rule, and leaves no file" -body {
        set d [scratch npn-error-$id]
        lassign [errandtiles_run {*}$good {*}$extra out=$d] status out
        list $status [string match $pattern $out] [files_in $d]
    } -result {1 1 {}}
}

test build-ref {a cross-quad pair builds: four npn13G2, split emitters, both rings ports} -body {
    set d [scratch npn-build]
    lassign [errandtiles_run npn_pair name=q nx=1 devices=2 out=$d] status out
    set f [open [file join $d q.spice]]; set sp [read $f]; close $f
    list $status [files_in $d] [regexp -line {^\.subckt q c_a b_a e_a c_b b_b e_b sub nw$} $sp] \
        [regexp -all -line {^XQA\d c_a b_a e_a sub npn13G2 Nx=1$} $sp] [regexp -all -line {^XQB\d c_b b_b e_b sub npn13G2 Nx=1$} $sp]
} -result {0 {q.gds q.spice q.sym} 1 2 2}

test build-ce {a common-emitter pair has one emitter port} -body {
    set d [scratch npn-build-ce]
    lassign [errandtiles_run npn_pair name=q nx=1 devices=2 emitters=common out=$d] status out
    set f [open [file join $d q.spice]]; set sp [read $f]; close $f
    list $status [regexp -line {^\.subckt q c_a b_a c_b b_b e sub nw$} $sp]
} -result {0 1}

cleanupTests
