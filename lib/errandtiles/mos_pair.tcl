# ------------------------------------------------------------------------------
# mos_pair.tcl
# Common-centroid MOS pairs and current mirrors
# ------------------------------------------------------------------------------

namespace eval errandtiles::mos_pair {
    namespace path ::errandtiles
    # Kit wmin 0.15 um and lmin 0.13 um; the 10 um upper bounds are this generator's own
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
    # Gaps in nm
    variable island_gap  600
    variable bus_gap     500
    variable bus_pitch   600
    variable bus_w       300
    variable ring_margin 600
    variable row_gap     600
}

# ---- Parameters --------------------------------------------------------------

proc errandtiles::mos_pair::parse {params} {
    variable spec
    set p [errandtiles::parse_params mos_pair $spec $params]

    # The kit's generator grows each gate by half of w and of l about its centre on Magic's 5 nm
    # grid, so an odd multiple of 5 nm is drawn 5 nm larger than the netlist says.
    foreach k {w l} {
        set v [dict get $p $k]
        if {$v % 10} {
            errandtiles::param_error mos_pair $k "[errandtiles::um $v] um is off the 10 nm step: the kit's sg13_lv_[dict get $p type] generator centres each gate and would draw [errandtiles::um [expr {$v + 5}]] um"
        }
    }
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
    set dummies [dict get $p dummies]
    if {$order eq "auto"} {
        if {$rows == 1 && $total == $cols} {
            set failed [catch {list [split [errandtiles::order_auto mos_pair order $f $cc] ""]} g opts]
        } else {
            set failed [catch {errandtiles::grid_auto mos_pair order $f $rows $cols $cc} g opts]
        }
        # Breaks in the diffusion move fingers, so an order that is common-centroid by slot can
        # still be refused when drawn. Rows that read the same both ways always survive them,
        # and failing those every common-centroid grid is searched.
        if {$cc && ($failed || ![islands_keep_centroids $g $dummies])} {
            set g [grid_rows_mirror $f $rows $cols]
            if {$g eq ""} {
                set g [errandtiles::grid_search $f $rows $cols [list [namespace current]::islands_keep_centroids_of $dummies]]
            }
            if {$g eq ""} { search_failed $f $rows $cols $dummies }
        } elseif {$failed} {
            return -options $opts $g
        }
    } else {
        set g [errandtiles::grid_check mos_pair order $order $f $rows $cols $cc]
        if {$cc && ![islands_keep_centroids $g $dummies]} {
            errandtiles::param_error mos_pair order "'$order' is common-centroid by slot, but its diffusion islands move the fingers apart (a drain region joins one device only)"
        }
    }
    dict set p grid $g
    dict set p order [errandtiles::grid_string $g]
    return $p
}

proc errandtiles::mos_pair::cores {p} { return {} }

# Refusal of order auto once every search failed, with a wider row offered where one works
proc errandtiles::mos_pair::search_failed {counts rows cols dummies} {
    set limit $::errandtiles::order_search_limit
    set what "[join $counts :] fingers on $rows row(s) of $cols"
    set keep [list [namespace current]::islands_keep_centroids_of $dummies]
    if {$::errandtiles::_grid_tries > $limit} {
        errandtiles::param_error mos_pair order "no common-centroid order of $what that keeps its centroids once the diffusion breaks into islands was found in $limit tried placements; give one with order"
    }
    set by_slot [errandtiles::grid_search $counts $rows $cols errandtiles::grid_any]
    set wider [expr {$cols + 1}]
    set offer ""
    set g [errandtiles::grid_search $counts $rows $wider $keep]
    if {$g ne ""} {
        set offer "; with columns $wider the empty slots, drawn as dummies, allow [errandtiles::grid_string $g]"
    } else {
        set g [errandtiles::grid_search $counts $rows $wider errandtiles::grid_any]
        if {$g ne ""} {
            set offer "; with columns $wider the empty slots make [errandtiles::grid_string $g] common-centroid by slot, but its diffusion islands move the fingers apart"
        }
    }
    if {$by_slot eq ""} {
        errandtiles::param_error mos_pair order "no order of $what is common-centroid$offer"
    }
    errandtiles::param_error mos_pair order "no common-centroid order of $what keeps its centroids once the diffusion breaks into islands$offer"
}

# ---- Orders against the islands ----------------------------------------------

