# ------------------------------------------------------------------------------
# guard_ring.tcl
# Tap rings, alone and around every other primitive
# ------------------------------------------------------------------------------

# ---- Parameters --------------------------------------------------------------

namespace eval errandtiles::guard_ring {
    namespace path ::errandtiles
    # Least ring 300 nm: a 160 nm contact with 70 nm of Activ each side (Cnt.c)
    variable spec {
        name   {name {}}
        type   {enum p {p n pn np}}
        w      {length {} {300 1000000}}
        h      {length {} {300 1000000}}
        ring   {length 0.36 {300 10000}}
        net    {text -}
        nnet   {text -}
    }
}

proc errandtiles::guard_ring::parse {params} {
    variable spec
    set p [errandtiles::parse_params guard_ring $spec $params]
    # Default nets: sub for a ptap ring, nw for an ntap ring
    set t [dict get $p type]
    if {[dict get $p net] eq "-"} { dict set p net [expr {$t eq "n" ? "nw" : "sub"}] }
    if {[dict get $p nnet] eq "-"} { dict set p nnet nw }
    if {$t in {p n} && [dict exists $params nnet]} {
        errandtiles::param_error guard_ring nnet "a single $t ring takes its net from net, not nnet"
    }
    foreach k {net nnet} {
        errandtiles::parse_one guard_ring $k {name {}} [dict get $p $k]
    }
    if {$t in {pn np} && [dict get $p net] eq [dict get $p nnet]} {
        errandtiles::param_error guard_ring nnet "the two rings of a double ring need two nets"
    }
    return $p
}

proc errandtiles::guard_ring::cores {p} { return {} }

# ---- Tap rings ---------------------------------------------------------------

# N-well around an ntap's Activ, and Activ to Activ between the two rings of a double ring (nm).
# Both keep each Activ at least 310 nm from the well edge (NW.e and NW.f ask 240 nm).
namespace eval errandtiles {
    variable nwell_enc 310
    variable ring_gap  700
}

# One ring (p or n) of width rw around the inner box, in nm, used by every generator.
# Returns the outer box of the ring's Activ.
proc errandtiles::draw_ring {type x0 y0 x1 y1 rw net index} {
    variable nwell_enc
    switch -- $type {
        p { set diff psd; set cont psc }
        n { set diff nsd; set cont nsc }
        default { error "internal: ring type $type" }
    }
    set ox0 [expr {$x0 - $rw}]; set oy0 [expr {$y0 - $rw}]
    set ox1 [expr {$x1 + $rw}]; set oy1 [expr {$y1 + $rw}]

    # N-well, open inside where there is room
    if {$type eq "n"} {
        set e $nwell_enc
        set wx0 [expr {$ox0 - $e}]; set wy0 [expr {$oy0 - $e}]
        set wx1 [expr {$ox1 + $e}]; set wy1 [expr {$oy1 + $e}]
        set ix0 [expr {$x0 + $e}]; set iy0 [expr {$y0 + $e}]
        set ix1 [expr {$x1 - $e}]; set iy1 [expr {$y1 - $e}]
        if {$ix0 >= $ix1 || $iy0 >= $iy1} {
            paint_nm nwell $wx0 $wy0 $wx1 $wy1
        } else {
            paint_nm nwell $wx0 $wy0 $wx1 $iy0
            paint_nm nwell $wx0 $iy1 $wx1 $wy1
            paint_nm nwell $wx0 $iy0 $ix0 $iy1
            paint_nm nwell $ix1 $iy0 $wx1 $iy1
        }
    }

    # Activ and Metal1
    foreach layer [list $diff m1] {
        paint_nm $layer $ox0 $oy0 $ox1 $y0
        paint_nm $layer $ox0 $y1 $ox1 $oy1
        paint_nm $layer $ox0 $y0 $x0 $y1
        paint_nm $layer $x1 $y0 $ox1 $y1
    }

    # Contact strip, 160 nm, offset rounded down to the 5 nm grid
    set c [expr {(($rw - 160) / 2) / 5 * 5}]
    set cx0 [expr {$ox0 + $c}]; set cy0 [expr {$oy0 + $c}]
    set cx1 [expr {$ox1 - $c}]; set cy1 [expr {$oy1 - $c}]
    paint_nm $cont $cx0 $cy0 $cx1 [expr {$cy0 + 160}]
    paint_nm $cont $cx0 [expr {$cy1 - 160}] $cx1 $cy1
    paint_nm $cont $cx0 $cy0 [expr {$cx0 + 160}] $cy1
    paint_nm $cont [expr {$cx1 - 160}] $cy0 $cx1 $cy1

    # Port at the middle of the bottom side
    set mx [expr {($x0 + $x1) / 2 / 5 * 5}]
    port_nm $net m1 [expr {$mx - 100}] $oy0 [expr {$mx + 100}] $y0 $index
    return [list $ox0 $oy0 $ox1 $oy1]
}

# One ring or two (types p, n, pn, np, inner ring first), nets from the inside out.
# Returns the outer box of the outermost ring's Activ.
proc errandtiles::draw_rings {types x0 y0 x1 y1 rw nets index} {
    variable ring_gap
    set box [list $x0 $y0 $x1 $y1]
    set i 0
    foreach t [split $types ""] net $nets {
        if {$i > 0} {
            lassign $box bx0 by0 bx1 by1
            set g $ring_gap
            set box [list [expr {$bx0 - $g}] [expr {$by0 - $g}] [expr {$bx1 + $g}] [expr {$by1 + $g}]]
        }
        set box [draw_ring $t {*}$box $rw $net [expr {$index + $i}]]
        incr i
    }
    return $box
}

# ---- Cell --------------------------------------------------------------------

# Rings alone, inner box at the origin
proc errandtiles::guard_ring::draw {p} {
    errandtiles::new_cell [dict get $p name]
    set t [dict get $p type]
    switch -- $t {
        p - n { set nets [list [dict get $p net]] }
        pn    { set nets [list [dict get $p net] [dict get $p nnet]] }
        np    { set nets [list [dict get $p nnet] [dict get $p net]] }
    }
    errandtiles::draw_rings $t 0 0 [dict get $p w] [dict get $p h] [dict get $p ring] $nets 1
    return [dict create layout mag ports $nets spice {}]
}
