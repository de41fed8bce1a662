# ------------------------------------------------------------------------------
# params.test
# Parameter parsing and checks
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# ---- Lengths -----------------------------------------------------------------

test suffixes-1 {a length in every suffix parses to the same nanometres} -body {
    set out {}
    foreach s {1u 1000n 0.001m 1 1.0 1e3n 1000000p 1e9f 1e-9k 1e-3m} {
        lappend out [errandtiles::length_nm g w $s]
    }
    lsort -unique $out
} -result 1000

test suffixes-2 {plain numbers are microns, exact to the nanometre} -body {
    list [errandtiles::length_nm g l 10] [errandtiles::length_nm g l 0.505] [errandtiles::length_nm g l 2.5u]
} -result {10000 505 2500}

test garbled-1 {a garbled number is an error naming the key} -body {
    errandtiles::length_nm rppd_array w 1uu
} -returnCodes error -match glob -result {rppd_array: w: '1uu' is not a number*}

test garbled-2 {an empty or sign-only value is an error} -body {
    list [catch {errandtiles::length_nm g w {}}] [catch {errandtiles::length_nm g w -}] [catch {errandtiles::length_nm g w .}]
} -result {1 1 1}

# ---- Parameter specs ---------------------------------------------------------

# Spec of a test generator
set spec {
    name {name   {}}
    w    {length {} {500 100000}}
    n    {int    2  {1 8}}
    cc   {bool   1}
}

test grid-1 {a value off the 5 nm grid is an error naming the rule} -body {
    errandtiles::parse_params g $spec {name x w 1.002}
} -returnCodes error -result {g: w: 1.002 um is off the 5 nm grid}

test grid-2 {the next grid point passes} -body {
    dict get [errandtiles::parse_params g $spec {name x w 1.005}] w
} -result 1005

test min-1 {just under the kit's minimum is an error} -body {
    errandtiles::parse_params g $spec {name x w 0.495}
} -returnCodes error -result {g: w: 0.495 um is under the kit's minimum of 0.500 um}

test min-2 {the minimum itself passes} -body {
    dict get [errandtiles::parse_params g $spec {name x w 0.5u}] w
} -result 500

test max-1 {just over the maximum is an error} -body {
    errandtiles::parse_params g $spec {name x w 100.005}
} -returnCodes error -match glob -result {g: w: 100.005 um is over the maximum*}

test int-1 {an integer out of range is an error} -body {
    list [catch {errandtiles::parse_params g $spec {name x w 1 n 0}} e1] $e1 \
         [catch {errandtiles::parse_params g $spec {name x w 1 n 9}} e2] $e2
} -result {1 {g: n: 0 is under the minimum of 1} 1 {g: n: 9 is over the maximum of 8}}

test int-2 {a fraction is not an integer} -body {
    errandtiles::parse_params g $spec {name x w 1 n 2.5}
} -returnCodes error -result {g: n: '2.5' is not an integer}

test unknown-1 {an unknown key is an error naming the key} -body {
    errandtiles::parse_params g $spec {name x w 1 wdith 2}
} -returnCodes error -match glob -result {g: wdith: unknown key*}

test required-1 {a missing required key is an error} -body {
    errandtiles::parse_params g $spec {name x}
} -returnCodes error -result {g: w: required key is missing}

test odd-1 {an odd word count is an error} -body {
    errandtiles::parse_params g $spec {name x w}
} -returnCodes error -match glob -result {g: params: an odd number of words*}

test kit-1 {a wrong kit name is an error} -body {
    errandtiles::parse_params g $spec {name x w 1 kit nokit}
} -returnCodes error -result {g: kit: 'nokit' is not a kit this library draws for (only ihp-sg13g2)}

test kit-2 {the kit on this machine is accepted} -body {
    dict get [errandtiles::parse_params g $spec {name x w 1 kit ihp-sg13g2}] w
} -result 1000

test name-1 {a cell name must be a plain lower-case name} -body {
    errandtiles::parse_params g $spec {name Rx w 1}
} -returnCodes error -match glob -result {g: name: 'Rx' is not a name*}

test bool-1 {a boolean that is neither 0 nor 1 is an error} -body {
    errandtiles::parse_params g $spec {name x w 1 cc maybe}
} -returnCodes error -match glob -result {g: cc: 'maybe' is not a boolean*}

# ---- Printing ----------------------------------------------------------------

test um-1 {nanometres print as exact microns} -body {
    list [errandtiles::um 1000] [errandtiles::um 505] [errandtiles::um -5] [errandtiles::spice_m 10000]
} -result {1.000 0.505 -0.005 10.000e-6}

cleanupTests
