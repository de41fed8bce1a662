# ------------------------------------------------------------------------------
# order.tcl
# Common-centroid orders along one row, and diffusion islands
# ------------------------------------------------------------------------------

namespace eval errandtiles {
    # Searches stop after this many tries, never after a time
    variable order_search_limit 200000
}

# ---- Row orders --------------------------------------------------------------

proc errandtiles::letter {i} { return [format %c [expr {65 + $i}]] }

# Slot sums and counts a device
proc errandtiles::order_sums {order} {
    set sums [dict create]
    set cnt [dict create]
    for {set i 0} {$i < [string length $order]} {incr i} {
        set c [string index $order $i]
        dict incr sums $c $i
        dict incr cnt $c
    }
    return [list $sums $cnt]
}

# Every mean slot on the middle one, in integers
proc errandtiles::order_is_cc {order} {
    set n [string length $order]
    lassign [order_sums $order] sums cnt
    if {[dict size $cnt] < 2} { return 1 }
    dict for {c k} $cnt {
        if {2 * [dict get $sums $c] != $k * ($n - 1)} { return 0 }
    }
    return 1
}

# Centroid offsets from the middle, in slots
proc errandtiles::order_offsets {order} {
    set n [string length $order]
    lassign [order_sums $order] sums cnt
    set out [dict create]
    dict for {c k} $cnt {
        dict set out $c [expr {double([dict get $sums $c]) / $k - ($n - 1) / 2.0}]
    }
    return $out
}

# A given order against the counts
proc errandtiles::order_check {gen key order counts cc} {
    set want [dict create]
    set i 0
    foreach k $counts { dict set want [letter $i] $k; incr i }
    set got [dict create]
    foreach c [split $order ""] { dict incr got $c }
    dict for {c k} $got {
        if {![dict exists $want $c]} {
            param_error $gen $key "'$c' names no device (devices are [join [dict keys $want] {}])"
        }
    }
    dict for {c k} $want {
        set g [expr {[dict exists $got $c] ? [dict get $got $c] : 0}]
        if {$g != $k} {
            param_error $gen $key "device $c has $g slots in '$order' but $k are asked"
        }
    }
    if {$cc && ![order_is_cc $order]} {
        set offs {}
        dict for {c o} [order_offsets $order] { lappend offs "$c [format %+.2f $o]" }
        param_error $gen $key "'$order' is not common-centroid (centroid offsets in slots: [join $offs {, }])"
    }
    return $order
}

# Mirror order: the left half interleaved in passes of alternating direction, the odd device
# in the middle. Empty when two or more counts are odd.
proc errandtiles::order_mirror {counts} {
    set odd {}
    set i 0
    foreach k $counts {
        if {$k % 2} { lappend odd $i }
        incr i
    }
    if {[llength $odd] > 1} { return "" }
    set pairs {}
    foreach k $counts { lappend pairs [expr {$k / 2}] }
    set left ""
    set dir 0
    while {1} {
        # Most pairs left first, ties by letter, so swapped counts swap places
        set idx {}
        for {set i 0} {$i < [llength $pairs]} {incr i} {
            if {[lindex $pairs $i] > 0} { lappend idx [list $i [lindex $pairs $i]] }
        }
        if {![llength $idx]} break
        set idx [lmap e [lsort -integer -decreasing -index 1 $idx] {lindex $e 0}]
        if {$dir} { set idx [lreverse $idx] }
        foreach i $idx {
            append left [letter $i]
            lset pairs $i [expr {[lindex $pairs $i] - 1}]
        }
        set dir [expr {!$dir}]
    }
    set mid [expr {[llength $odd] ? [letter [lindex $odd 0]] : ""}]
    return "$left$mid[string reverse $left]"
}

# Depth-first search for counts with no mirror order. A device takes a slot only where its
# remaining slots can still reach its target sum.
proc errandtiles::order_search {counts} {
    variable order_search_limit
    set n 0
    foreach k $counts { incr n $k }
    set targets {}
    foreach k $counts {
        if {($k * ($n - 1)) % 2} { return "" }
        lappend targets [expr {$k * ($n - 1) / 2}]
    }
    set ::errandtiles::_tries 0
    set slots [lrepeat $n -1]
    set r [order_dfs 0 $n $counts $targets $slots]
    if {$r eq ""} { return "" }
    set s ""
    foreach d $r { append s [letter $d] }
    return $s
}

