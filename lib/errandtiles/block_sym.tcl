# ------------------------------------------------------------------------------
# block_sym.tcl
# xschem symbol of a block cell from its netlist
# ------------------------------------------------------------------------------
# tclsh lib/errandtiles/block_sym.tcl CELL NETLIST OUT.sym. The pins take the order of the
# cell's .subckt line, which xschem writes from the cell's own schematic and which signoff's
# extraction keeps, so a placed symbol joins each pin by name. The symbol holds no netlist, so
# xschem descends into the block's own schematic beside it.
set libdir [file dirname [file normalize [info script]]]
source [file join $libdir writers.tcl]

proc fail {message} {
    puts stderr "block_sym: $message"
    exit 1
}

if {[llength $argv] != 3} { fail "usage: block_sym.tcl CELL NETLIST OUT.sym" }
lassign $argv cell path out
if {![file isfile $path]} { fail "no netlist $path" }
set f [open $path]
set text [regsub -all {\n\+} [read $f] { }]
close $f

# First subcircuit, the cell's own
if {![regexp -line -nocase {^\.subckt[ \t]+(.*)$} $text -> line]} { fail "$path holds no .subckt line" }
set words [regexp -all -inline {\S+} $line]
if {[lindex $words 0] ne $cell} { fail "$path: the first subcircuit is [lindex $words 0], not $cell" }
set ports [lrange $words 1 end]
if {![llength $ports]} { fail "$path: subcircuit $cell has no port" }

foreach port $ports {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} { fail "$path: port '$port' of $cell is not a plain name" }
    if {[info exists seen($port)]} { fail "$path: port $port of $cell is given twice" }
    set seen($port) 1
}

errandtiles::write_file $out [errandtiles::block_sym_text $cell $ports]
