# Batch driver of bin/errandtiles, run inside Magic. Reads its request from the file named by
# ERRANDTILES_REQUEST: first line the output folder, then one cell a line as a Tcl list
# "GENERATOR key value ...". Exits 0 after a last line "errandtiles: done N cells" when every
# cell was written, else 1 after the first error, which goes to stderr naming the cell.
# Magic goes on to its prompt after an error in a script, so everything runs inside one catch.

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
    set cells {}
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend cells $line
    }
    # The kit cores of every cell in one KLayout run (a cell with bad parameters is skipped here
    # and fails below, in its turn).
    set cores {}
    foreach line $cells {
        catch { lappend cores {*}[errandtiles::cores_of [lindex $line 0] [lrange $line 1 end]] }
    }
    errandtiles::make_cores $cores
    foreach line $cells {
        set gen [lindex $line 0]
        set params [lrange $line 1 end]
        if {[catch {errandtiles::generate $gen $params $out} err]} {
            set what [expr {[llength $params] % 2 == 0 && [dict exists $params name] ? [dict get $params name] : "?"}]
            error "$gen $what: $err"
        }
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