proc errandtiles::order_dfs {pos n left sums slots} {
    variable order_search_limit
    if {[incr ::errandtiles::_tries] > $order_search_limit} { return "" }
    if {$pos == $n} { return $slots }
    set m [llength $left]
    # Not the device just placed, to keep it interleaved
    set prev [expr {$pos > 0 ? [lindex $slots [expr {$pos - 1}]] : -1}]
    set cand {}
    for {set d 0} {$d < $m} {incr d} { if {$d != $prev} { lappend cand $d } }
    if {$prev >= 0} { lappend cand $prev }
    foreach d $cand {
        set k [lindex $left $d]
        if {$k == 0} continue
        set s [expr {[lindex $sums $d] - $pos}]
        # Bounds on the sum of the k-1 later slots
        set r [expr {$k - 1}]
        set lo [expr {$r * ($pos + 1) + $r * ($r - 1) / 2}]
        set hi [expr {$r * ($n - 1) - $r * ($r - 1) / 2}]
        if {$s < $lo || $s > $hi} continue
        lset left $d [expr {$k - 1}]
        lset sums $d $s
        lset slots $pos $d
        set r [order_dfs [expr {$pos + 1}] $n $left $sums $slots]
        if {$r ne ""} { return $r }
        lset left $d $k
        lset sums $d [expr {$s + $pos}]
    }
    return ""
}

# order auto: mirror, else searched, else (cc off) round robin
proc errandtiles::order_auto {gen key counts cc} {
    variable order_search_limit
    set ::errandtiles::_tries 0
    set o [order_mirror $counts]
    if {$o eq ""} { set o [order_search $counts] }
    if {$o ne ""} { return $o }
    if {$cc} {
        set n 0
        foreach k $counts { incr n $k }
        if {$::errandtiles::_tries > $order_search_limit} {
            param_error $gen $key "no common-centroid order of counts [join $counts {:}] found in $order_search_limit tried placements (set cc 0 to accept one that is not)"
        }
        param_error $gen $key "no common-centroid order of counts [join $counts {:}] fills $n slots with none empty (set cc 0 to accept one that is not)"
    }
    set left $counts
    set o ""
    while {1} {
        set any 0
        for {set i 0} {$i < [llength $left]} {incr i} {
            if {[lindex $left $i] > 0} {
                append o [letter $i]
                lset left $i [expr {[lindex $left $i] - 1}]
                set any 1
            }
        }
        if {!$any} break
    }
    return $o
}

# ---- Diffusion islands -------------------------------------------------------

# A shared source may join any devices, a shared drain only one. Returns the left side (S or D)
# of fingers i..j as one island, or "" when neither works.
proc errandtiles::island_start {order i j} {
    foreach start {D S} {
        set ok 1
        # With start S, boundaries i, i+2, ... are drains
        for {set b $i} {$b < $j} {incr b} {
            set drain [expr {(($b - $i) % 2 == 0) == ($start eq "S")}]
            if {$drain && [string index $order $b] ne [string index $order [expr {$b + 1}]]} {
                set ok 0
                break
            }
        }
        if {$ok} { return $start }
    }
    return ""
}

# Fewest breaks that make every island valid (a break at b splits fingers b and b+1). A
# palindrome takes its breaks in mirror pairs, so its fingers stay symmetric.
proc errandtiles::island_breaks {order} {
    variable order_search_limit
    set n [string length $order]
    if {$n <= 1} { return {} }
    set sym [expr {$order eq [string reverse $order]}]
    # Choices, single or mirror pairs
    set vars {}
    for {set b 0} {$b < $n - 1} {incr b} {
        set m [expr {$n - 2 - $b}]
        if {$sym && $m < $b} continue
        lappend vars [lsort -integer -unique [expr {$sym ? [list $b $m] : [list $b]}]]
    }
    set ::errandtiles::_tries 0
    for {set k 0} {$k <= [llength $vars]} {incr k} {
        set r [island_combos $order $n $vars $k 0 {}]
        if {$r ne "none"} { return $r }
    }
    error "internal: no island split for $order"
}

proc errandtiles::island_combos {order n vars k from chosen} {
    variable order_search_limit
    if {$k == 0} {
        if {[incr ::errandtiles::_tries] > $order_search_limit} {
            error "errandtiles: the island search for '$order' passed its limit of $order_search_limit sets"
        }
        set breaks [lsort -integer [concat {*}$chosen]]
        set i 0
        foreach b [concat $breaks [expr {$n - 1}]] {
            if {[island_start $order $i $b] eq ""} { return none }
            set i [expr {$b + 1}]
        }
        return $breaks
    }
    for {set v $from} {$v <= [llength $vars] - $k} {incr v} {
        set r [island_combos $order $n $vars [expr {$k - 1}] [expr {$v + 1}] [concat $chosen [list [lindex $vars $v]]]]
        if {$r ne "none"} { return $r }
    }
    return none
}

# Islands as {first last start}
proc errandtiles::islands {order} {
    set out {}
    set i 0
    set n [string length $order]
    foreach b [concat [island_breaks $order] [expr {$n - 1}]] {
        lappend out [list $i $b [island_start $order $i $b]]
        set i [expr {$b + 1}]
    }
    return $out
}
