# mos_pair: common-centroid sg13_lv_nmos or sg13_lv_pmos devices with a common source: a pair
# (mode pair) or a current mirror (mode mirror).
#
# The fingers lie in rows, in the given or derived common-centroid order, on shared diffusion: a
# source region joins fingers of any device, a drain region only fingers of one device, and where
# the order asks otherwise the diffusion breaks into islands (breaks in mirror pairs, so the
# finger positions stay symmetric). Each island is drawn by the kit's sg13g2::sg13_lv_nmos_draw
# (or _pmos_draw) with separate gates, guard off, into a cell of its own. A dummy finger stands at
# each end of every row on its own diffusion, every terminal on the bulk, so netgen drops it as
# shorted; an empty slot of the order ('-') is such a dummy too. Every source/drain contact strip
# runs on Metal1 down across all the row's source/drain buses and every gate up across all its
# gate buses, one Metal2 bus a net, so every finger of every device has the same wiring; Via1
# lands each on its own net's bus. Where a net has buses in more than one row, or two nets are one
# (a mirror's gate and reference drain), Metal3 spines left of the rows join them. The cell's own
# tap ring (ptap for nmos, ntap in n-well for pmos) is the bulk, tied to the bulk buses.
#
# pair:   two devices A and B. Ports: d_a g_a d_b g_b s b.
# mirror: a reference A, its gate on its drain inside the cell, and outputs B, C ... on the same
#         gate, in integer ratios of fingers (ratio 1:4, 2:3, 1:1:2). Ports: d_a d_b ... s b.
# A row order is letters ("ABBA"); more rows are written top row first, separated by '/'
# ("ABBA/BAAB"); '-' is an empty slot.

namespace eval errandtiles::mos_pair {
    namespace path ::errandtiles
    # Kit ranges of sg13_lv_nmos/pmos: a finger 0.15 um wide or more, l 0.13 um or more (the
    # kit's wmin and lmin); the upper bounds are this generator's own (10 um a finger).
    variable spec {
        name     {name {}}
        type     {enum {} {nmos pmos}}
        mode     {enum pair {pair mirror}}
        w        {length {} {150 10000}}
        l        {length {} {130 10000}}
        fingers  {ints 1 {1 64}}
        ratio    {text -}
        rows     {int 1 {1 16}}
        columns  {int 0 {0 256}}
        order    {text auto}
        cc       {bool 1}
        dummies  {bool 1}
        ring     {length 0.36 {300 10000}}
    }
    # Gaps in nm: between island cells, from the row to the first bus, bus pitch, from
    # everything inside to the ring, and between the rows' bus zones.
    variable island_gap 600
    variable bus_gap 500
    variable bus_pitch 600
    variable bus_w 300
    variable ring_margin 600
    variable row_gap 600
}

