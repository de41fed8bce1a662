# ------------------------------------------------------------------------------
# npn_pair.tcl
# Matched npn13G2 pairs inside a double ring
# ------------------------------------------------------------------------------

# ---- Parameters --------------------------------------------------------------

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

    # Spacings in nm
    variable core_gap    600
    variable bus_gap     600
    variable bus_pitch   600
    variable bus_w       300
    variable ring_margin 600
}

proc errandtiles::npn_pair::parse {params} {
    variable spec
    set p [errandtiles::parse_params npn_pair $spec $params]
    set n [dict get $p devices]
    set cc [dict get $p cc]
    # One row for one device a side, else two rows in cross-quad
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

# One kit core a cell. It comes from the kit's PCell (core_magic.tcl) because Magic's own npn
# generator gives GDS that the kit's deck refuses.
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

# ---- Layout ------------------------------------------------------------------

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

    # Core frame and terminals (PCell coordinates, nm)
    lassign [lindex [dict get $meta psd_bbox] 0] fx0 fy0 fx1 fy1
    lassign [lindex [dict get $meta metal2] 0] ex0 ey0 ex1 ey1
    set m1 [lsort -integer -index 1 [dict get $meta metal1]]
    lassign [lindex $m1 0] bx0 by0 bx1 by1
    lassign [lindex $m1 end] kx0 ky0 kx1 ky1
    if {[llength [dict get $meta metal2]] != 1 || $by1 >= $ey0 || $ky0 <= $ey1} {
        error "errandtiles: the npn13G2 core [dict get $p nx] is not drawn as this generator expects (one emitter pad between a base strip below and a collector strip above)"
    }

    # Stub points: emitter pad centre, collector strip right end, base strip left end
    set e_x [expr {($ex0 + $ex1) / 2 / 5 * 5}]
    set e_y [expr {($ey0 + $ey1) / 2 / 5 * 5}]
    set c_x [expr {$kx1 - 350}]
    set c_y [expr {($ky0 + $ky1) / 2 / 5 * 5}]
    set b_x [expr {$bx0 + 350}]
    set b_y [expr {($by0 + $by1) / 2 / 5 * 5}]

    # Channels: emitter and collector buses above a row, base buses below
    set up [expr {$split ? {e_a e_b c_a c_b} : {e c_a c_b}}]
    set down {b_a b_b}
    set zup [expr {$bus_gap + [llength $up] * $bus_pitch}]
    set zdown [expr {$bus_gap + [llength $down] * $bus_pitch}]
    set px [expr {$fx1 - $fx0 + $core_gap}]
    set py [expr {$fy1 - $fy0 + $zup + $zdown}]

    # Cores and the same stubs on every device
    set hb [expr {$bus_w / 2}]
    set stubs {}
    set ybus [dict create]
    for {set r 0} {$r < $R} {incr r} {
        set rr [expr {$R - 1 - $r}]
        # Row origin, frame above the base channel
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
            # Emitter: Via2 on its pad
            lappend stubs [list [expr {$ox + $e_x}] [expr {$oy + $e_y}] up $rr $en]
            # Collector and base: Via1 and a 700 x 210 nm Metal2 pad (Metal2's least area)
            foreach {tx ty dir net} [list $c_x $c_y up c_$s $b_x $b_y down b_$s] {
                set x [expr {$ox + $tx}]
                set y [expr {$oy + $ty}]
                errandtiles::paint_nm via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
                errandtiles::paint_nm m2 [expr {$x - 350}] [expr {$y - 105}] [expr {$x + 350}] [expr {$y + 105}]
                lappend stubs [list $x $y $dir $rr $net]
            }
        }
    }

    # Via2, Metal3 across the channel's Metal4 buses, Via3 onto the net's own bus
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

    # Buses to one Metal5 spine a net, left of the array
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

    # Spines and their port labels
    set ylab [expr {$ylo - 1200}]
    set ports [ports $p]
    dict for {net x} $spine {
        set ys {}
        dict for {k y} $ybus { if {[lindex [split $k ,] 1] eq $net} { lappend ys $y } }
        errandtiles::paint_nm m5 [expr {$x - 150}] $ylab [expr {$x + 150}] [expr {[tcl::mathfunc::max {*}$ys] + 150}]
        errandtiles::port_nm $net m5 [expr {$x - 150}] $ylab [expr {$x + 150}] [expr {$ylab + 600}] \
            [expr {[lsearch -exact $ports $net] + 1}]
    }

    # Double ring, ptap inside
    set xspine [tcl::mathfunc::min {*}[dict values $spine]]
    set ix0 [expr {min($xspine - 150, 0) - $ring_margin}]
    set iy0 [expr {$ylab - $ring_margin}]
    set ix1 [expr {max(($C - 1) * $px + $fx1 - $fx0, $sx1) + $ring_margin}]
    set iy1 [expr {$yhi + $hb + $ring_margin}]
    errandtiles::draw_rings pn $ix0 $iy0 $ix1 $iy1 [dict get $p ring] {sub nw} [expr {[lsearch -exact $ports sub] + 1}]

    # Subcircuit, one npn13G2 a device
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
