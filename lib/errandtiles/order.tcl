# Orders of matched devices along one row: checked or derived common-centroid orders.
# A device is a capital letter (A is the first), a position is a slot of equal pitch, so the
# centroid of a device is the mean of its slot indices. Pure Tcl.

namespace eval errandtiles {
    # Search limit of the order search, as a count of tried placements (never by time).
    variable order_search_limit 200000
}

proc errandtiles::letter {i} { return [format %c [expr {65 + $i}]] }

# Sums of each device's slot indices in a row order: {sums counts}, two dicts letter -> value.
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

# True when every device's mean slot equals the middle slot: 2*sum(slots) == k*(n-1), exact.
proc errandtiles::order_is_cc {order} {
    set n [string length $order]
    lassign [order_sums $order] sums cnt
    dict for {c k} $cnt {
        if {2 * [dict get $sums $c] != $k * ($n - 1)} { return 0 }
    }
    return 1
}

# Offset of each device's centroid from the middle, in slots: a dict letter -> offset.
proc errandtiles::order_offsets {order} {
    set n [string length $order]
    lassign [order_sums $order] sums cnt
    set out [dict create]
    dict for {c k} $cnt {
        dict set out $c [expr {double([dict get $sums $c]) / $k - ($n - 1) / 2.0}]
    }
    return $out
}

# Check a given order against the device counts.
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

# Mirror-symmetric order: pairs interleaved on the left half, in passes that alternate
# direction (AB, BA, AB ...), devices with more pairs left first; the odd device in the middle,
# the right half the mirror.
# Returns "" when no mirror order exists (more than one odd count, or an odd count with an
# even total).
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
        # Devices with pairs left, most left first (ties by letter), so that swapping two
        # counts swaps the two devices' places.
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

# Depth-first search for any common-centroid order, for counts that have no mirror order (two or
# more odd counts): slots are filled left to right, and a device is placed only where the sum of
# its remaining slots can still reach its target. Limited by a count of placements.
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
    # Try devices in the order that keeps the pattern interleaved: not the one just placed.
    set prev [expr {$pos > 0 ? [lindex $slots [expr {$pos - 1}]] : -1}]
    set cand {}
    for {set d 0} {$d < $m} {incr d} { if {$d != $prev} { lappend cand $d } }
    if {$prev >= 0} { lappend cand $prev }
    foreach d $cand {
        set k [lindex $left $d]
        if {$k == 0} continue
        set s [expr {[lindex $sums $d] - $pos}]
        # The k-1 later slots of d lie in pos+1 .. n-1: their sum must be reachable.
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

# The order for `order auto`: the mirror order where one exists, else a searched
# common-centroid order; with cc off and none found, a plain round-robin interleave.
proc errandtiles::order_auto {gen key counts cc} {
    set o [order_mirror $counts]
    if {$o eq ""} { set o [order_search $counts] }
    if {$o ne ""} { return $o }
    if {$cc} {
        param_error $gen $key "no common-centroid order exists for counts [join $counts {:}] (set cc 0 to accept one that is not)"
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

# Diffusion islands of a row of MOS fingers that share diffusion with a common source. Each
# finger has a source side and a drain side; a source region may join fingers of any device, a
# drain region only fingers of one device. island_start: can the fingers i..j (an island) get
# sides so that every shared drain joins one device? Returns the island's first finger's left side
# (S or D), or "" when none works.
proc errandtiles::island_start {order i j} {
    foreach start {D S} {
        set ok 1
        # Boundary b lies between fingers b and b+1; with start S, boundaries i, i+2, ... are drains.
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

# The fewest diffusion breaks that make every island valid, as a sorted list of boundaries (a
# break at b separates fingers b and b+1). For an order that reads the same both ways, the breaks
# are chosen in mirror pairs, so the islands, and with them the finger positions, stay
# symmetric and the centroids stay where the order puts them. Searched by increasing count,
# limited by a count of tried sets.
proc errandtiles::island_breaks {order} {
    variable order_search_limit
    set n [string length $order]
    if {$n <= 1} { return {} }
    set sym [expr {$order eq [string reverse $order]}]
    # The choices: a boundary, or a mirror pair of boundaries.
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

# The islands of an order: a list of {first last start}, start the first finger's left side.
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