proc errandtiles::mos_pair::parse {params} {
    variable spec
    set p [errandtiles::parse_params mos_pair $spec $params]
    set f [dict get $p fingers]
    if {[dict get $p mode] eq "pair"} {
        if {[dict get $p ratio] ne "-"} {
            errandtiles::param_error mos_pair ratio "a pair takes fingers, not a ratio (ratio is for mode mirror)"
        }
        if {[llength $f] == 1} { set f [lrepeat 2 [lindex $f 0]] }
        if {[llength $f] != 2} {
            errandtiles::param_error mos_pair fingers "a pair has two devices: give one count or two, not [llength $f]"
        }
    } else {
        set r [dict get $p ratio]
        if {$r eq "-"} { errandtiles::param_error mos_pair ratio "a mirror needs a ratio (1:4, 2:3, 1:1:2)" }
        set parts [split $r :]
        if {[llength $parts] < 2} {
            errandtiles::param_error mos_pair ratio "'$r' is not a ratio of a reference and one or more outputs (1:4)"
        }
        set units {}
        foreach x $parts {
            set v [errandtiles::int_value mos_pair ratio $x]
            if {$v < 1} {
                errandtiles::param_error mos_pair ratio "'$r' gives a device $v units: every device needs one or more"
            }
            lappend units $v
        }
        if {[llength $units] > 8} { errandtiles::param_error mos_pair ratio "at most 7 outputs" }
        if {[llength $f] != 1} {
            errandtiles::param_error mos_pair fingers "a mirror takes one count, the fingers of one unit of its ratio"
        }
        set f [lmap u $units { expr {$u * [lindex $f 0]} }]
    }
    dict set p counts $f
    set total 0
    foreach k $f { incr total $k }
    set rows [dict get $p rows]
    set cols [dict get $p columns]
    if {$cols == 0} { set cols [expr {($total + $rows - 1) / $rows}] }
    dict set p columns $cols
    if {$total > $rows * $cols} {
        errandtiles::param_error mos_pair fingers "$total fingers do not fit $rows row(s) of $cols"
    }
    set cc [dict get $p cc]
    set order [dict get $p order]
    if {$order eq "auto"} {
        if {$rows == 1 && $total == $cols} {
            set g [list [split [errandtiles::order_auto mos_pair order $f $cc] ""]]
        } else {
            set g [errandtiles::grid_auto mos_pair order $f $rows $cols $cc]
        }
    } else {
        set g [errandtiles::grid_check mos_pair order $order $f $rows $cols $cc]
    }
    dict set p grid $g
    dict set p order [errandtiles::grid_string $g]
    return $p
}

proc errandtiles::mos_pair::cores {p} { return {} }

proc errandtiles::mos_pair::devices {p} {
    set out {}
    for {set i 0} {$i < [llength [dict get $p counts]]} {incr i} { lappend out [errandtiles::letter $i] }
    return $out
}

proc errandtiles::mos_pair::ports {p} {
    set out {}
    foreach d [devices $p] {
        set c [string tolower $d]
        lappend out d_$c
        if {[dict get $p mode] eq "pair"} { lappend out g_$c }
    }
    return [concat $out s b]
}

# The gate net of device d.
proc errandtiles::mos_pair::gate_net {p d} {
    if {$d eq "-"} { return b }
    return [expr {[dict get $p mode] eq "pair" ? "g_[string tolower $d]" : "d_a"}]
}

