# ------------------------------------------------------------------------------
# mos.test
# Diffusion islands, errors and builds of mos_pair
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# ---- Diffusion islands -------------------------------------------------------

test islands-1 {ABBA and ABBAABBA lie on one diffusion (drain ends, common source inside)} -body {
    list [errandtiles::islands ABBA] [errandtiles::islands ABBAABBA]
} -result {{{0 3 D}} {{0 7 D}}}

test islands-2 {AABB lies on one diffusion from a source end} -body {
    errandtiles::islands AABB
} -result {{0 3 S}}

test islands-3 {ABABBABA needs two breaks, a mirror pair: AB | ABBA | BA} -body {
    errandtiles::islands ABABBABA
} -result {{0 1 D} {2 5 D} {6 7 D}}

test islands-4 {BABBAB (2:4) breaks symmetrically: B | ABBA | B} -body {
    errandtiles::islands BABBAB
} -result {{0 0 D} {1 4 D} {5 5 D}}

test islands-5 {a non-mirror order gets the fewest breaks, not mirrored: ABAB} -body {
    errandtiles::islands ABAB
} -result {{0 1 D} {2 3 D}}

test islands-6 {an island start is valid only where every shared drain joins one device} -body {
    list [errandtiles::island_start ABBA 0 3] [errandtiles::island_start ABAB 0 3] [errandtiles::island_start AB 0 1]
} -result {D {} D}

# ---- Pairs -------------------------------------------------------------------

