# npn_pair: a matched pair of npn13G2, each side one or more devices, cross-quad (a
# point-symmetric grid of two rows, ABBA/BAAB) when a side has two or more, inside a double ring
# (ptap inside, ntap in n-well outside).
#
# Each device is a core of the kit's npn13G2 PCell (kitcore.tcl): Magic's own npn generator gives
# GDS that the kit's deck refuses. The arrangement, the wiring and the rings are ours. A core's
# terminals, measured from the PCell: the emitter on a Metal2 pad over its emitter windows, the
# collector on the top Metal1 strip, the base on the bottom one. Each terminal gets the same stub
# in every device: Via2 on the emitter pad; Via1, a Metal2 pad and Via2 on the collector strip
# (its right end) and the base strip (its left end); then Metal3 up (emitter, collector) or down
# (base) across all the Metal4 buses of the channel beside the row, Via3 onto its own net's bus.
# Buses of one net in several channels join on a Metal5 spine left of the array, where the ports
# are labelled.
# Ports: c_a b_a e_a c_b b_b e_b sub nw (emitters split), or c_a b_a c_b b_b e sub nw (common
# emitter); sub is the ptap ring, nw the ntap ring.

namespace eval errandtiles::npn_pair {
    namespace path ::errandtiles
    # The kit's npn13G2 PCell draws Nx = 1 to 10 emitters side by side (Ny 1).
    variable spec {
        name     {name {}}
        nx       {int 1 {1 10}}
        devices  {int 1 {1 8}}
        order    {text auto}
        cc       {bool 1}
        emitters {enum split {split common}}
        ring     {length 0.36 {300 10000}}
    }
    variable core_gap 600
    variable bus_gap 600
    variable bus_pitch 600
    variable bus_w 300
    variable ring_margin 600
}

proc errandtiles::npn_pair::parse {params} {
    variable spec
    set p [errandtiles::parse_params npn_pair $spec $params]
    set n [dict get $p devices]
    set cc [dict get $p cc]
    # One device a side: one row, A B. Two or more: two rows, cross-quad.
    set rows [expr {$n == 1 ? 1 : 2}]
    set cols [expr {$n == 1 ? 2 : $n}]
    set order [dict get $p order]
    if {$order eq "auto"} {
        if {$n == 1} {
            if {$cc} {
                errandtiles::param_error npn_pair devices "one device a side can't be common-centroid (cross-quad needs two or more a side; set cc 0)"
            }
            set g {{A B}}
        } else {
            set g [errandtiles::grid_auto npn_pair order [list $n $n] $rows $cols $cc]
        }
    } else {
        set g [errandtiles::grid_check npn_pair order $order [list $n $n] $rows $cols $cc]
    }
    dict set p grid $g
    return $p
}

proc errandtiles::npn_pair::cores {p} {
    set nx [dict get $p nx]
    return [list [list npn13G2 et_npn13g2_nx$nx [dict create Nx $nx]]]
}

proc errandtiles::npn_pair::ports {p} {
    if {[dict get $p emitters] eq "split"} {
        return {c_a b_a e_a c_b b_b e_b sub nw}
    }
    return {c_a b_a c_b b_b e sub nw}
}

