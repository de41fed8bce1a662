# ------------------------------------------------------------------------------
# rppd_array.tcl
# Interleaved rppd resistors on one row
# ------------------------------------------------------------------------------

# ---- Parameters --------------------------------------------------------------

namespace eval errandtiles::rppd_array {
    namespace path ::errandtiles
    # Least w 0.5 um (Rppd.a), least l 0.5 um (the PCell's Lmin)
    variable spec {
        name      {name {}}
        w         {length {} {500 100000}}
        l         {length {} {500 1000000}}
        resistors {int {} {1 26}}
        segments  {ints {} {1 64}}
        order     {order auto}
        cc        {bool 1}
        dummies   {bool 1}
        ring      {length 0.36 {300 10000}}
        bulk      {name bn}
    }

    # Neighbouring heads' EXTBlock touches and merges at this space (EXTB.b).
    variable space       360
    # EXTB.c asks 310 nm from EXTBlock to pSD, which reaches 30 nm past the ring's Activ.
    variable ring_gap    400

    # Metal3 tracks
    variable track_w     300
    variable track_pitch 600
    variable track_gap   300
}

# segments: one count for every resistor, or one count a resistor (4,4,2,4)
proc errandtiles::rppd_array::parse {params} {
    variable spec
    set s $spec
    # Without resistors, the count comes from the segments list
    if {![dict exists $params resistors]} {
        dict set s resistors {int 0 {0 26}}
    }
    set p [errandtiles::parse_params rppd_array $s $params]
    set segs [errandtiles::expand_counts rppd_array segments [dict get $p segments] \
                  [dict get $p resistors] resistors]
    set n [llength $segs]
    if {$n > 26} { errandtiles::param_error rppd_array segments "at most 26 resistors" }
    dict set p resistors $n
    dict set p segments $segs
    set cc [dict get $p cc]
    if {[dict get $p order] eq "auto"} {
        dict set p order [errandtiles::order_auto rppd_array order $segs $cc]
    } else {
        errandtiles::order_check rppd_array order [dict get $p order] $segs $cc
    }
    return $p
}

proc errandtiles::rppd_array::ports {p} {
    set out {}
    for {set i 0} {$i < [dict get $p resistors]} {incr i} {
        set c [string tolower [errandtiles::letter $i]]
        lappend out ${c}1 ${c}2
    }
    lappend out [dict get $p bulk]
    return $out
}

# ---- Layout ------------------------------------------------------------------

# Track rows packed left edge first (net -> row)
proc errandtiles::rppd_array::rows {spans} {
    variable track_gap
    set rowend {}
    set out [dict create]
    foreach item [lsort -integer -index 1 $spans] {
        lassign $item net x0 x1
        set r 0
        while {$r < [llength $rowend] && [lindex $rowend $r] + $track_gap > $x0} { incr r }
        if {$r == [llength $rowend]} { lappend rowend $x1 } else { lset rowend $r $x1 }
        dict set out $net $r
    }
    return $out
}

# One kit core {kind cell pcell_params}, a segment of this size. It comes from the kit's PCell
# (core_magic.tcl) because only that carries EXTBlock in the GDS.
proc errandtiles::rppd_array::cores {p} {
    set w [dict get $p w]
    set l [dict get $p l]
    return [list [list rppd et_rppd_w${w}_l${l} \
                      [dict create w [errandtiles::um $w]u l [errandtiles::um $l]u b 0 ps 0.18u]]]
}