# Finger positions in two unknown pitches, one per island and one per finger, each row
# centred. Centroids that agree in both agree whatever the kit draws.
proc errandtiles::mos_pair::islands_keep_centroids {g dummies} {
    set rows {}
    foreach row $g { lappend rows [row_islands [join $row ""] $dummies] }
    set max_i [tcl::mathfunc::max {*}[lmap isl $rows {llength $isl}]]
    set max_f [tcl::mathfunc::max {*}[lmap isl $rows {string length [join [lmap is $isl {lindex $is 0}] ""]}]]
    set su [dict create]
    set sp [dict create]
    set cnt [dict create]
    foreach isl $rows {
        set n_i [llength $isl]
        set n_f [string length [join [lmap is $isl {lindex $is 0}] ""]]
        set j 0
        set f 0
        foreach is $isl {
            foreach d [split [lindex $is 0] ""] {
                if {$d ne "-"} {
                    dict incr su $d [expr {2 * $j + $max_i - $n_i}]
                    dict incr sp $d [expr {2 * $f + $max_f - $n_f}]
                    dict incr cnt $d
                }
                incr f
            }
            incr j
        }
    }
    set k_a [dict get $cnt A]
    dict for {d k} $cnt {
        if {[dict get $su $d] * $k_a != [dict get $su A] * $k} { return 0 }
        if {[dict get $sp $d] * $k_a != [dict get $sp A] * $k} { return 0 }
    }
    return 1
}

# The same, for a search that passes the grid last
proc errandtiles::mos_pair::islands_keep_centroids_of {dummies g} {
    return [islands_keep_centroids $g $dummies]
}

# Grid of palindromic rows, each device's rows balanced about the middle. The counts of each
# row are searched, then each row is the mirror order of its counts. Empty slots are a device
# of their own with no balance to keep. Empty when none is found within the search limit.
proc errandtiles::mos_pair::grid_rows_mirror {counts rows cols} {
    set total 0
    foreach k $counts { incr total $k }
    set need [concat $counts [expr {$rows * $cols - $total}]]
    set ::errandtiles::_tries 0
    set table [rows_search $need $rows $cols 0 {}]
    if {$table eq ""} { return "" }
    set m [llength $counts]
    set g {}
    foreach row_counts $table {
        set o [errandtiles::order_mirror $row_counts]
        lappend g [split [string map [list [errandtiles::letter $m] -] $o] ""]
    }
    return $g
}

proc errandtiles::mos_pair::rows_search {need rows cols r table} {
    set m [llength $need]
    if {$r == $rows} {
        # Each device's mean row must be the middle one
        for {set d 0} {$d < $m - 1} {incr d} {
            set s 0
            for {set i 0} {$i < $rows} {incr i} { incr s [expr {$i * [lindex $table $i $d]}] }
            if {2 * $s != [lindex $need $d] * ($rows - 1)} { return "" }
        }
        return $table
    }
    set left $need
    foreach row $table {
        for {set d 0} {$d < $m} {incr d} { lset left $d [expr {[lindex $left $d] - [lindex $row $d]}] }
    }
    foreach row [row_choices $left [expr {$rows - $r}] $cols] {
        if {[incr ::errandtiles::_tries] > $::errandtiles::order_search_limit} { return "" }
        set found [rows_search $need $rows $cols [expr {$r + 1}] [concat $table [list $row]]]
        if {$found ne ""} { return $found }
    }
    return ""
}

# Counts one row can take, nearest an even share first
proc errandtiles::mos_pair::row_choices {left rows_left cols} {
    set out {}
    row_fill $left $rows_left $cols 0 {} out
    set scored {}
    foreach row $out {
        set cost 0
        foreach k $row l $left { set cost [expr {$cost + abs($k * $rows_left - $l)}] }
        lappend scored [list $cost $row]
    }
    return [lmap e [lsort -integer -index 0 $scored] {lindex $e 1}]
}

proc errandtiles::mos_pair::row_fill {left rows_left cols d row var} {
    upvar 1 $var out
    set m [llength $left]
    set used 0
    foreach k $row { incr used $k }
    if {$d == $m} {
        if {$used != $cols} return
        set odd 0
        foreach k $row { if {$k % 2} { incr odd } }
        if {$odd > $cols % 2} return
        lappend out $row
        return
    }
    set l [lindex $left $d]
    # What is left must fit the rows below
    set lo [expr {max(0, $l - ($rows_left - 1) * $cols)}]
    set hi [expr {min($l, $cols - $used)}]
    for {set k $lo} {$k <= $hi} {incr k} {
        if {[llength $out] > 4096} return
        row_fill $left $rows_left $cols [expr {$d + 1}] [concat $row $k] out
    }
}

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

