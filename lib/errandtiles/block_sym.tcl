# ------------------------------------------------------------------------------
# block_sym.tcl
# xschem symbol of a block cell from its table
# ------------------------------------------------------------------------------
# tclsh lib/errandtiles/block_sym.tcl TABLE OUT.sym. The symbol holds no netlist, so xschem
# descends into the block's own schematic beside it. The table is checked in full when the
# block is drawn; here only its cell line and port nets are read.
set libdir [file dirname [file normalize [info script]]]
source [file join $libdir writers.tcl]

lassign $argv path out
set f [open $path]
set lines [split [read $f] \n]
close $f

set name ""
set ports {}
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    switch -- [lindex $line 0] {
        cell { set name [lindex $line 1] }
        net  { if {[lindex $line 2] eq "port"} { lappend ports [lindex $line 1] } }
    }
}
if {$name eq "" || ![llength $ports]} { error "block_sym: $path holds no cell line or no port net" }
errandtiles::write_file $out [errandtiles::block_sym_text $name $ports]
