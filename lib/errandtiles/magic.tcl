# ------------------------------------------------------------------------------
# magic.tcl
# Magic drawing helpers in integer nanometres
# ------------------------------------------------------------------------------

namespace eval errandtiles {}

# Magic with the kit loaded
proc errandtiles::need_magic {} {
    if {[info commands ::magic::tech] eq "" && [info commands ::tech] eq ""} {
        error "errandtiles: drawing needs Magic (run through bin/errandtiles)"
    }
    set t [tech name]
    if {$t ne $::errandtiles::kit} {
        error "errandtiles: Magic has technology '$t' loaded, not $::errandtiles::kit"
    }
}

# ---- Boxes and labels --------------------------------------------------------

# Coordinates stay integer nm until um formats them, so no float lands off the grid.
proc errandtiles::box_nm {x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
}

proc errandtiles::paint_nm {layer x0 y0 x1 y1} {
    box_nm $x0 $y0 $x1 $y1
    paint $layer
}

# Port label with its index
proc errandtiles::port_nm {name layer x0 y0 x1 y1 index} {
    box_nm $x0 $y0 $x1 $y1
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
}

# ---- Probes ------------------------------------------------------------------

# Box of the paint of a layer inside a box of the loaded cell, in nm ("" when none)
proc errandtiles::paint_in {layer x0 y0 x1 y1} {
    select clear
    box_nm $x0 $y0 $x1 $y1
    select area $layer
    # An empty selection still has a box (a dot at the origin), so ask what is selected
    set empty [expr {![llength [lindex [what -list] 0]]}]
    set b [select bbox]
    select clear
    if {$empty || $b eq ""} { return "" }
    return [lmap v $b { expr {round($v * 1000)} }]
}

# Box of the whole loaded cell, in nm
proc errandtiles::cell_box {} {
    select clear
    select top cell
    set b [lmap v [select bbox] { expr {round($v * 1000)} }]
    select clear
    return $b
}

# ---- Cells -------------------------------------------------------------------

# Fresh edit cell. An older cell of the name is dropped from a scratch cell, so one Magic
# session can draw many cells.
proc errandtiles::new_cell {name} {
    load errandtiles_scratch -silent
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name -noprompt
    }
    load $name -silent
    box values 0 0 0 0
}

# Instance with its origin at (x, y) nm
proc errandtiles::place_nm {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x]um [um $y]um
}

# ---- Vias --------------------------------------------------------------------

# One via with a square pad on both metals
proc errandtiles::via_nm {via cx cy {pad 300}} {
    set lower [dict get {via1 m1 via2 m2 via3 m3} $via]
    set upper [dict get {via1 m2 via2 m3 via3 m4} $via]
    set h [expr {$pad / 2}]
    paint_nm $lower [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    paint_nm $upper [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    paint_nm $via [expr {$cx - 100}] [expr {$cy - 100}] [expr {$cx + 100}] [expr {$cy + 100}]
}
