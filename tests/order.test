# ------------------------------------------------------------------------------
# order.test
# Checked and derived common-centroid orders
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# ---- Checks ------------------------------------------------------------------

test cc-1 {ABBA and ABBAABBA are common-centroid} -body {
    list [errandtiles::order_is_cc ABBA] [errandtiles::order_is_cc ABBAABBA]
} -result {1 1}

test cc-2 {AABB and ABAB are not} -body {
    list [errandtiles::order_is_cc AABB] [errandtiles::order_is_cc ABAB]
} -result {0 0}

test cc-3 {a non-mirror order with coincident centroids is common-centroid} -body {
    errandtiles::order_is_cc ABABBABA
} -result 1

test cc-4 {a non-CC order is an error naming the rule and the offsets, when cc is asked} -body {
    errandtiles::order_check rppd_array order ABAB {2 2} 1
} -returnCodes error -result {rppd_array: order: 'ABAB' is not common-centroid (centroid offsets in slots: A -0.50, B +0.50)}

test cc-5 {the same order passes with cc off} -body {
    errandtiles::order_check rppd_array order ABAB {2 2} 0
} -result ABAB

test cc-6 {an order with the wrong count of a device is an error} -body {
    errandtiles::order_check rppd_array order ABBAA {2 2} 1
} -returnCodes error -result {rppd_array: order: device A has 3 slots in 'ABBAA' but 2 are asked}

test cc-7 {an order naming no device is an error} -body {
    errandtiles::order_check rppd_array order ABCA {2 1} 0
} -returnCodes error -match glob -result {rppd_array: order: 'C' names no device*}

# ---- Derived orders ----------------------------------------------------------

test auto-1 {4:4:2:4 derives a common-centroid order with the right counts} -body {
    set o [errandtiles::order_auto rppd_array order {4 4 2 4} 1]
    set c [dict create]
    foreach ch [split $o ""] { dict incr c $ch }
    list [errandtiles::order_is_cc $o] [dict get $c A] [dict get $c B] [dict get $c C] [dict get $c D]
} -result {1 4 4 2 4}

test auto-2 {unequal counts in both orders (2:4 and 4:2) give mirrored roles and both are CC} -body {
    set o1 [errandtiles::order_auto g order {2 4} 1]
    set o2 [errandtiles::order_auto g order {4 2} 1]
    list [errandtiles::order_is_cc $o1] [errandtiles::order_is_cc $o2] [string map {A B B A} $o1] $o2
} -result {1 1 ABAABA ABAABA}

test auto-3 {odd counts 3:3:3 have no mirror order; the search finds a CC one} -body {
    list [errandtiles::order_mirror {3 3 3}] [errandtiles::order_is_cc [errandtiles::order_auto g order {3 3 3} 1]]
} -result {{} 1}

test auto-4 {1:1 can't be common-centroid: an error with cc, an interleave without} -body {
    list [catch {errandtiles::order_auto g order {1 1} 1} e] $e [errandtiles::order_auto g order {1 1} 0]
} -result {1 {g: order: no common-centroid order of counts 1:1 fills 2 slots with none empty (set cc 0 to accept one that is not)} AB}

test auto-5 {the reference pair 4:4 derives ABBAABBA} -body {
    errandtiles::order_auto g order {4 4} 1
} -result ABBAABBA

cleanupTests
