# mos_pair: a common-centroid pair of sg13_lv_nmos or sg13_lv_pmos devices with a common source.
#
# The fingers of both devices lie in one row, in the given or derived common-centroid order, on
# shared diffusion: a source region joins fingers of either device, a drain region only fingers
# of one device, and where the order asks otherwise the diffusion breaks into islands (breaks in
# mirror pairs, so the finger positions stay symmetric). Each island is drawn by the kit's
# sg13g2::sg13_lv_nmos_draw (or _pmos_draw) with separate gates, guard off, into a cell of its
# own. A dummy finger stands at each end on its own diffusion, every terminal on the bulk, so
# netgen drops it as shorted. Every source/drain contact strip runs on Metal1 down across all the
# bottom buses and every gate up across all the top buses, one Metal2 bus a net, so every finger
# of either device has the same wiring; Via1 lands each on its own net's bus. The cell's own tap
# ring (ptap for nmos, ntap in n-well for pmos) is the bulk, tied to the bulk buses.
# Ports: d_a g_a d_b g_b s b.

namespace eval errandtiles::mos_pair {
    namespace path ::errandtiles
    # Kit ranges of sg13_lv_nmos/pmos: a finger 0.15 um wide or more, l 0.13 um or more (the
    # kit's wmin and lmin); the upper bounds are this generator's own (10 um a finger).
    variable spec {
        name     {name {}}
        type     {enum {} {nmos pmos}}
        w        {length {} {150 10000}}
        l        {length {} {130 10000}}
        fingers  {ints {} {1 32}}
        order    {order auto}
        cc       {bool 1}
        dummies  {bool 1}
        ring     {length 0.36 {300 10000}}
    }
    # Gaps in nm: between island cells, from the row to the first bus, bus pitch, and from
    # everything inside to the ring.
    variable island_gap 600
    variable bus_gap 500
    variable bus_pitch 600
    variable bus_w 300
    variable ring_margin 600
}

proc errandtiles::mos_pair::parse {params} {
    variable spec
    set p [errandtiles::parse_params mos_pair $spec $params]
    set f [dict get $p fingers]
    if {[llength $f] == 1} { set f [lrepeat 2 [lindex $f 0]] }
    if {[llength $f] != 2} {
        errandtiles::param_error mos_pair fingers "a pair has two devices: give one count or two, not [llength $f]"
    }
    dict set p fingers $f
    set cc [dict get $p cc]
    if {[dict get $p order] eq "auto"} {
        dict set p order [errandtiles::order_auto mos_pair order $f $cc]
    } else {
        errandtiles::order_check mos_pair order [dict get $p order] $f $cc
    }
    return $p
}

proc errandtiles::mos_pair::cores {p} { return {} }

proc errandtiles::mos_pair::ports {p} {
    return {d_a g_a d_b g_b s b}
}

