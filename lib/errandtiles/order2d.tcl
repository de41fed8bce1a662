# ------------------------------------------------------------------------------
# order2d.tcl
# Common-centroid orders on a grid of slots
# ------------------------------------------------------------------------------

# ---- Grid strings ------------------------------------------------------------

# Rows top first, '/' between rows, '-' an empty slot ("ABAB/BABA")
proc errandtiles::grid_of {gen key order rows cols} {
    set rl [split $order /]
    if {[llength $rl] != $rows} {
        param_error $gen $key "'$order' has [llength $rl] rows, not $rows"
    }
    set g {}
    foreach r $rl {
        if {![regexp {^[A-Z-]+$} $r]} {
            param_error $gen $key "'$order' is not a grid order (rows of capital letters and -, separated by /)"
        }
        if {[string length $r] != $cols} {
            param_error $gen $key "row '$r' of '$order' has [string length $r] slots, not $cols"
        }
        lappend g [split $r ""]
    }
    return $g
}

proc errandtiles::grid_string {g} {
    return [join [lmap r $g {join $r ""}] /]
}

# ---- Centroids ---------------------------------------------------------------

# Column sums, row sums (from the top) and counts a device
proc errandtiles::grid_sums {g} {
    set sx [dict create]; set sy [dict create]; set k [dict create]
    set rows [llength $g]
    set cols [llength [lindex $g 0]]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set d [lindex $g $r $c]
            if {$d eq "-"} continue
            dict incr sx $d $c
            dict incr sy $d $r
            dict incr k $d
        }
    }
    return [list $sx $sy $k]
}

# Offsets {dx dy} from the middle, in slots, dy upwards
proc errandtiles::grid_offsets {g} {
    set rows [llength $g]
    set cols [llength [lindex $g 0]]
    lassign [grid_sums $g] sx sy k
    set out [dict create]
    foreach d [lsort [dict keys $k]] {
        set n [dict get $k $d]
        dict set out $d [list [expr {double([dict get $sx $d]) / $n - ($cols - 1) / 2.0}] \
                              [expr {($rows - 1) / 2.0 - double([dict get $sy $d]) / $n}]]
    }
    return $out
}

# Every centroid on the middle, in integers
proc errandtiles::grid_is_cc {g} {
    set rows [llength $g]
    set cols [llength [lindex $g 0]]
    lassign [grid_sums $g] sx sy k
    # One device has no second centroid to match
    if {[dict size $k] < 2} { return 1 }
    dict for {d n} $k {
        if {2 * [dict get $sx $d] != $n * ($cols - 1)} { return 0 }
        if {2 * [dict get $sy $d] != $n * ($rows - 1)} { return 0 }
    }
    return 1
}

proc errandtiles::grid_check {gen key order counts rows cols cc} {
    set g [grid_of $gen $key $order $rows $cols]
    set got [dict create]
    foreach r $g { foreach d $r { if {$d ne "-"} { dict incr got $d } } }
    set want [dict create]
    set i 0
    foreach k $counts { dict set want [letter $i] $k; incr i }
    dict for {d n} $got {
        if {![dict exists $want $d]} {
            param_error $gen $key "'$d' names no device (devices are [join [dict keys $want] {}])"
        }
    }
    dict for {d n} $want {
        set h [expr {[dict exists $got $d] ? [dict get $got $d] : 0}]
        if {$h != $n} { param_error $gen $key "device $d has $h slots in '$order' but $n are asked" }
    }
    if {$cc && ![grid_is_cc $g]} {
        set offs {}
        dict for {d o} [grid_offsets $g] {
            lappend offs "$d [format %+.2f [lindex $o 0]] [format %+.2f [lindex $o 1]]"
        }
        param_error $gen $key "'$order' is not common-centroid (centroid offsets x y in slots: [join $offs {, }])"
    }
    return $g
}

# ---- Derived grids -----------------------------------------------------------