set good {mos_pair name=t type=nmos w=1u l=0.5u fingers=2}
foreach {id what extra pattern} {
    wmin     {a finger under the kit's least width}             {w=0.145u}       {*w: 0.145 um is under the kit's minimum of 0.150 um*}
    lmin     {a length under the kit's least length}            {l=0.125u}       {*l: 0.125 um is under the kit's minimum of 0.130 um*}
    wmax     {a finger over the generator's bound}              {w=10.005u}      {*w: 10.005 um is over the maximum of 10.000 um*}
    wstep    {a narrow finger off the 10 nm step}               {w=0.245u}       {*w: 0.245 um is off the 10 nm step*would draw 0.250 um*}
    lstep    {a length off the 10 nm step}                      {l=0.135u}       {*l: 0.135 um is off the 10 nm step*would draw 0.140 um*}
    odd      {odd finger counts that can't be common-centroid}  {fingers=3}      {*order: no order of 3:3 fingers on 1 row(s) of 6 is common-centroid; with columns 7 *ABB-AAB*islands move the fingers apart*}
    type     {an unknown type}                                  {type=nfet}      {*type: 'nfet' is not one of: nmos, pmos*}
    notcc    {a given order that is not common-centroid}        {order=AABB}     {*order: 'AABB' is not common-centroid*}
    three    {three finger counts for a pair}                   {fingers=2,2,2}  {*fingers: a pair has two devices*}
    garbled  {a garbled finger count}                           {fingers=2x}     {*fingers: '2x' is not an integer*}
} {
    test error-$id "$what fails, names the rule, and leaves no file" -body {
        set d [scratch mos-error-$id]
        lassign [errandtiles_run {*}$good {*}$extra out=$d] status out
        list $status [string match $pattern $out] [files_in $d]
    } -result {1 1 {}}
}

test odd-ok {an odd count with cc off builds (3:3 interleaved)} -body {
    set d [scratch mos-odd-ok]
    lassign [errandtiles_run {*}$good fingers=3 cc=0 out=$d] status out
    list $status [files_in $d]
} -result {0 {t.gds t.spice t.sym}}

test build-pmos {a pmos pair builds: two devices, total width, the bulk a port} -body {
    set d [scratch mos-build]
    lassign [errandtiles_run mos_pair name=p type=pmos w=2u l=1u fingers=2 out=$d] status out
    set f [open [file join $d p.spice]]; set sp [read $f]; close $f
    list $status [regexp -all -line {^XM[AB] d_[ab] g_[ab] s b sg13_lv_pmos w=4.000e-6 l=1.000e-6 ng=2 m=1$} $sp] \
        [regexp -line {^\.subckt p d_a g_a d_b g_b s b$} $sp]
} -result {0 2 1}

# ---- Drawn sizes -------------------------------------------------------------

# Gate boxes (GatPoly over Activ) of a GDS as "l w" in nm, each size once
proc gate_sizes {gds} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $py -c {
import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
gates = (db.Region(top.begin_shapes_rec(ly.layer(5, 0))) & db.Region(top.begin_shapes_rec(ly.layer(1, 0)))).merged()
print(len(gates), " ".join(sorted({"%d,%d" % (p.bbox().width(), p.bbox().height()) for p in gates.each()})))
} $gds
}

# The review's six-finger pair at 0.245 um is refused above; the widths on the step each side
# of it are drawn exactly as the netlist gives them, dummies included.
foreach {id w nm} {below 0.24u 240 above 0.25u 250} {
    test narrow-$id "six fingers of $w are drawn $nm nm wide, as written in the netlist" -body {
        set d [scratch mos-narrow-$id]
        lassign [errandtiles_run mos_pair name=t type=nmos w=$w l=0.75u fingers=6 out=$d] status out
        set f [open [file join $d t.spice]]; set sp [read $f]; close $f
        list $status [regexp -all -line "^XM\[AB\] .* w=[errandtiles::spice_m [expr {6 * $nm}]] l=0.750e-6 ng=6 m=1$" $sp] \
            [gate_sizes [file join $d t.gds]]
    } -result [list 0 2 "14 750,$nm"]
}

# ---- Mirrors -----------------------------------------------------------------

set mgood {mos_pair name=t type=nmos mode=mirror w=1u l=0.5u fingers=1}
foreach {id what extra pattern} {
    zero       {a ratio with a zero (1:0)}              {ratio=1:0}                   {*ratio: '1:0' gives a device 0 units*}
    negative   {a ratio with a negative count}          {ratio=1:-2}                  {*ratio: '1:-2' gives a device -2 units*}
    rows       {a ratio whose fingers exceed the rows}  {ratio=1:4 rows=1 columns=4}  {*fingers: 5 fingers do not fit 1 row(s) of 4*}
    single     {a ratio of one device}                  {ratio=4}                     {*ratio: '4' is not a ratio*}
    noratio    {a mirror with no ratio}                 {}                            {*ratio: a mirror needs a ratio*}
    garbled    {a garbled ratio}                        {ratio=1:x}                   {*ratio: 'x' is not an integer*}
    pairratio  {a pair given a ratio}                   {mode=pair ratio=1:2}         {*ratio: a pair takes fingers, not a ratio*}
} {
    test mirror-error-$id "$what fails, names the rule, and leaves no file" -body {
        set d [scratch mirror-error-$id]
        lassign [errandtiles_run {*}$mgood {*}$extra out=$d] status out
        list $status [string match $pattern $out] [files_in $d]
    } -result {1 1 {}}
}

test mirror-both-orders {1:2 and 2:1 derive mirrored orders (the letters swapped)} -body {
    list [errandtiles::order_auto g order {2 4} 1] [errandtiles::order_auto g order {4 2} 1]
} -result {BABBAB ABAABA}

test mirror-build {a 1:4 mirror builds: the reference's gate on its drain, the output on that gate} -body {
    set d [scratch mirror-build]
    lassign [errandtiles_run mos_pair name=m type=nmos mode=mirror ratio=1:4 w=2u l=1u fingers=2 out=$d] status out
    set f [open [file join $d m.spice]]; set sp [read $f]; close $f
    list $status [regexp -line {^\.subckt m d_a d_b s b$} $sp] \
        [regexp -line {^XMA d_a d_a s b sg13_lv_nmos w=4.000e-6 l=1.000e-6 ng=2 m=1$} $sp] \
        [regexp -line {^XMB d_b d_a s b sg13_lv_nmos w=16.000e-6 l=1.000e-6 ng=8 m=1$} $sp]
} -result {0 1 1 1}

cleanupTests