# The island cell of nf fingers, drawn once a session by the kit's proc: gates apart, a poly
# contact on top of each finger, diffusion shared between fingers, no vias. Returns {cell
# geometry}, the geometry measured from what the kit drew (nm): the cell's box; the gates' x
# intervals (the channel, nfet/pfet), left to right; the Metal1 x intervals over the gate
# contacts and over the source/drain contacts; and the y middles of those two Metal1 bands.
proc errandtiles::mos_pair::island {type w l nf} {
    variable islands_seen
    set cell et_${type}_w${w}_l${l}_nf${nf}
    # Measured once a session: the cell, once drawn, does not change.
    if {[info exists islands_seen($cell)] && [cellname list exists $cell] ne "0"} {
        return [list $cell $islands_seen($cell)]
    }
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
    set islands_seen($cell) $g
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
# windows 150 nm wide, each clipped exactly, the touching ones merged. A window narrower than the
# least space between two shapes of these layers (0.18 um: Metal1, GatPoly) never holds parts of
# two of them, so the intervals are exact.
proc errandtiles::mos_pair::intervals {layer x0 x1 y0 y1} {
    set out {}
    for {set x $x0} {$x < $x1} {incr x 150} {
        set b [probe $layer $x $y0 [expr {min($x + 150, $x1)}] $y1]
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

# One row of the order as islands: a list of {fingers start}, fingers a string of letters,
# start the first finger's left side (S or D). Empty slots and the end dummies are islands of
# one finger, '-'.
proc errandtiles::mos_pair::row_islands {row dummies} {
    set isl {}
    if {$dummies} { lappend isl {- D} }
    foreach seg [split [regsub -all -- {-} $row { - }] " "] {
        if {$seg eq ""} continue
        if {$seg eq "-"} { lappend isl {- D}; continue }
        foreach is [errandtiles::islands $seg] {
            lassign $is i j start
            lappend isl [list [string range $seg $i $j] $start]
        }
    }
    if {$dummies} { lappend isl {- D} }
    return $isl
}

proc errandtiles::mos_pair::draw {p} {
    variable island_gap
    variable bus_gap
    variable bus_pitch
    variable bus_w
    variable ring_margin
    variable row_gap
    set type [dict get $p type]
    set w [dict get $p w]
    set l [dict get $p l]
    set name [dict get $p name]
    set g [dict get $p grid]
    set R [llength $g]
    set devs [devices $p]
    set mirror [expr {[dict get $p mode] eq "mirror"}]

    # Islands of every row (top row first, as written), and their cells, drawn first.
    set rows_isl {}
    set geo [dict create]
    foreach row $g {
        set isl [row_islands [join $row ""] [dict get $p dummies]]
        lappend rows_isl $isl
        foreach is $isl {
            set nf [string length [lindex $is 0]]
            if {![dict exists $geo $nf]} { dict set geo $nf [island $type $w $l $nf] }
        }
    }
    lassign [dict get $geo [lindex [dict keys $geo] 0]] - g0
    set sd_y [dict get $g0 sd_y]
    set gate_y [dict get $g0 gate_y]
    set cy0 [tcl::mathfunc::min {*}[lmap k [dict keys $geo] {lindex [dict get [lindex [dict get $geo $k] 1] cell] 1}]]
    set cy1 [tcl::mathfunc::max {*}[lmap k [dict keys $geo] {lindex [dict get [lindex [dict get $geo $k] 1] cell] 3}]]
    errandtiles::new_cell $name

    # Bus nets of a row: below, the source, each drain, the bulk; above, the gates, the bulk.
    set bot [concat s [lmap d $devs {string cat d_ [string tolower $d]}] b]
    set top [expr {$mirror ? {d_a b} : [concat [lmap d $devs {string cat g_ [string tolower $d]}] b]}]
    set hb [expr {$bus_w / 2}]
    set zbot [expr {$bus_gap + ([llength $bot] - 1) * $bus_pitch + $hb}]
    set ztop [expr {$bus_gap + ([llength $top] - 1) * $bus_pitch + $hb}]
    set pitch [expr {$zbot + ($cy1 - $cy0) + $ztop + $row_gap}]

    # Row widths, so every row is centred on one line.
    set widths {}
    foreach isl $rows_isl {
        set wd 0
        foreach is $isl {
            lassign [dict get [lindex [dict get $geo [string length [lindex $is 0]]] 1] cell] a - c -
            incr wd [expr {$c - $a}]
        }
        lappend widths [expr {$wd + ([llength $isl] - 1) * $island_gap}]
    }
    set wmax [tcl::mathfunc::max {*}$widths]

    set gates {}
    set strips {}
    set fingers_xy {}
    for {set r 0} {$r < $R} {incr r} {
        set rr [expr {$R - 1 - $r}]
        set oy [expr {$rr * $pitch + $zbot - $cy0}]
        set x [expr {($wmax - [lindex $widths $r]) / 2 / 5 * 5}]
        set first 1
        foreach is [lindex $rows_isl $r] {
            lassign $is fingers start
            set nf [string length $fingers]
            lassign [dict get $geo $nf] cell ig
            lassign [dict get $ig cell] ix0 - ix1 -
            if {!$first} { set x [expr {$x + $island_gap}] }
            set first 0
            set ox [expr {$x - $ix0}]
            errandtiles::place_nm $cell $ox $oy
            set side $start
            for {set i 0} {$i < $nf} {incr i} {
                set d [string index $fingers $i]
                lassign [lindex [dict get $ig gates] $i] a c
                lappend fingers_xy [list $d [expr {$ox + ($a + $c) / 2.0}] $oy]
                lassign [lindex [dict get $ig gate_m1] $i] a c
                lappend gates [list [expr {$ox + $a}] [expr {$ox + $c}] $rr [gate_net $p $d]]
                # The region left of this finger, and after the last finger the one right of it.
                foreach k [expr {$i == $nf - 1 ? [list $i [expr {$i + 1}]] : [list $i]}] {
                    set rnet [expr {$d eq "-" ? "b" : ($side eq "S" ? "s" : "d_[string tolower $d]")}]
                    lassign [lindex [dict get $ig sd_m1] $k] a c
                    lappend strips [list [expr {$ox + $a}] [expr {$ox + $c}] $rr $rnet]
                    if {$k == $i} { set side [expr {$side eq "S" ? "D" : "S"}] }
                }
            }
            set x [expr {$ox + $ix1}]
        }
    }

    # The drawn positions must keep the order's centroids: breaks in the diffusion shift them
    # unless they are symmetric.
    if {[dict get $p cc]} {
        set sx [dict create]; set sy [dict create]; set cnt [dict create]
        foreach f $fingers_xy {
            lassign $f d fx fy
            if {$d eq "-"} continue
            dict set sx $d [expr {([dict exists $sx $d] ? [dict get $sx $d] : 0) + $fx}]
            dict set sy $d [expr {([dict exists $sy $d] ? [dict get $sy $d] : 0) + $fy}]
            dict incr cnt $d
        }
        set c0 [list [expr {[dict get $sx A] / [dict get $cnt A]}] [expr {[dict get $sy A] / [dict get $cnt A]}]]
        foreach d $devs {
            set c [list [expr {[dict get $sx $d] / [dict get $cnt $d]}] [expr {[dict get $sy $d] / [dict get $cnt $d]}]]
            set off [expr {max(abs([lindex $c 0] - [lindex $c0 0]), abs([lindex $c 1] - [lindex $c0 1]))}]
            if {$off > 2.5} {
                error "mos_pair: order: the islands of '[dict get $p order]' put the centroids of A and $d [format %.3f [expr {$off / 1000.0}]] um apart" {} [list ERRANDTILES PARAM order]
            }
        }
    }

    # Buses of each row, and the strips and gates down and up onto them.
    set mids [lmap s [concat $strips $gates] { expr {([lindex $s 0] + [lindex $s 1]) / 2 / 5 * 5} }]
    set sx0 [expr {[tcl::mathfunc::min {*}$mids] - 150}]
    set sx1 [expr {[tcl::mathfunc::max {*}$mids] + 150}]
    set ybus [dict create]
    for {set rr 0} {$rr < $R} {incr rr} {
        set base [expr {$rr * $pitch + $zbot}]
        set i 0
        foreach net $bot { dict set ybus $rr,b,$net [expr {$base - $bus_gap - $i * $bus_pitch}]; incr i }
        set i 0
        foreach net $top { dict set ybus $rr,t,$net [expr {$base + ($cy1 - $cy0) + $bus_gap + $i * $bus_pitch}]; incr i }
    }
    foreach s $strips {
        lassign $s a c rr net
        set base [expr {$rr * $pitch + $zbot}]
        errandtiles::paint_nm m1 $a [expr {$base - $zbot}] $c [expr {$base - $cy0 + $sd_y}]
        errandtiles::via_nm via1 [expr {($a + $c) / 2 / 5 * 5}] [dict get $ybus $rr,b,$net]
    }
    foreach s $gates {
        lassign $s a c rr net
        set base [expr {$rr * $pitch + $zbot}]
        errandtiles::paint_nm m1 $a [expr {$base - $cy0 + $gate_y}] $c [expr {$base + ($cy1 - $cy0) + $ztop}]
        errandtiles::via_nm via1 [expr {($a + $c) / 2 / 5 * 5}] [dict get $ybus $rr,t,$net]
    }

    # Spines (Metal3, left of the buses): a net with buses in two or more rows, and in a mirror
    # the gate with the reference drain, which are one net.
    set nets [lsort -unique [concat [lrange $bot 0 end-1] [lrange $top 0 end-1]]]
    set spine [dict create]
    set j 0
    foreach net $nets {
        set n 0
        dict for {k y} $ybus { if {[lindex [split $k ,] 2] eq $net} { incr n } }
        if {$n > 1} {
            dict set spine $net [expr {$sx0 - 600 - $j * $bus_pitch}]
            incr j
        }
    }
    set xs_left [expr {[dict size $spine] ? [tcl::mathfunc::min {*}[dict values $spine]] - 150 : $sx0}]

    # The ring around everything, and the bulk buses out onto its left and right sides.
    set rw [dict get $p ring]
    set ix0 [expr {min(0, $xs_left) - $ring_margin}]
    set iy0 [expr {-$ring_margin}]
    set ix1 [expr {$wmax + $ring_margin}]
    set iy1 [expr {($R - 1) * $pitch + $zbot + ($cy1 - $cy0) + $ztop + $ring_margin}]
    set rtype [expr {$type eq "nmos" ? "p" : "n"}]
    set ports [ports $p]
    lassign [errandtiles::draw_ring $rtype $ix0 $iy0 $ix1 $iy1 $rw b [expr {[lsearch $ports b] + 1}]] ox0 oy0 ox1 oy1
    if {$type eq "pmos"} {
        # The pmos rows sit in the n-well that the ntap ring ties.
        set e $::errandtiles::nwell_enc
        errandtiles::paint_nm nwell [expr {$ox0 - $e}] [expr {$oy0 - $e}] [expr {$ox1 + $e}] [expr {$oy1 + $e}]
    }
    set rl [expr {$ix0 - $rw / 2}]
    set rrx [expr {$ix1 + $rw / 2}]
    dict for {k y} $ybus {
        set net [lindex [split $k ,] 2]
        if {$net eq "b"} {
            errandtiles::paint_nm m2 [expr {$rl - 150}] [expr {$y - $hb}] [expr {$rrx + 150}] [expr {$y + $hb}]
            errandtiles::via_nm via1 $rl $y
            errandtiles::via_nm via1 $rrx $y
            continue
        }
        set bx0 [expr {[dict exists $spine $net] ? [dict get $spine $net] - 150 : $sx0}]
        errandtiles::paint_nm m2 $bx0 [expr {$y - $hb}] $sx1 [expr {$y + $hb}]
        if {[dict exists $spine $net]} {
            errandtiles::via_nm via2 [dict get $spine $net] $y
        }
    }
    dict for {net x} $spine {
        set ys {}
        dict for {k y} $ybus { if {[lindex [split $k ,] 2] eq $net} { lappend ys $y } }
        errandtiles::paint_nm m3 [expr {$x - 150}] [expr {[tcl::mathfunc::min {*}$ys] - 150}] \
            [expr {$x + 150}] [expr {[tcl::mathfunc::max {*}$ys] + 150}]
    }
    # Port labels on the bottom row's buses, at their left ends (b is labelled on the ring).
    foreach net $ports {
        if {$net eq "b"} continue
        set k [expr {[dict exists $ybus 0,b,$net] ? "0,b,$net" : "0,t,$net"}]
        set y [dict get $ybus $k]
        errandtiles::port_nm $net m2 $sx0 [expr {$y - $hb}] [expr {$sx0 + 300}] [expr {$y + $hb}] \
            [expr {[lsearch $ports $net] + 1}]
    }

    # The subcircuit: one device a letter, its width the sum of its fingers; the dummies are
    # shorted and left out.
    set model sg13_lv_$type
    set lines {}
    foreach d $devs k [dict get $p counts] {
        set c [string tolower $d]
        lappend lines "XM$d d_$c [gate_net $p $d] s b $model w=[errandtiles::spice_m [expr {$k * $w}]] l=[errandtiles::spice_m $l] ng=$k m=1"
    }
    return [dict create layout gds ports $ports spice $lines]
}