# The island cell of nf fingers, drawn once a session by the kit's proc: gates apart, a poly
# contact on top of each finger, diffusion shared between fingers, no vias. Returns {cell
# geometry}, the geometry measured from what the kit drew (nm): the cell's box; the gates' x
# intervals (the channel, nfet/pfet), left to right; the Metal1 x intervals over the gate
# contacts and over the source/drain contacts; and the y middles of those two Metal1 bands.
proc errandtiles::mos_pair::island {type w l nf} {
    set cell et_${type}_w${w}_l${l}_nf${nf}
    if {[cellname list exists $cell] eq "0"} {
        load $cell -silent
        box values 0 0 0 0
        set pp [dict merge [sg13g2::sg13_lv_${type}_defaults] [dict create \
            w [errandtiles::um $w] l [errandtiles::um $l] nf $nf m 1 guard 0 conn_gates 0 \
            gate_ring 0 doports 0 topc 1 botc 0 doverlap 1 full_metal 1 viasrc 0 viadrn 0 viagate 0]]
        sg13g2::sg13_lv_${type}_draw $pp
    } else {
        load $cell -silent
    }
    set fet [expr {$type eq "nmos" ? "nfet" : "pfet"}]
    set dc [expr {$type eq "nmos" ? "ndc" : "pdc"}]
    set g [dict create]
    set cb [probe all 0 0 0 0 1]
    lassign $cb bx0 by0 bx1 by1
    dict set g cell $cb
    lassign [probe $fet $bx0 $by0 $bx1 $by1] - fy0 - fy1
    lassign [probe pc $bx0 $fy1 $bx1 $by1] - py0 - py1
    lassign [probe $dc $bx0 $fy0 $bx1 $fy1] - cy0 - cy1
    dict set g gates [intervals $fet $bx0 $bx1 $fy0 $fy1]
    # Metal1 is painted as m1 and as the contacts (pc, ndc, pdc) that carry it: the tech's allm1.
    dict set g gate_m1 [intervals allm1 $bx0 $bx1 $py0 $py1]
    dict set g sd_m1 [intervals allm1 $bx0 $bx1 $cy0 $cy1]
    dict set g gate_y [expr {($py0 + $py1) / 2 / 5 * 5}]
    dict set g sd_y [expr {($cy0 + $cy1) / 2 / 5 * 5}]
    if {[llength [dict get $g gates]] != $nf || [llength [dict get $g gate_m1]] != $nf
        || [llength [dict get $g sd_m1]] != $nf + 1} {
        error "errandtiles: the kit drew $cell with [llength [dict get $g gates]] gates,\
            [llength [dict get $g gate_m1]] gate contacts and [llength [dict get $g sd_m1]]\
            source/drain contacts, not $nf, $nf and [expr {$nf + 1}]"
    }
    return [list $cell $g]
}

# The bounding box, in nm, of `layer` inside a box of the loaded cell ("" when none); with
# whole set, of the whole cell.
proc errandtiles::mos_pair::probe {layer x0 y0 x1 y1 {whole 0}} {
    select clear
    if {$whole} {
        select top cell
    } else {
        errandtiles::box_nm $x0 $y0 $x1 $y1
        select area $layer
    }
    # An empty selection still has a bounding box (a dot at the origin): ask what is selected.
    set empty [expr {!$whole && ![llength [lindex [what -list] 0]]}]
    set b [select bbox]
    select clear
    if {$empty || $b eq ""} { return "" }
    return [lmap v $b { expr {round($v * 1000)} }]
}

# The x intervals, left to right, where `layer` lies within the band y0..y1 between x0 and x1:
# windows 50 nm wide, each clipped exactly, the touching ones merged.
proc errandtiles::mos_pair::intervals {layer x0 x1 y0 y1} {
    set out {}
    for {set x $x0} {$x < $x1} {incr x 50} {
        set b [probe $layer $x $y0 [expr {min($x + 50, $x1)}] $y1]
        if {$b eq ""} continue
        lassign $b a - c -
        if {[llength $out] && [lindex $out end 1] >= $a} {
            lset out end 1 $c
        } else {
            lappend out [list $a $c]
        }
    }
    return $out
}