# Point-symmetric grid. Each slot of the first half takes the device with most pairs left that
# differs from its neighbours, empty slots first so they reach the corners. Empty when no
# point-symmetric grid exists.
proc errandtiles::grid_auto_cc {counts rows cols} {
    set n [expr {$rows * $cols}]
    set total 0
    foreach k $counts { incr total $k }
    set devs {}
    set pairs [dict create]
    set odd {}
    set empty [expr {$n - $total}]
    if {$empty > 0} { lappend devs - ; dict set pairs - [expr {$empty / 2}]; if {$empty % 2} { lappend odd - } }
    set i 0
    foreach k $counts {
        set d [letter $i]
        lappend devs $d
        dict set pairs $d [expr {$k / 2}]
        if {$k % 2} { lappend odd $d }
        incr i
    }
    if {[llength $odd] > 1 || ([llength $odd] == 1) != ($n % 2 == 1)} { return "" }
    set g [lrepeat $rows [lrepeat $cols ""]]
    for {set idx 0} {$idx < $n / 2} {incr idx} {
        set r [expr {$idx / $cols}]; set c [expr {$idx % $cols}]
        set left [expr {$c > 0 ? [lindex $g $r [expr {$c - 1}]] : ""}]
        set up [expr {$r > 0 ? [lindex $g [expr {$r - 1}] $c] : ""}]
        set best ""
        set bestkey ""
        foreach d $devs {
            set p [dict get $pairs $d]
            if {$p == 0} continue
            # Empty first, then most pairs, then unlike neighbours
            set like [expr {($d eq $left) + ($d eq $up)}]
            set key [list [expr {$d eq "-" ? 0 : 1}] [expr {-$p}] $like]
            if {$best eq "" || [key_less $key $bestkey]} {
                set best $d
                set bestkey $key
            }
        }
        dict set pairs $best [expr {[dict get $pairs $best] - 1}]
        lset g $r $c $best
        set j [expr {$n - 1 - $idx}]
        lset g [expr {$j / $cols}] [expr {$j % $cols}] $best
    }
    if {$n % 2} {
        set m [expr {$n / 2}]
        lset g [expr {$m / $cols}] [expr {$m % $cols}] [lindex $odd 0]
    }
    return $g
}

proc errandtiles::key_less {a b} {
    foreach x $a y $b {
        if {$x < $y} { return 1 }
        if {$x > $y} { return 0 }
    }
    return 0
}

proc errandtiles::grid_auto {gen key counts rows cols cc} {
    set total 0
    foreach k $counts { incr total $k }
    if {$total > $rows * $cols} {
        param_error $gen units "$total units do not fit a $rows x $cols array"
    }
    set g [grid_auto_cc $counts $rows $cols]
    if {$g ne ""} { return $g }
    if {$cc && [llength $counts] > 1} {
        set g [grid_search $counts $rows $cols grid_any]
        if {$g ne ""} { return $g }
        if {$::errandtiles::_grid_tries > $::errandtiles::order_search_limit} {
            param_error $gen $key "no common-centroid order of units [join $counts :] on a $rows x $cols array was found in $::errandtiles::order_search_limit tried placements (give one with order, or set cc 0 to accept one that is not)"
        }
        param_error $gen $key "no common-centroid order of units [join $counts :] fits a $rows x $cols array (set cc 0 to accept one that is not)"
    }
    # Round robin, row by row
    set left $counts
    set flat {}
    while {[llength $flat] < $total} {
        for {set i 0} {$i < [llength $left]} {incr i} {
            if {[lindex $left $i] > 0} {
                lappend flat [letter $i]
                lset left $i [expr {[lindex $left $i] - 1}]
            }
        }
    }
    while {[llength $flat] < $rows * $cols} { lappend flat - }
    set g {}
    for {set r 0} {$r < $rows} {incr r} { lappend g [lrange $flat [expr {$r * $cols}] [expr {$r * $cols + $cols - 1}]] }
    return $g
}

# ---- Searched grids ----------------------------------------------------------

# Every common-centroid grid of the counts, empty slots included, until one passes the command
# prefix accept. Point-symmetric grids are tried first, then any other. Empty when none passes;
# the placements tried are left in _grid_tries, which is past the limit when the search gave up.
proc errandtiles::grid_search {counts rows cols accept} {
    variable order_search_limit
    set n [expr {$rows * $cols}]
    set total 0
    foreach k $counts { incr total $k }
    set need [concat $counts [expr {$n - $total}]]
    set ::errandtiles::_grid_tries 0
    set targets {}
    foreach k $counts {
        if {($k * ($cols - 1)) % 2 || ($k * ($rows - 1)) % 2} { return "" }
        lappend targets [list [expr {$k * ($cols - 1) / 2}] [expr {$k * ($rows - 1) / 2}]]
    }
    set slots [lrepeat $n -1]
    set g [grid_dfs_sym 0 $rows $cols $need $slots $accept]
    if {$g eq "" && $::errandtiles::_grid_tries <= $order_search_limit} {
        set g [grid_dfs 0 $rows $cols $need $targets $slots $accept]
    }
    return $g
}

proc errandtiles::grid_any {g} { return 1 }

