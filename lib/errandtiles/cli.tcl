# ------------------------------------------------------------------------------
# cli.tcl
# Batch driver of bin/errandtiles inside Magic
# ------------------------------------------------------------------------------
# Magic goes on to its prompt after an error in a script, so everything runs inside one catch,
# and bin/errandtiles trusts only the last line "errandtiles: done N cells".

# The name a cell line gives, or ? where it gives none
proc cell_name {params} {
    expr {[llength $params] % 2 == 0 && [dict exists $params name] ? [dict get $params name] : "?"}
}

proc errandtiles_cli_main {} {
    global env
    set libdir [file dirname [file normalize [info script]]]
    lappend ::auto_path [file dirname $libdir]
    package require errandtiles
    set f [open $env(ERRANDTILES_REQUEST)]
    set lines [split [read $f] \n]
    close $f
    set out [lindex $lines 0]
    set stats [expr {[info exists env(ERRANDTILES_STATS)] && $env(ERRANDTILES_STATS) eq "1"}]
    set n 0
    set t0 [::tcl::clock::milliseconds]
    set source [expr {[info exists env(ERRANDTILES_SOURCE)] ? $env(ERRANDTILES_SOURCE) : "request"}]

    # Every line must read as a Tcl list before anything is drawn
    set cells {}
    set blocks {}
    set number 0
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is list $line]} {
            if {![catch {llength $line} why]} { set why "not a list" }
            error "$source:$number: $why"
        }
        if {[lindex $line 0] eq "block"} {
            lappend blocks [lindex $line 1]
        } else {
            lappend cells $line
        }
    }

    # Every cell parses before anything is drawn, so a bad one leaves no view of any cell
    set cell_ports [dict create]
    set cores {}
    foreach line $cells {
        set gen [lindex $line 0]
        set params [lrange $line 1 end]
        if {[catch {errandtiles::parse $gen $params} p]} {
            error "$gen [cell_name $params]: $p"
        }
        dict set cell_ports [dict get $p name] [errandtiles::ports $gen $p]
        lappend cores {*}[errandtiles::${gen}::cores $p]
    }

    # Connection tables against the cells' ports; a block placed in a later table is known by
    # the ports of its own table
    set tables {}
    foreach path $blocks {
        set table [errandtiles::assemble::read_table $path $cell_ports]
        dict set cell_ports [dict get $table name] [errandtiles::assemble::ports $table]
        lappend tables $table
    }

    # Kit cores of every cell in one KLayout run
    errandtiles::make_cores $cores
    foreach line $cells {
        set gen [lindex $line 0]
        set params [lrange $line 1 end]
        if {[catch {errandtiles::generate $gen $params $out} err]} {
            error "$gen [cell_name $params]: $err"
        }
        incr n
    }
    foreach table $tables {
        errandtiles::assemble::build $table $out
        incr n
    }
    set ms [expr {max(1, [::tcl::clock::milliseconds] - $t0)}]
    if {$stats} {
        puts stderr [format "errandtiles: %d cells in %.2f s, %.1f cells per second (one Magic session)" \
            $n [expr {$ms / 1000.0}] [expr {$n * 1000.0 / $ms}]]
    }
    puts stderr "errandtiles: done $n cells"
}

if {[catch {errandtiles_cli_main} err]} {
    puts stderr "errandtiles: $err"
    exit 1
}
exit 0