proc errandtiles::npn_pair::draw {p} {
    variable core_gap
    variable bus_gap
    variable bus_pitch
    variable bus_w
    variable ring_margin
    lassign [errandtiles::kit_core {*}[lindex [cores $p] 0]] core meta
    errandtiles::new_cell [dict get $p name]
    set split [expr {[dict get $p emitters] eq "split"}]
    set g [dict get $p grid]
    set R [llength $g]
    set C [llength [lindex $g 0]]

    # The core's frame and terminals (PCell coordinates, nm).
    lassign [lindex [dict get $meta psd_bbox] 0] fx0 fy0 fx1 fy1
    lassign [lindex [dict get $meta metal2] 0] ex0 ey0 ex1 ey1
    set m1 [lsort -integer -index 1 [dict get $meta metal1]]
    lassign [lindex $m1 0] bx0 by0 bx1 by1
    lassign [lindex $m1 end] kx0 ky0 kx1 ky1
    if {[llength [dict get $meta metal2]] != 1 || $by1 >= $ey0 || $ky0 <= $ey1} {
        error "errandtiles: the npn13G2 core [dict get $p nx] is not drawn as this generator expects (one emitter pad between a base strip below and a collector strip above)"
    }
    set e_x [expr {($ex0 + $ex1) / 2 / 5 * 5}]
    set e_y [expr {($ey0 + $ey1) / 2 / 5 * 5}]
    set c_x [expr {$kx1 - 350}]
    set c_y [expr {($ky0 + $ky1) / 2 / 5 * 5}]
    set b_x [expr {$bx0 + 350}]
    set b_y [expr {($by0 + $by1) / 2 / 5 * 5}]

    # Nets a side; channel zones: above a row its emitter and collector buses, below it its base
    # buses.
    set up [expr {$split ? {e_a e_b c_a c_b} : {e c_a c_b}}]
    set down {b_a b_b}
    set zup [expr {$bus_gap + [llength $up] * $bus_pitch}]
    set zdown [expr {$bus_gap + [llength $down] * $bus_pitch}]
    set px [expr {$fx1 - $fx0 + $core_gap}]
    set py [expr {$fy1 - $fy0 + $zup + $zdown}]

    set hb [expr {$bus_w / 2}]
    set stubs {}
    set ybus [dict create]
    for {set r 0} {$r < $R} {incr r} {
        set rr [expr {$R - 1 - $r}]
        # Core origin of this row: its frame starts above the row's base zone.
        set oy [expr {$rr * $py + $zdown - $fy0}]
        set top [expr {$oy + $fy1}]
        set bot [expr {$oy + $fy0}]
        set i 0
        foreach net $up { dict set ybus $rr,$net [expr {$top + $bus_gap + $i * $bus_pitch}]; incr i }
        set i 0
        foreach net $down { dict set ybus $rr,$net [expr {$bot - $bus_gap - $i * $bus_pitch}]; incr i }
        for {set c 0} {$c < $C} {incr c} {
            set d [lindex $g $r $c]
            set s [string tolower $d]
            set ox [expr {$c * $px - $fx0}]
            errandtiles::place_nm $core $ox $oy
            set en [expr {$split ? "e_$s" : "e"}]
            # Emitter: Via2 on its pad, Metal3 up.
            lappend stubs [list [expr {$ox + $e_x}] [expr {$oy + $e_y}] up $rr $en]
            # Collector and base: Via1, a Metal2 pad 0.7 um by 0.21 um (Metal2's least area), Via2.
            foreach {tx ty dir net} [list $c_x $c_y up c_$s $b_x $b_y down b_$s] {
                set x [expr {$ox + $tx}]
                set y [expr {$oy + $ty}]
                errandtiles::paint_nm via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
                errandtiles::paint_nm m2 [expr {$x - 350}] [expr {$y - 105}] [expr {$x + 350}] [expr {$y + 105}]
                lappend stubs [list $x $y $dir $rr $net]
            }
        }
    }
    set xs [lmap s $stubs {lindex $s 0}]
    set sx0 [expr {[tcl::mathfunc::min {*}$xs] - 150}]
    set sx1 [expr {[tcl::mathfunc::max {*}$xs] + 150}]
    foreach s $stubs {
        lassign $s x y dir rr net
        errandtiles::paint_nm via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
        set far [expr {$dir eq "up" ? [dict get $ybus $rr,[lindex $up end]] + $hb : [dict get $ybus $rr,[lindex $down end]] - $hb}]
        errandtiles::paint_nm m3 [expr {$x - 150}] [expr {$dir eq "up" ? $y - 150 : $far}] \
            [expr {$x + 150}] [expr {$dir eq "up" ? $far : $y + 150}]
        set yb [dict get $ybus $rr,$net]
        errandtiles::paint_nm via3 [expr {$x - 100}] [expr {$yb - 100}] [expr {$x + 100}] [expr {$yb + 100}]
    }

    # Buses out to their spines, one a net, left of the array.
    set nets [concat $up $down]
    set spine [dict create]
    set j 0
    foreach net $nets { dict set spine $net [expr {$sx0 - 600 - $j * $bus_pitch}]; incr j }
    set ylo [tcl::mathfunc::min {*}[dict values $ybus]]
    set yhi [tcl::mathfunc::max {*}[dict values $ybus]]
    dict for {k y} $ybus {
        set net [lindex [split $k ,] 1]
        set x [dict get $spine $net]
        errandtiles::paint_nm m4 [expr {$x - 150}] [expr {$y - $hb}] $sx1 [expr {$y + $hb}]
        errandtiles::paint_nm via4 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    }
    set ylab [expr {$ylo - 1200}]
    set ports [ports $p]
    dict for {net x} $spine {
        set ys {}
        dict for {k y} $ybus { if {[lindex [split $k ,] 1] eq $net} { lappend ys $y } }
        errandtiles::paint_nm m5 [expr {$x - 150}] $ylab [expr {$x + 150}] [expr {[tcl::mathfunc::max {*}$ys] + 150}]
        errandtiles::port_nm $net m5 [expr {$x - 150}] $ylab [expr {$x + 150}] [expr {$ylab + 600}] \
            [expr {[lsearch $ports $net] + 1}]
    }

    # The double ring: ptap inside, ntap in n-well outside.
    set xspine [tcl::mathfunc::min {*}[dict values $spine]]
    set ix0 [expr {min($xspine - 150, 0) - $ring_margin}]
    set iy0 [expr {$ylab - $ring_margin}]
    set ix1 [expr {max(($C - 1) * $px + $fx1 - $fx0, $sx1) + $ring_margin}]
    set iy1 [expr {$yhi + $hb + $ring_margin}]
    errandtiles::draw_rings pn $ix0 $iy0 $ix1 $iy1 [dict get $p ring] {sub nw} [expr {[lsearch $ports sub] + 1}]

    # The subcircuit: one npn13G2 a device.
    set lines {}
    set n [dict create]
    foreach row $g {
        foreach d $row {
            set s [string tolower $d]
            dict incr n $d
            set en [expr {$split ? "e_$s" : "e"}]
            lappend lines "XQ$d[dict get $n $d] c_$s b_$s $en sub npn13G2 Nx=[dict get $p nx]"
        }
    }
    return [dict create layout gds ports $ports spice [lsort -dictionary $lines]]
}
