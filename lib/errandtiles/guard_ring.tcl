# guard_ring: a closed tap ring around an inner box. Type p: a ptap ring (p+ Activ on the
# substrate, a contact strip, Metal1 over the whole ring) whose net is a labelled port. The ntap
# ring in n-well comes with the pmos pair.
#
# draw_ring is also the ring of every other primitive, so every device sits in a ring of its own
# cell.

namespace eval errandtiles::guard_ring {
    namespace path ::errandtiles
    # Kit minima: Activ around a contact 0.07 um on each side of a 0.16 um contact (Cnt.c).
    variable spec {
        name   {name {}}
        type   {enum p {p}}
        w      {length {} {300 1000000}}
        h      {length {} {300 1000000}}
        ring   {length 0.36 {300 10000}}
        net    {name sub}
    }
}

proc errandtiles::guard_ring::parse {params} {
    variable spec
    return [errandtiles::parse_params guard_ring $spec $params]
}

proc errandtiles::guard_ring::cores {p} { return {} }

# Draw a ring in the edit cell around the inner box (x0 y0)-(x1 y1), nm, ring width rw.
# The contact strip runs along the middle of the ring, 0.16 um wide; Metal1 covers the ring.
# A port label of the net sits on the middle of the bottom side. Returns the outer box.
proc errandtiles::draw_ring {type x0 y0 x1 y1 rw net index} {
    if {$type ne "p"} { error "internal: ring type $type" }
    set ox0 [expr {$x0 - $rw}]; set oy0 [expr {$y0 - $rw}]
    set ox1 [expr {$x1 + $rw}]; set oy1 [expr {$y1 + $rw}]
    foreach layer {psd m1} {
        paint_nm $layer $ox0 $oy0 $ox1 $y0
        paint_nm $layer $ox0 $y1 $ox1 $oy1
        paint_nm $layer $ox0 $y0 $x0 $y1
        paint_nm $layer $x1 $y0 $ox1 $y1
    }
    # Contact strip: 160 nm, its offset from the outer edge rounded down to the 5 nm grid.
    set c [expr {(($rw - 160) / 2) / 5 * 5}]
    set cx0 [expr {$ox0 + $c}]; set cy0 [expr {$oy0 + $c}]
    set cx1 [expr {$ox1 - $c}]; set cy1 [expr {$oy1 - $c}]
    paint_nm psc $cx0 $cy0 $cx1 [expr {$cy0 + 160}]
    paint_nm psc $cx0 [expr {$cy1 - 160}] $cx1 $cy1
    paint_nm psc $cx0 $cy0 [expr {$cx0 + 160}] $cy1
    paint_nm psc [expr {$cx1 - 160}] $cy0 $cx1 $cy1
    set mx [expr {($x0 + $x1) / 2 / 5 * 5}]
    port_nm $net m1 [expr {$mx - 100}] $oy0 [expr {$mx + 100}] $y0 $index
    return [list $ox0 $oy0 $ox1 $oy1]
}

# The guard_ring cell: the ring alone, inner box at the origin; its one port is the net.
proc errandtiles::guard_ring::draw {p} {
    errandtiles::new_cell [dict get $p name]
    set w [dict get $p w]
    set h [dict get $p h]
    errandtiles::draw_ring [dict get $p type] 0 0 $w $h [dict get $p ring] [dict get $p net] 1
    return [dict create layout mag ports [list [dict get $p net]] spice {}]
}