# Segments sit on one pitch, so a resistor's centroid is the mean of its slots.
proc errandtiles::rppd_array::draw {p} {
    variable space
    variable ring_gap
    variable track_w
    variable track_pitch
    set w [dict get $p w]
    set l [dict get $p l]
    set bulk [dict get $p bulk]
    lassign [errandtiles::kit_core {*}[lindex [cores $p] 0]] core meta
    errandtiles::new_cell [dict get $p name]

    set order [dict get $p order]
    set slots [split $order ""]
    if {[dict get $p dummies]} { set slots [list - {*}$slots -] }
    set pitch [expr {$w + $space}]
    lassign [lindex [dict get $meta metal1] 0] hb_x0 hb_y0 hb_x1 hb_y1
    lassign [lindex [dict get $meta metal1] 1] ht_x0 ht_y0 ht_x1 ht_y1
    lassign [lindex [dict get $meta extblock_bbox] 0] e_x0 e_y0 e_x1 e_y1
    set yb [expr {($hb_y0 + $hb_y1) / 2 / 5 * 5}]
    set yt [expr {($ht_y0 + $ht_y1) / 2 / 5 * 5}]
    set xc [expr {($hb_x0 + $hb_x1) / 2 / 5 * 5}]

    # Segments, each resistor's chain left to right
    set chain [dict create]
    set i 0
    foreach s $slots {
        set x [expr {$i * $pitch}]
        errandtiles::place_nm $core $x 0
        if {$s ne "-"} { dict lappend chain $s $x }
        incr i
    }
    set xlast [expr {($i - 1) * $pitch}]

    # Ring around the row's EXTBlock
    set rw [dict get $p ring]
    set ix0 [expr {$e_x0 - $ring_gap}]
    set iy0 [expr {$e_y0 - $ring_gap}]
    set ix1 [expr {$xlast + $e_x1 + $ring_gap}]
    set iy1 [expr {$e_y1 + $ring_gap}]
    set nport [expr {2 * [dict get $p resistors] + 1}]
    lassign [errandtiles::draw_ring p $ix0 $iy0 $ix1 $iy1 $rw $bulk $nport] ox0 oy0 ox1 oy1

    # Dummy heads to the ring on Metal1
    if {[dict get $p dummies]} {
        foreach {x0 x1} [list $ix0 [expr {$hb_x1}] [expr {$xlast + $hb_x0}] $ix1] {
            errandtiles::paint_nm m1 $x0 $hb_y0 $x1 $hb_y1
            errandtiles::paint_nm m1 $x0 $ht_y0 $x1 $ht_y1
        }
    }

    # Head nets {side net x}, even segments bottom to top and odd ones top to bottom
    set heads {}
    set lines {}
    for {set r 0} {$r < [dict get $p resistors]} {incr r} {
        set L [errandtiles::letter $r]
        set c [string tolower $L]
        set xs [dict get $chain $L]
        set k [llength $xs]
        for {set j 0} {$j < $k} {incr j} {
            set x [lindex $xs $j]
            set nin [expr {$j == 0 ? "${c}1" : "${c}_$j"}]
            set nout [expr {$j == $k - 1 ? "${c}2" : "${c}_[expr {$j + 1}]"}]
            set sin [expr {$j % 2 ? "t" : "b"}]
            set sout [expr {$j % 2 ? "b" : "t"}]
            lappend heads [list $sin $nin [expr {$x + $xc}]] [list $sout $nout [expr {$x + $xc}]]
            lappend lines "XR${L}$j $nin $nout $bulk rppd w=[errandtiles::spice_m $w] l=[errandtiles::spice_m $l] b=0 m=1"
        }
    }

    # Tracks of each side, Via1, Metal2 stub and Via2 from each head
    set ports [ports $p]
    foreach side {b t} {
        set xs [dict create]
        foreach h $heads {
            lassign $h s net x
            if {$s eq $side} { dict lappend xs $net $x }
        }
        set spans {}
        dict for {net list} $xs {
            set lo [tcl::mathfunc::min {*}$list]
            set hi [tcl::mathfunc::max {*}$list]
            # A lone head (a port) gets a 600 nm track for Metal3's least area (0.144 um2).
            if {$lo == $hi} { set lo [expr {$lo - 150}]; set hi [expr {$hi + 150}] }
            lappend spans [list $net [expr {$lo - $track_w / 2}] [expr {$hi + $track_w / 2}]]
        }
        set row [rows $spans]
        foreach sp $spans {
            lassign $sp net x0 x1
            set k [dict get $row $net]
            if {$side eq "b"} {
                set ty [expr {$oy0 - $track_pitch - $k * $track_pitch}]
                set hy $yb
            } else {
                set ty [expr {$oy1 + $track_pitch + $k * $track_pitch}]
                set hy $yt
            }
            errandtiles::paint_nm m3 $x0 [expr {$ty - $track_w / 2}] $x1 [expr {$ty + $track_w / 2}]
            foreach x [dict get $xs $net] {
                errandtiles::via_nm via1 $x $hy
                errandtiles::paint_nm m2 [expr {$x - $track_w / 2}] $hy [expr {$x + $track_w / 2}] $ty
                errandtiles::via_nm via2 $x $ty
            }
            set idx [lsearch -exact $ports $net]
            if {$idx >= 0} {
                errandtiles::port_nm $net m3 $x0 [expr {$ty - $track_w / 2}] $x1 \
                    [expr {$ty + $track_w / 2}] [expr {$idx + 1}]
            }
        }
    }
    return [dict create layout gds ports $ports spice $lines]
}
