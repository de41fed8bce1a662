# ------------------------------------------------------------------------------
# assemble.test
# Connection tables and the blocks drawn from them
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]
source [file join $::root lib errandtiles writers.tcl]
source [file join $::root lib errandtiles magic.tcl]
source [file join $::root lib errandtiles assemble.tcl]

set cases [file join $::root tests cases assemble]
set ports {
    t_r {a1 a2 b1 b2 bn}
    t_c {a_t a_b b_t b_b}
}

proc table {name} {
    errandtiles::assemble::read_table [file join $::cases $name.table] $::ports
}

# ---- Reading -------------------------------------------------------------------

test table-good {the reference table reads: two instances, four nets, three of them ports} -body {
    set t [table good]
    list [dict get $t name] [dict keys [dict get $t places]] [dict keys [dict get $t nets]] \
        [lmap n [dict keys [dict get $t nets]] {dict get $t nets $n port}]
} -result {t_block {r c} {in mid out vss} {1 0 1 1}}

foreach {id pattern} {
    missing_pin      {*missing_pin.table:6: pin r.b2 of the instance placed here is on no net}
    unknown_pin      {*unknown_pin.table:9: r (t_r) has no pin 'x9' (pins: a1 a2 b1 b2 bn)}
    unknown_instance {*unknown_instance.table:11: no instance 'q' placed above this line}
    doubled_net      {*doubled_net.table:9: net in is doubled (first on line 8)}
    doubled_pin      {*doubled_pin.table:9: pin r.a1 is also on line 8}
    doubled_place    {*doubled_place.table:7: instance r is placed again (first on line 6)}
    unknown_cell     {*unknown_cell.table:7: no cell 't_x' among the block's primitives}
    off_grid         {*off_grid.table:7: x 12.002 um is off the 5 nm grid}
    garbled          {*garbled.table:9: not a list of words}
    no_cell          {*no_cell.table:1: no cell line}
} {
    test table-$id "a table with $id fails and names its line" -body {
        table $id
    } -returnCodes error -match glob -result $pattern
}

test table-labelled {a labelled net is no port, and trunks full is kept} -body {
    set t [table labelled]
    list [dict get $t trunks] [dict get $t nets mid label] [dict get $t nets mid port] \
        [errandtiles::assemble::ports $t]
} -result {full 1 0 {in out vss}}

test table-bad-trunks {a trunks line of an unknown kind names its line} -body {
    table bad_trunks
} -returnCodes error -match glob -result {*bad_trunks.table:6: give: trunks fit*}

test table-missing-file {a table that is not there is an error} -body {
    table no_such_table
} -returnCodes error -match glob -result {*no connection table*}

# ---- Drawing -------------------------------------------------------------------

test block-good {the reference table draws one GDS beside its two primitives} -body {
    set d [scratch block-good]
    lassign [errandtiles_run --file [file join $cases small_cells.tcl] \
        --block [file join $cases good.table] out=$d] status out
    list $status [files_in $d]
} -result {0 {t_block.gds t_c.gds t_c.spice t_c.sym t_r.gds t_r.spice t_r.sym}}

test block-bad-table {a bad table stops the run before any cell is drawn} -body {
    set d [scratch block-bad-table]
    lassign [errandtiles_run --file [file join $cases small_cells.tcl] \
        --block [file join $cases doubled_net.table] out=$d] status out
    list $status [string match {*doubled_net.table:9: net in is doubled*} $out] [files_in $d]
} -result {1 1 {}}

test block-overlap {instances that share a column fail at the second one's place line} -body {
    set d [scratch block-overlap]
    lassign [errandtiles_run --file [file join $cases small_cells.tcl] \
        --block [file join $cases overlap.table] out=$d] status out
    list $status [string match {*overlap.table:7: instance c overlaps r in x*} $out] \
        [lsearch -all -inline [files_in $d] t_block*]
} -result {1 1 {}}

cleanupTests
