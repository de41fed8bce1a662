# ------------------------------------------------------------------------------
# usage.test
# Faults found by using the library as a new user would
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]
source [file join $::root lib errandtiles order2d.tcl]
namespace eval errandtiles::mos_pair {}
source [file join $::root lib errandtiles mos_pair.tcl]
source [file join $::root lib errandtiles writers.tcl]

proc read_text {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# The body of one subcircuit in a netlist, continuation lines joined
proc subckt_body {netlist name} {
    set text [regsub -all {\n\+} $netlist { }]
    if {![regexp -lineanchor -- "^\\.subckt $name \[^\\n\]*\\n(.*?)^\\.ends" $text -> body]} { return "" }
    return $body
}

# ---- Symbols in an xschem schematic ------------------------------------------

# A one-instance schematic of the symbol, netlisted in batch with the kit's xschemrc
proc netlist_one {dir sym} {
    set sch [file join $dir top.sch]
    set f [open $sch w]
    puts $f "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $f "C {$sym} 0 0 0 0 {name=x1}"
    close $f
    file mkdir [file join $dir home .xschem]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    # xschem finds a relative symbol from its working folder
    set home $::env(HOME)
    set here [pwd]
    set ::env(HOME) [file join $dir home]
    cd $dir
    set status [catch {exec xschem -n -s -q -x --rcfile $rc -o [file join $dir net] $sch 2>@1} out]
    cd $here
    set ::env(HOME) $home
    if {$status} { error "xschem failed: $out" }
    return [read_text [file join $dir net top.spice]]
}

test symbol-netlist {a placed symbol netlists to the cell's own devices, not an empty subcircuit} -body {
    set d [scratch symbol-netlist]
    lassign [errandtiles_run rppd_array name=rppd_ref w=1u l=10u resistors=2 segments=4 out=$d/cells] status out
    set net [netlist_one $d cells/rppd_ref.sym]
    set body [subckt_body $net rppd_ref]
    list $status [regexp -all -line {^XR[AB][0-3] } $body] \
        [string equal [string trim $body] [string trim [subckt_body [read_text $d/cells/rppd_ref.spice] rppd_ref]]]
} -result {0 8 1}

test symbol-netlist-mos {a mos_pair symbol carries its two devices and its port order} -body {
    set d [scratch symbol-netlist-mos]
    lassign [errandtiles_run mos_pair name=m1 type=pmos w=1u l=0.5u fingers=2 out=$d/cells] status out
    set net [netlist_one $d cells/m1.sym]
    regexp -line {^\.subckt m1 (.*)$} $net -> ports
    list $status [regexp -all -line {^XM[AB] } [subckt_body $net m1]] $ports
} -result {0 2 {d_a g_a d_b g_b s b}}

test symbol-quote {a netlist that xschem would alter is refused, not written into a symbol} -body {
    errandtiles::sym_text rppd_array {name x} x {a b} "R1 a b \"1k\"\n"
} -returnCodes error -match glob -result {*holds a quote or backslash*}

# ---- Order auto against the diffusion islands --------------------------------

test islands-keep-1 {BBBAB/BABBB is common-centroid by slot, but its islands move the fingers} -body {
    list [errandtiles::grid_is_cc {{B B B A B} {B A B B B}}] \
        [errandtiles::mos_pair::islands_keep_centroids {{B B B A B} {B A B B B}} 1]
} -result {1 0}

test islands-keep-2 {rows that read the same both ways keep their centroids} -body {
    list [errandtiles::mos_pair::islands_keep_centroids {{B B A B B} {B B A B B}} 1] \
        [errandtiles::mos_pair::islands_keep_centroids {{A B B A}} 0]
} -result {1 1}

test mirror-2row-orders {a 1:4 and a 4:1 mirror on two rows get an order that survives the islands} -body {
    set out {}
    foreach ratio {1:4 4:1} {
        set p [errandtiles::mos_pair::parse [list name m type nmos mode mirror ratio $ratio w 2u l 1u fingers 2 rows 2]]
        lappend out [dict get $p order] [errandtiles::mos_pair::islands_keep_centroids [dict get $p grid] 1]
    }
    set out
} -result {BBABB/BBABB 1 AABAA/AABAA 1}

test mirror-2row-none {counts with no order that survives the islands fail plainly, naming the key} -body {
    errandtiles::mos_pair::parse {name m type nmos mode mirror ratio 1:3 w 2u l 1u fingers 1 rows 2}
} -returnCodes error -match glob -result {mos_pair: order: no order of 1:3 fingers on 2 row(s) of 2 is common-centroid}

# The review's refused case, and the 1:4 case of the repair before it
test mirror-2row-13 {a 1:3 mirror of 2-finger units on two rows derives the order that order=ABBB/BBBA draws} -body {
    set out {}
    foreach {ratio order} {1:3 auto 1:3 ABBB/BBBA 1:4 auto} {
        set p [errandtiles::mos_pair::parse [list name m type pmos mode mirror ratio $ratio w 1u l 0.5u fingers 2 rows 2 order $order]]
        lappend out [dict get $p order]
    }
    set out
} -result {ABBB/BBBA ABBB/BBBA BBABB/BBABB}

test mirror-2row-13-build {the 1:3 pmos mirror on two rows draws from order=auto} -body {
    set d [scratch mirror-2row-13-build]
    lassign [errandtiles_run mos_pair name=m type=pmos mode=mirror ratio=1:3 w=1u l=0.5u fingers=2 rows=2 order=auto out=$d] status out
    list $status [files_in $d] [regexp -all -line {^XM[AB] } [read_text $d/m.spice]]
} -result {0 {m.gds m.spice m.sym} 2}

test mirror-2row-limit {a search past its limit says it gave up, not that no order exists} -body {
    set keep $::errandtiles::order_search_limit
    set ::errandtiles::order_search_limit 4
    set r [catch {errandtiles::mos_pair::parse {name m type pmos mode mirror ratio 1:3 w 1u l 0.5u fingers 2 rows 2}} e]
    set ::errandtiles::order_search_limit $keep
    list $r $e
} -match glob -result {1 {mos_pair: order: no common-centroid order of 2:6 fingers on 2 row(s) of 4 that keeps*was found in 4 tried placements; give one with order}}

test explicit-islands {a given order common-centroid by slot but not once broken into islands is refused at parse} -body {
    errandtiles::mos_pair::parse {name m type nmos mode mirror ratio 1:4 w 2u l 1u fingers 2 rows 2 order BBBAB/BABBB}
} -returnCodes error -match glob -result {mos_pair: order: 'BBBAB/BABBB' is common-centroid by slot, but its diffusion islands move the fingers apart*}

# Every distinct grid of the counts, each a list of rows
proc all_grids {counts rows cols} {
    set items {}
    set i 0
    foreach k $counts { lappend items {*}[lrepeat $k [errandtiles::letter $i]]; incr i }
    lappend items {*}[lrepeat [expr {$rows * $cols - [llength $items]}] -]
    set out {}
    foreach flat [arrangements [lsort $items]] {
        set g {}
        for {set r 0} {$r < $rows} {incr r} { lappend g [lrange $flat [expr {$r * $cols}] [expr {$r * $cols + $cols - 1}]] }
        lappend out $g
    }
    return $out
}

proc arrangements {items} {
    if {[llength $items] <= 1} { return [list $items] }
    set out {}
    foreach x [lsort -unique $items] {
        set i [lsearch -exact $items $x]
        foreach rest [arrangements [lreplace $items $i $i]] { lappend out [concat [list $x] $rest] }
    }
    return $out
}

# Counts with a given order that parses and none derived, or the reverse, as "counts rows cols
# dummies: given-order auto-error". Every grid of up to 8 slots is given in turn.
test auto-finds-every-given {order=auto finds an order whenever some given order of the same counts is accepted} -body {
    set misses {}
    foreach {rows cols} {1 2 1 3 1 4 1 5 1 6 1 7 1 8 2 2 2 3 2 4} {
        set n [expr {$rows * $cols}]
        for {set a 1} {$a < $n} {incr a} {
            for {set b $a} {$a + $b <= $n} {incr b} {
                foreach dummies {1 0} {
                    set base [list name m type nmos w 1u l 0.5u fingers $a,$b rows $rows columns $cols dummies $dummies]
                    set auto_ok [expr {![catch {errandtiles::mos_pair::parse [concat $base order auto]} auto_err]}]
                    set given ""
                    foreach g [all_grids [list $a $b] $rows $cols] {
                        if {![catch {errandtiles::mos_pair::parse [concat $base order [errandtiles::grid_string $g]]}]} {
                            set given [errandtiles::grid_string $g]
                            break
                        }
                    }
                    if {$auto_ok != ($given ne "")} { lappend misses "$a:$b $rows $cols $dummies: $given $auto_err" }
                }
            }
        }
    }
    set misses
} -result {}

test auto-finds-every-given-3 {the same for mirrors of a reference and two outputs, on up to 6 slots} -body {
    set misses {}
    foreach {rows cols} {1 3 1 4 1 5 1 6 2 2 2 3} {
        set n [expr {$rows * $cols}]
        for {set a 1} {$a <= $n - 2} {incr a} {
            for {set b 1} {$a + $b <= $n - 1} {incr b} {
                for {set c $b} {$a + $b + $c <= $n} {incr c} {
                    set base [list name m type nmos mode mirror ratio $a:$b:$c w 1u l 0.5u rows $rows columns $cols]
                    set auto_ok [expr {![catch {errandtiles::mos_pair::parse [concat $base order auto]} auto_err]}]
                    set given ""
                    foreach g [all_grids [list $a $b $c] $rows $cols] {
                        if {![catch {errandtiles::mos_pair::parse [concat $base order [errandtiles::grid_string $g]]}]} {
                            set given [errandtiles::grid_string $g]
                            break
                        }
                    }
                    if {$auto_ok != ($given ne "")} { lappend misses "$a:$b:$c $rows $cols: $given $auto_err" }
                }
            }
        }
    }
    set misses
} -result {}

test mirror-2row-build {the 1:4 mirror of 2-finger units on two rows draws} -body {
    set d [scratch mirror-2row-build]
    lassign [errandtiles_run mos_pair name=m type=nmos mode=mirror ratio=1:4 w=2u l=1u fingers=2 rows=2 out=$d] status out
    list $status [files_in $d] [regexp -all -line {^XM[AB] } [read_text $d/m.spice]]
} -result {0 {m.gds m.spice m.sym} 2}

# ---- One capacitor -----------------------------------------------------------

test cmim-one-grid {one capacitor is trivially common-centroid, on any grid} -body {
    list [errandtiles::grid_is_cc {{A -}}] [errandtiles::grid_is_cc {{A B}}] \
        [errandtiles::grid_string [errandtiles::grid_auto cmim_array order {1} 1 2 1]]
} -result {1 0 A-}

test cmim-one-build {a single unit capacitor beside one empty slot draws} -body {
    set d [scratch cmim-one-build]
    lassign [errandtiles_run cmim_array name=c w=10u l=10u units=1 rows=1 columns=2 dummies=0 out=$d] status out
    list $status [files_in $d] [regexp -all -line {^XCA\d+ } [read_text $d/c.spice]]
} -result {0 {c.gds c.spice c.sym} 1}

# ---- Empty items in a count list ---------------------------------------------

foreach {id gen extra key} {
    middle  rppd_array {w=1u l=10u segments=4,,4} segments
    end     rppd_array {w=1u l=10u segments=4,4,} segments
    start   rppd_array {w=1u l=10u segments=,4,4} segments
    units   cmim_array {w=10u l=10u units=2,,2 rows=2 columns=2} units
    fingers mos_pair   {type=nmos w=1u l=0.5u fingers=2,,2} fingers
} {
    test empty-item-$id "an empty item in $key ($extra) fails, names the key, and leaves no file" -body {
        set d [scratch empty-item-$id]
        lassign [errandtiles_run $gen name=t {*}$extra out=$d] status out
        list $status [string match "*: $key: * holds an empty item*" $out] [files_in $d]
    } -result {1 1 {}}
}

test empty-item-spaces {a list with spaces around its commas still parses} -body {
    errandtiles::parse_one rppd_array segments {ints {} {1 64}} { 4 , 4 ,2}
} -result {4 4 2}

# ---- A garbled parameter file ------------------------------------------------

test file-brace {an unbalanced brace names the file's line, and no cell of the file is drawn} -body {
    set d [scratch file-brace]
    set cases [file join $::root tests cases usage unbalanced_brace.tcl]
    lassign [errandtiles_run --file $cases out=$d] status out
    list $status [string match "*unbalanced_brace.tcl:6: unmatched open brace in list*" $out] [files_in $d]
} -result {1 1 {}}

test file-bad-cell {a bad cell anywhere in a file stops the run before any cell is drawn} -body {
    set d [scratch file-bad-cell]
    set cases [file join $::root tests cases usage bad_second_cell.tcl]
    lassign [errandtiles_run --file $cases out=$d] status out
    list $status [string match "*rppd_array bad: rppd_array: w: 1.002 um is off the 5 nm grid*" $out] [files_in $d]
} -result {1 1 {}}

# ---- Guard ring nets ---------------------------------------------------------

test ring-nnet {a single ring of either type refuses nnet, which it would not use} -body {
    set d [scratch ring-nnet]
    set out {}
    foreach type {p n} {
        lassign [errandtiles_run guard_ring name=r type=$type w=2u h=3u nnet=x out=$d] status msg
        lappend out $status [string match "*nnet: a single $type ring takes its net from net*" $msg]
    }
    lappend out [files_in $d]
} -result {1 1 1 1 {}}

cleanupTests
