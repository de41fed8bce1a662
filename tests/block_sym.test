# ------------------------------------------------------------------------------
# block_sym.test
# Block cell symbols against the cells' netlists
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set cases  [file join $::root tests cases block_sym]
set blocks [file join $::root build blocks]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set block_cells {ppf modulator mixer driver bfsk_upconv}

proc read_text {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ---- Helpers -----------------------------------------------------------------

# Pins of a symbol in file order, each {name x y} at the centre of its box
proc sym_pins {path} {
    set pins {}
    foreach {-> x1 y1 x2 y2 props} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} [read_text $path]] {
        if {![regexp {(?:^|\s)name=(\S+)} $props -> name]} { error "$path: a pin box without a name" }
        lappend pins [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {![llength $pins]} { error "$path holds no pin" }
    return $pins
}

# Ports of a subcircuit, continuation lines joined
proc subckt_ports {path cell} {
    set text [regsub -all {\n\+} [read_text $path] { }]
    if {![regexp -line -nocase -- "^\\.subckt $cell (.*)$" $text -> ports]} {
        error "$path holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# signoff's extraction of the block cells, once for the whole file
proc extracted {cell} {
    if {![info exists ::extracted_done]} {
        foreach c $::block_cells { file delete [file join $::root build extracted $c.spice] }
        exec sh -c "cd '$::root' && signoff extract signoff/bfsk_upconv.toml $::block_cells" 2>@1
        set ::extracted_done 1
    }
    set f [file join $::root build extracted $cell.spice]
    if {![file exists $f]} { error "signoff extract wrote no $f" }
    return $f
}

# The symbol placed alone, each pin labelled with its own name, netlisted by xschem. The cells'
# own subcircuits are dropped, so only the instance line is left.
proc placed_line {dir cell} {
    set sch [file join $dir tb.sch]
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "C {$cell.sym} 0 0 0 0 {name=x_sym}\n"
    set n 0
    foreach pin [sym_pins [file join $::blocks $cell.sym]] {
        lassign $pin name x y
        append text "C {lab_pin.sym} $x $y 0 0 {name=l[incr n] sig_type=std_logic lab=$name}\n"
    }
    write_text $sch $text
    file mkdir [file join $dir home .xschem]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    set status [catch {exec env HOME=[file join $dir home] xschem -n -s -q -x --rcfile $rc \
        --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$::blocks" \
        -o $dir $sch 2>@1} out]
    set net [file join $dir tb.spice]
    if {$status || ![file exists $net]} { error "xschem failed on $sch: $out" }
    set text [regsub -all {\n\+} [read_text $net] { }]
    set lines [regexp -all -inline -line -nocase "^x_sym .* $cell\$" $text]
    if {[llength $lines] != 1} { error "$net holds [llength $lines] instance lines of $cell" }
    return [lindex $lines 0]
}

# Every port net is driven through its own 10 kohm from a source that the copies share. The
# supplies sit at 0 V and 1.2 V, and each other port at a level and an AC phase of its own.
# Copy x_sym is the placed symbol, x_ref joins each port to the net of its own name and x_rev
# takes the symbol's pins reversed.
proc pin_check_deck {cell line} {
    global models
    set ports [subckt_ports [extracted $cell] $cell]
    set sym_nets [lrange $line 1 end-1]
    set deck "$cell symbol placed by xschem against the extracted cell\n"
    foreach {lib section} {cornerMOSlv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ cornerHBT.lib hbt_typ} {
        append deck ".lib $models/$lib $section\n"
    }
    append deck ".temp 27\n.option klu\n.include [extracted $cell]\n$line\n"
    append deck "x_ref [lmap p $ports {string cat r_ $p}] $cell\n"
    append deck "x_rev [lmap p [lreverse $sym_nets] {string cat v_ $p}] $cell\n"
    set i 0
    foreach p [lsort $ports] {
        switch -- $p {
            vss     { set level 0 }
            vdd     -
            vdd_sw  { set level 1.2 }
            default { set level [format %.4f [expr {0.1 + fmod($i * 0.618034, 1.0)}]] }
        }
        set phase [format %.1f [expr {fmod($i * 137.5, 360.0)}]]
        append deck "V_$p s_$p 0 dc $level ac 1 $phase\n"
        foreach copy {{} r_ v_} { append deck "R_$copy$p s_$p $copy$p 10k\n" }
        incr i
    }
    append deck ".control\nset num_threads=1\nop\n"
    foreach p $ports {
        append deck "let d = v($p)\nlet r = v(r_$p)\nlet w = v(v_$p)\necho \"dc $p \$&d \$&r \$&w\"\n"
    }
    append deck "ac lin 1 100meg 100meg\n"
    foreach p $ports {
        append deck "let d = abs(v($p) - v(r_$p))\nlet w = abs(v(v_$p) - v(r_$p))\n"
        append deck "echo \"ac $p \$&d \$&w\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc ngspice_lines {dir deck} {
    write_text [file join $dir .spiceinit] [join [lmap m {psp103 r3_cmc mosvar} {
        string cat "osdi '" [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $m.osdi] "'"
    }] \n]\n
    write_text [file join $dir run.sp] $deck
    set status [catch {exec sh -c "cd '$dir' && ngspice -b run.sp" 2>@1} out]
    if {$status || [regexp -nocase {error} $out]} { error "ngspice failed in $dir:\n$out" }
    return [regexp -all -inline -line {^(?:dc \S+ \S+|ac \S+) \S+ \S+$} $out]
}

# ---- Writing a symbol ----------------------------------------------------------

proc block_sym {args} {
    set status [catch {exec tclsh [file join $::root lib errandtiles block_sym.tcl] {*}$args 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    return [list [expr {$status ? 1 : 0}] [string trim $out]]
}

test sym-order {the pins keep the order of the cell's .subckt line, continuation included} -body {
    set d [scratch block-sym-good]
    lassign [block_sym t_block [file join $cases good.spice] $d/t_block.sym] status out
    set sym [read_text $d/t_block.sym]
    list $status [lmap p [sym_pins $d/t_block.sym] {lindex $p 0}] [string match *spice_sym_def* $sym]
} -result {0 {out in mid vss} 0}

foreach {id pattern} {
    missing      {block_sym: no netlist */missing.spice}
    not_top      {block_sym: */not_top.spice holds no .subckt line}
    other_first  {block_sym: */other_first.spice: the first subcircuit is t_r, not t_block}
    no_port      {block_sym: */no_port.spice: subcircuit t_block has no port}
    garbled      {block_sym: */garbled.spice: port 'out\}' of t_block is not a plain name}
    doubled_port {block_sym: */doubled_port.spice: port in of t_block is given twice}
} {
    test sym-$id "a netlist case $id fails, names the file and writes no symbol" -body {
        set d [scratch block-sym-$id]
        lassign [block_sym t_block [file join $cases $id.spice] $d/t_block.sym] status out
        list $status [string match $pattern $out] [files_in $d]
    } -result {1 1 {}}
}

test sym-usage {a call without its three arguments fails} -body {
    block_sym t_block
} -result {1 {block_sym: usage: block_sym.tcl CELL NETLIST OUT.sym}}

# ---- Block cells ---------------------------------------------------------------

foreach cell $block_cells {
    test pin-order-$cell "the symbol of $cell lists its pins in the order of the cell's netlist" -body {
        set pins [lmap p [sym_pins [file join $blocks $cell.sym]] {lindex $p 0}]
        set ports [subckt_ports [file join $blocks $cell.spice] $cell]
        if {$pins ne $ports} { return "symbol: $pins; netlist: $ports" }
        return equal
    } -result equal

    test pin-names-$cell "the symbol of $cell placed by xschem joins every pin to the extracted port of its name" -body {
        set d [scratch block-sym-$cell]
        set lines [ngspice_lines $d [pin_check_deck $cell [placed_line $d $cell]]]
        set dc_sym 0; set dc_rev 0; set ac_sym 0; set ac_rev 0
        foreach line $lines {
            if {[lindex $line 0] eq "dc"} {
                lassign $line - - sym ref rev
                set dc_sym [expr {max($dc_sym, abs($sym - $ref))}]
                set dc_rev [expr {max($dc_rev, abs($rev - $ref))}]
            } else {
                lassign $line - - sym rev
                set ac_sym [expr {max($ac_sym, $sym)}]
                set ac_rev [expr {max($ac_rev, $rev)}]
            }
        }
        puts [format "%s: largest difference from the copy joined by name, DC %.3g V and AC %.3g V (reversed pins %.3g V and %.3g V)" \
            $cell $dc_sym $ac_sym $dc_rev $ac_rev]
        set ports [subckt_ports [extracted $cell] $cell]
        list [expr {[llength $lines] == 2 * [llength $ports]}] \
            [expr {$dc_sym < 1e-6 && $ac_sym < 1e-6}] [expr {$dc_rev > 0.01 || $ac_rev > 0.1}]
    } -result {1 1 1}
}

cleanupTests