proc errandtiles::mos_pair::draw {p} {
    variable island_gap
    variable bus_gap
    variable bus_pitch
    variable bus_w
    variable ring_margin
    set type [dict get $p type]
    set w [dict get $p w]
    set l [dict get $p l]
    set order [dict get $p order]
    set name [dict get $p name]

    # Islands of the order, then a one-finger dummy island at each end.
    set isl {}
    foreach is [errandtiles::islands $order] {
        lassign $is i j start
        lappend isl [list [string range $order $i $j] $start]
    }
    if {[dict get $p dummies]} { set isl [list {- D} {*}$isl {- D}] }
    # Draw the island cells first (each its own cell), then the pair.
    set geo [dict create]
    foreach is $isl {
        set nf [string length [lindex $is 0]]
        if {![dict exists $geo $nf]} { dict set geo $nf [island $type $w $l $nf] }
    }
    errandtiles::new_cell $name

    # Place the islands; collect the gates {x0 x1 net}, their channels' x {device x} and the
    # source/drain strips {x0 x1 net}, each strip as wide as the kit's Metal1 on its contact.
    set gates {}
    set strips {}
    set fingers_x {}
    set x 0
    set first 1
    foreach is $isl {
        lassign $is fingers start
        set nf [string length $fingers]
        lassign [dict get $geo $nf] cell g
        lassign [dict get $g cell] cx0 cy0 cx1 cy1
        if {!$first} { set x [expr {$x + $island_gap}] }
        set first 0
        set ox [expr {$x - $cx0}]
        errandtiles::place_nm $cell $ox 0
        set side $start
        for {set i 0} {$i < $nf} {incr i} {
            set d [string index $fingers $i]
            lassign [lindex [dict get $g gates] $i] a c
            lappend fingers_x [list $d [expr {$ox + ($a + $c) / 2.0}]]
            lassign [lindex [dict get $g gate_m1] $i] a c
            set net [expr {$d eq "-" ? "b" : "g_[string tolower $d]"}]
            lappend gates [list [expr {$ox + $a}] [expr {$ox + $c}] $net]
            # The region left of this finger, and after the last finger the one right of it.
            foreach k [expr {$i == $nf - 1 ? [list $i [expr {$i + 1}]] : [list $i]}] {
                set rnet [expr {$d eq "-" ? "b" : ($side eq "S" ? "s" : "d_[string tolower $d]")}]
                lassign [lindex [dict get $g sd_m1] $k] a c
                lappend strips [list [expr {$ox + $a}] [expr {$ox + $c}] $rnet]
                if {$k == $i} { set side [expr {$side eq "S" ? "D" : "S"}] }
            }
        }
        set x [expr {$ox + $cx1}]
        set ymin [expr {[info exists ymin] ? min($ymin, $cy0) : $cy0}]
        set ymax [expr {[info exists ymax] ? max($ymax, $cy1) : $cy1}]
    }
    set xmax $x
    # The drawn positions must keep the order's centroids: breaks in the diffusion shift them
    # unless they are symmetric.
    if {[dict get $p cc]} {
        set sum [dict create]; set cnt [dict create]
        foreach f $fingers_x {
            lassign $f d fx
            if {$d eq "-"} continue
            dict set sum $d [expr {([dict exists $sum $d] ? [dict get $sum $d] : 0) + $fx}]
            dict incr cnt $d
        }
        set ca [expr {[dict get $sum A] / [dict get $cnt A]}]
        set cb [expr {[dict get $sum B] / [dict get $cnt B]}]
        if {abs($ca - $cb) > 2.5} {
            error "errandtiles: mos_pair $name: the islands of '$order' put the centroids [format %.3f [expr {abs($ca - $cb) / 1000.0}]] um apart" {} [list ERRANDTILES PARAM order]
        }
    }
    lassign [dict get $geo [lindex [dict keys $geo] 0]] - g
    set sd_y [dict get $g sd_y]
    set gate_y [dict get $g gate_y]

    # Buses: bottom rows s d_a d_b b, top rows g_a g_b b, from the row outwards.
    set bot {s d_a d_b b}
    set top {g_a g_b b}
    set hb [expr {$bus_w / 2}]
    set ybot [dict create]
    set i 0
    foreach net $bot { dict set ybot $net [expr {$ymin - $bus_gap - $i * $bus_pitch}]; incr i }
    set ytop [dict create]
    set i 0
    foreach net $top { dict set ytop $net [expr {$ymax + $bus_gap + $i * $bus_pitch}]; incr i }
    set ylow [expr {$ymin - $bus_gap - ([llength $bot] - 1) * $bus_pitch - $hb}]
    set yhigh [expr {$ymax + $bus_gap + ([llength $top] - 1) * $bus_pitch + $hb}]
    set mids [lmap s [concat $strips $gates] { expr {([lindex $s 0] + [lindex $s 1]) / 2 / 5 * 5} }]
    set sx0 [tcl::mathfunc::min {*}$mids]
    set sx1 [tcl::mathfunc::max {*}$mids]

    foreach s $strips {
        lassign $s a c net
        errandtiles::paint_nm m1 $a $ylow $c $sd_y
        errandtiles::via_nm via1 [expr {($a + $c) / 2 / 5 * 5}] [dict get $ybot $net]
    }
    foreach s $gates {
        lassign $s a c net
        errandtiles::paint_nm m1 $a $gate_y $c $yhigh
        errandtiles::via_nm via1 [expr {($a + $c) / 2 / 5 * 5}] [dict get $ytop $net]
    }

    # The ring around everything, and the bulk buses out onto its left and right sides.
    set rw [dict get $p ring]
    set ix0 [expr {-$ring_margin}]
    set iy0 [expr {$ylow - $ring_margin}]
    set ix1 [expr {$xmax + $ring_margin}]
    set iy1 [expr {$yhigh + $ring_margin}]
    set rtype [expr {$type eq "nmos" ? "p" : "n"}]
    set ports [ports $p]
    lassign [errandtiles::draw_ring $rtype $ix0 $iy0 $ix1 $iy1 $rw b [expr {[lsearch $ports b] + 1}]] ox0 oy0 ox1 oy1
    if {$type eq "pmos"} {
        # The pmos row sits in the n-well that the ntap ring ties.
        set e $::errandtiles::nwell_enc
        errandtiles::paint_nm nwell [expr {$ox0 - $e}] [expr {$oy0 - $e}] [expr {$ox1 + $e}] [expr {$oy1 + $e}]
    }
    set rl [expr {$ix0 - $rw / 2}]
    set rr [expr {$ix1 + $rw / 2}]
    foreach net $bot {
        set y [dict get $ybot $net]
        set bx0 [expr {$net eq "b" ? $rl - 150 : $sx0 - 150}]
        set bx1 [expr {$net eq "b" ? $rr + 150 : $sx1 + 150}]
        errandtiles::paint_nm m2 $bx0 [expr {$y - $hb}] $bx1 [expr {$y + $hb}]
    }
    foreach net $top {
        set y [dict get $ytop $net]
        set bx0 [expr {$net eq "b" ? $rl - 150 : $sx0 - 150}]
        set bx1 [expr {$net eq "b" ? $rr + 150 : $sx1 + 150}]
        errandtiles::paint_nm m2 $bx0 [expr {$y - $hb}] $bx1 [expr {$y + $hb}]
    }
    foreach y [list [dict get $ybot b] [dict get $ytop b]] {
        errandtiles::via_nm via1 $rl $y
        errandtiles::via_nm via1 $rr $y
    }
    # Port labels on the buses, at their left ends (b is labelled on the ring).
    foreach net {d_a g_a d_b g_b s} {
        set y [expr {[dict exists $ybot $net] ? [dict get $ybot $net] : [dict get $ytop $net]}]
        errandtiles::port_nm $net m2 [expr {$sx0 - 150}] [expr {$y - $hb}] [expr {$sx0 + 150}] [expr {$y + $hb}] \
            [expr {[lsearch $ports $net] + 1}]
    }

    # The subcircuit: one device a side, its width the sum of its fingers; the dummies are
    # shorted and left out.
    set model sg13_lv_$type
    set lines {}
    foreach d {A B} k [dict get $p fingers] {
        set c [string tolower $d]
        lappend lines "XM$d d_$c g_$c s b $model w=[errandtiles::spice_m [expr {$k * $w}]] l=[errandtiles::spice_m $l] ng=$k m=1"
    }
    return [dict create layout gds ports $ports spice $lines]
}