# ---- Drawing -----------------------------------------------------------------

# Gate net of device d
proc errandtiles::mos_pair::gate_net {p d} {
    if {$d eq "-"} { return b }
    return [expr {[dict get $p mode] eq "pair" ? "g_[string tolower $d]" : "d_a"}]
}

# Island cell of nf fingers, drawn once a session by the kit's proc. Its geometry is measured
# from what the kit drew, never assumed.
proc errandtiles::mos_pair::island {type w l nf} {
    variable islands_seen
    set cell et_${type}_w${w}_l${l}_nf${nf}
    # Measured once a session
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
    set cb [errandtiles::cell_box]
    lassign $cb bx0 by0 bx1 by1
    dict set g cell $cb
    lassign [errandtiles::paint_in $fet $bx0 $by0 $bx1 $by1] - fy0 - fy1
    lassign [errandtiles::paint_in pc $bx0 $fy1 $bx1 $by1] - py0 - py1
    lassign [errandtiles::paint_in $dc $bx0 $fy0 $bx1 $fy1] - cy0 - cy1
    dict set g gates [intervals $fet $bx0 $bx1 $fy0 $fy1]
    # Metal1 is also painted as the contacts that carry it, so probe allm1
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

# x intervals of a layer in a band. The 150 nm windows are narrower than the least space of
# Metal1 and GatPoly (0.18 um), so no window holds parts of two shapes.
proc errandtiles::mos_pair::intervals {layer x0 x1 y0 y1} {
    set out {}
    for {set x $x0} {$x < $x1} {incr x 150} {
        set b [errandtiles::paint_in $layer $x $y0 [expr {min($x + 150, $x1)}] $y1]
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

# Islands of one row as {fingers start}; dummies are one-finger islands '-'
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

    # Island cells of every row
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

    # Bus nets below and above a row
    set bot [concat s [lmap d $devs {string cat d_ [string tolower $d]}] b]
    set top [expr {$mirror ? {d_a b} : [concat [lmap d $devs {string cat g_ [string tolower $d]}] b]}]
    set hb [expr {$bus_w / 2}]
    set zbot [expr {$bus_gap + ([llength $bot] - 1) * $bus_pitch + $hb}]
    set ztop [expr {$bus_gap + ([llength $top] - 1) * $bus_pitch + $hb}]
    set pitch [expr {$zbot + ($cy1 - $cy0) + $ztop + $row_gap}]

    # Row widths, to centre the rows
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
                # Regions left of each finger, and right of the last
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

    # Breaks in the diffusion shift fingers, so the drawn centroids are checked again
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

    # Buses, strips and gate straps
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

    # Metal3 spines for nets on several rows and for a mirror's gate and reference drain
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

    # Tap ring and bulk buses
    set rw [dict get $p ring]
    set ix0 [expr {min(0, $xs_left) - $ring_margin}]
    set iy0 [expr {-$ring_margin}]
    set ix1 [expr {$wmax + $ring_margin}]
    set iy1 [expr {($R - 1) * $pitch + $zbot + ($cy1 - $cy0) + $ztop + $ring_margin}]
    set rtype [expr {$type eq "nmos" ? "p" : "n"}]
    set ports [ports $p]
    lassign [errandtiles::draw_ring $rtype $ix0 $iy0 $ix1 $iy1 $rw b [expr {[lsearch -exact $ports b] + 1}]] ox0 oy0 ox1 oy1
    if {$type eq "pmos"} {
        # n-well under the pmos rows and the ntap ring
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
    # Port labels, b on the ring
    foreach net $ports {
        if {$net eq "b"} continue
        set k [expr {[dict exists $ybus 0,b,$net] ? "0,b,$net" : "0,t,$net"}]
        set y [dict get $ybus $k]
        errandtiles::port_nm $net m2 $sx0 [expr {$y - $hb}] [expr {$sx0 + 300}] [expr {$y + $hb}] \
            [expr {[lsearch -exact $ports $net] + 1}]
    }

    # Subcircuit, shorted dummies left out
    set model sg13_lv_$type
    set lines {}
    foreach d $devs k [dict get $p counts] {
        set c [string tolower $d]
        lappend lines "XM$d d_$c [gate_net $p $d] s b $model w=[errandtiles::spice_m [expr {$k * $w}]] l=[errandtiles::spice_m $l] ng=$k m=1"
    }
    return [dict create layout gds ports $ports spice $lines]
}