# Slots as a grid of letters, the last device index the empty slot
proc errandtiles::grid_from_slots {slots m cols} {
    set g {}
    set row {}
    foreach d $slots {
        lappend row [expr {$d == $m ? "-" : [letter $d]}]
        if {[llength $row] == $cols} { lappend g $row; set row {} }
    }
    return $g
}

# Devices to try at a slot: unlike the left and upper neighbours first
proc errandtiles::grid_candidates {slots pos cols m} {
    set near {}
    if {$pos % $cols > 0} { lappend near [lindex $slots [expr {$pos - 1}]] }
    if {$pos >= $cols} { lappend near [lindex $slots [expr {$pos - $cols}]] }
    set first {}
    set last {}
    for {set d 0} {$d <= $m} {incr d} {
        if {$d in $near} { lappend last $d } else { lappend first $d }
    }
    return [concat $first $last]
}

# First half of the slots, each mirrored through the centre
proc errandtiles::grid_dfs_sym {pos rows cols need slots accept} {
    variable order_search_limit
    if {[incr ::errandtiles::_grid_tries] > $order_search_limit} { return "" }
    set n [expr {$rows * $cols}]
    set m [expr {[llength $need] - 1}]
    if {$pos == $n / 2} {
        if {$n % 2} {
            set odd [lsearch -all -exact [lmap k $need {expr {$k % 2}}] 1]
            if {[llength $odd] != 1} { return "" }
            lset slots $pos [lindex $odd 0]
        } elseif {[llength [lsearch -all -exact [lmap k $need {expr {$k % 2}}] 1]]} {
            return ""
        }
        set g [grid_from_slots $slots $m $cols]
        if {[{*}$accept $g]} { return $g }
        return ""
    }
    foreach d [grid_candidates $slots $pos $cols $m] {
        if {[lindex $need $d] < 2} continue
        lset need $d [expr {[lindex $need $d] - 2}]
        lset slots $pos $d
        lset slots [expr {$n - 1 - $pos}] $d
        set g [grid_dfs_sym [expr {$pos + 1}] $rows $cols $need $slots $accept]
        if {$g ne ""} { return $g }
        lset need $d [expr {[lindex $need $d] + 2}]
    }
    return ""
}

# Least and greatest sum of r columns, and of r rows, among the slots after pos
proc errandtiles::grid_bounds {pos rows cols r} {
    set c [expr {$pos % $cols}]
    set full [expr {$rows - 1 - $pos / $cols}]
    set lo_x 0; set hi_x 0
    set left $r
    for {set j 0} {$j < $cols && $left > 0} {incr j} {
        set t [expr {min($left, $full + ($j > $c))}]
        incr lo_x [expr {$t * $j}]
        incr left -$t
    }
    set left $r
    for {set j [expr {$cols - 1}]} {$j >= 0 && $left > 0} {incr j -1} {
        set t [expr {min($left, $full + ($j > $c))}]
        incr hi_x [expr {$t * $j}]
        incr left -$t
    }
    set lo_y 0; set hi_y 0
    set n [expr {$rows * $cols}]
    for {set i 1} {$i <= $r} {incr i} {
        incr lo_y [expr {($pos + $i) / $cols}]
        incr hi_y [expr {($n - $i) / $cols}]
    }
    return [list $lo_x $hi_x $lo_y $hi_y]
}

# Any grid, each device's column and row sums held to its target
proc errandtiles::grid_dfs {pos rows cols need targets slots accept} {
    variable order_search_limit
    if {[incr ::errandtiles::_grid_tries] > $order_search_limit} { return "" }
    set n [expr {$rows * $cols}]
    set m [expr {[llength $need] - 1}]
    if {$pos == $n} {
        set g [grid_from_slots $slots $m $cols]
        if {[{*}$accept $g]} { return $g }
        return ""
    }
    set x [expr {$pos % $cols}]
    set y [expr {$pos / $cols}]
    foreach d [grid_candidates $slots $pos $cols $m] {
        set k [lindex $need $d]
        if {$k == 0} continue
        set t $targets
        if {$d < $m} {
            lassign [lindex $targets $d] tx ty
            set tx [expr {$tx - $x}]
            set ty [expr {$ty - $y}]
            lassign [grid_bounds $pos $rows $cols [expr {$k - 1}]] lo_x hi_x lo_y hi_y
            if {$tx < $lo_x || $tx > $hi_x || $ty < $lo_y || $ty > $hi_y} continue
            lset t $d [list $tx $ty]
        }
        lset need $d [expr {$k - 1}]
        lset slots $pos $d
        set g [grid_dfs [expr {$pos + 1}] $rows $cols $need $t $slots $accept]
        if {$g ne ""} { return $g }
        lset need $d $k
    }
    return ""
}
