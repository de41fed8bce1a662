# ------------------------------------------------------------------------------
# params.tcl
# Parameter strings, SI units and parameter errors
# ------------------------------------------------------------------------------
# Pure Tcl, so tclsh tests it without Magic.

namespace eval errandtiles {
    variable grid_nm 5
    variable kit     ihp-sg13g2
    # SI suffix to power of ten of a metre
    variable si_exp  [dict create f -15 p -12 n -9 u -6 m -3 k 3]
}

# ---- Numbers -----------------------------------------------------------------

# Every parameter error starts with the generator and the key
proc errandtiles::param_error {gen key rule} {
    return -code error -errorcode [list ERRANDTILES PARAM $key] "$gen: $key: $rule"
}

# Decimal string as {digits exponent}, exact (no float)
proc errandtiles::decimal_parts {text} {
    if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $text -> sign ip fp ex]} {
        return {}
    }
    if {$ip eq "" && $fp eq ""} { return {} }
    set digits [string trimleft "$ip$fp" 0]
    if {$digits eq ""} { set digits 0 }
    if {$ex eq ""} { set ex 0 }
    set ex [scan $ex %d]
    set e [expr {$ex - [string length $fp]}]
    if {$sign eq "-"} { set digits [expr {-$digits}] }
    return [list $digits $e]
}

# Length in integer nm. A plain number is in microns, a suffix scales as in SPICE.
proc errandtiles::length_nm {gen key text} {
    variable si_exp
    set text [string trim $text]
    set exp -6
    if {[regexp {^(.*[0-9.])([fpnumk])$} $text -> num suf]} {
        set exp [dict get $si_exp $suf]
        set text $num
    }
    set parts [decimal_parts $text]
    if {$parts eq ""} {
        param_error $gen $key "'$text' is not a number (a decimal with an optional suffix f p n u m k)"
    }
    lassign $parts digits e
    set tot [expr {$e + $exp + 9}]
    if {$tot >= 0} {
        return [expr {$digits * 10**$tot}]
    }
    set div [expr {10**(-$tot)}]
    if {$digits % $div != 0} {
        param_error $gen $key "off the 5 nm grid (finer than 1 nm)"
    }
    return [expr {$digits / $div}]
}

# nm as an exact micron string
proc errandtiles::um {nm} {
    set s [expr {$nm < 0 ? "-" : ""}]
    set a [expr {abs($nm)}]
    return [format "%s%d.%03d" $s [expr {$a / 1000}] [expr {$a % 1000}]]
}

# nm as metres for SPICE (1000 -> 1.000e-6)
proc errandtiles::spice_m {nm} {
    return "[um $nm]e-6"
}

proc errandtiles::int_value {gen key text} {
    set text [string trim $text]
    if {![regexp {^[+-]?[0-9]+$} $text]} {
        param_error $gen $key "'$text' is not an integer"
    }
    return [scan $text %d]
}

# ---- Parameter tables --------------------------------------------------------

# A spec maps key -> {kind default range}; kinds are length, int, ints, bool, enum, order, text
# and name. An empty default makes the key required.
proc errandtiles::parse_params {gen spec params} {
    variable grid_nm
    variable kit
    if {[llength $params] % 2 != 0} {
        param_error $gen params "an odd number of words: give key value pairs"
    }
    set out [dict create]
    dict for {key value} $params {
        if {$key eq "kit"} {
            if {$value ne $kit} {
                param_error $gen kit "'$value' is not a kit this library draws for (only $kit)"
            }
            continue
        }
        if {![dict exists $spec $key]} {
            param_error $gen $key "unknown key (known: [join [lsort [dict keys $spec]] {, }])"
        }
        dict set out $key [parse_one $gen $key [dict get $spec $key] $value]
    }
    dict for {key s} $spec {
        if {[dict exists $out $key]} continue
        lassign $s kind default
        if {$default eq ""} {
            param_error $gen $key "required key is missing"
        }
        dict set out $key [parse_one $gen $key $s $default]
    }
    return $out
}

proc errandtiles::parse_one {gen key s value} {
    variable grid_nm
    lassign $s kind default a
    switch -- $kind {
        length {
            set nm [length_nm $gen $key $value]
            if {$nm % $grid_nm != 0} {
                param_error $gen $key "[um $nm] um is off the 5 nm grid"
            }
            lassign $a lo hi
            if {$lo ne "" && $nm < $lo} {
                param_error $gen $key "[um $nm] um is under the kit's minimum of [um $lo] um"
            }
            if {$hi ne "" && $nm > $hi} {
                param_error $gen $key "[um $nm] um is over the maximum of [um $hi] um"
            }
            return $nm
        }
        int {
            set v [int_value $gen $key $value]
            lassign $a lo hi
            if {$lo ne "" && $v < $lo} { param_error $gen $key "$v is under the minimum of $lo" }
            if {$hi ne "" && $v > $hi} { param_error $gen $key "$v is over the maximum of $hi" }
            return $v
        }
        ints {
            set text [string trim $value]
            if {$text eq ""} {
                param_error $gen $key "'$value' is not a list of integers"
            }
            # An empty item (4,,4 or a trailing comma) is garbled, not skipped
            if {[regexp {(^|[,:])[[:space:]]*([,:]|$)} $text]} {
                param_error $gen $key "'$value' holds an empty item"
            }
            set vals [regexp -all -inline {[^,:[:space:]]+} $text]
            set out {}
            lassign $a lo hi
            foreach v $vals {
                set v [int_value $gen $key $v]
                if {$lo ne "" && $v < $lo} { param_error $gen $key "$v is under the minimum of $lo" }
                if {$hi ne "" && $v > $hi} { param_error $gen $key "$v is over the maximum of $hi" }
                lappend out $v
            }
            return $out
        }
        bool {
            switch -- [string tolower $value] {
                1 - yes - true - on { return 1 }
                0 - no - false - off { return 0 }
            }
            param_error $gen $key "'$value' is not a boolean (0 or 1)"
        }
        enum {
            if {$value ni $a} { param_error $gen $key "'$value' is not one of: [join $a {, }]" }
            return $value
        }
        order {
            if {$value eq "auto"} { return auto }
            if {![regexp {^[A-Z]+$} $value]} {
                param_error $gen $key "'$value' is not an order (capital letters, one a device, or auto)"
            }
            return $value
        }
        text {
            if {![regexp {^[^[:space:]]+$} $value]} {
                param_error $gen $key "'$value' is empty or holds spaces"
            }
            return $value
        }
        name {
            if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                param_error $gen $key "'$value' is not a name (lower case letter, then letters, digits, _)"
            }
            return $value
        }
        default {
            error "internal: unknown parameter kind $kind for $key"
        }
    }
}

# One count for all n devices, or one count a device (n 0: any number of devices)
proc errandtiles::expand_counts {gen key counts n what} {
    if {[llength $counts] == 1 && $n > 1} { return [lrepeat $n [lindex $counts 0]] }
    if {$n != 0 && $n != [llength $counts]} {
        param_error $gen $key "[llength $counts] counts given for $n $what"
    }
    return $counts
}
