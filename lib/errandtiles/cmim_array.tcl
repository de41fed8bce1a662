# ------------------------------------------------------------------------------
# cmim_array.tcl
# Common-centroid cap_cmim unit arrays with a dummy ring
# ------------------------------------------------------------------------------

namespace eval errandtiles::cmim_array {
    namespace path ::errandtiles
    # MIM.a width 1.14 um, MIM.f area 1.3 um2, MIM.g area 5625 um2. The 1000 um side bound is
    # only a sanity bound. Sizes step by 10 nm, so a unit centred on its origin stays on grid.
    variable spec {
        name     {name {}}
        w        {length {} {1140 1000000}}
        l        {length {} {1140 1000000}}
        caps     {int {} {1 26}}
        units    {ints {} {1 256}}
        rows     {int {} {1 32}}
        columns  {int {} {1 32}}
        order    {text auto}
        cc       {bool 1}
        dummies  {bool 1}
    }
    variable min_area_nm2 1300000
    variable max_area_nm2 5625000000
    # Channel geometry in nm
    variable g0      600
    variable land    620
    variable pitch   600
    variable track_w 300
    variable stub_w  300
    variable tm1_min 1640
}

# ---- Parameters --------------------------------------------------------------

proc errandtiles::cmim_array::parse {params} {
    variable spec
    variable min_area_nm2
    variable max_area_nm2
    set s $spec
    if {![dict exists $params caps]} { dict set s caps {int 0 {0 26}} }
    set p [errandtiles::parse_params cmim_array $s $params]
    foreach k {w l} {
        if {[dict get $p $k] % 10} {
            errandtiles::param_error cmim_array $k "[errandtiles::um [dict get $p $k]] um is not on the 10 nm step of unit sizes"
        }
    }
    set area [expr {[dict get $p w] * [dict get $p l]}]
    if {$area < $min_area_nm2} {
        errandtiles::param_error cmim_array l "unit area [format %.4f [expr {$area / 1e6}]] um2 is under the kit's minimum of 1.3 um2 (MIM.f)"
    }
    if {$area > $max_area_nm2} {
        errandtiles::param_error cmim_array l "unit area [format %.1f [expr {$area / 1e6}]] um2 is over the kit's maximum of 5625 um2 (MIM.g)"
    }
    set units [errandtiles::expand_counts cmim_array units [dict get $p units] [dict get $p caps] capacitors]
    set n [llength $units]
    dict set p caps $n
    dict set p units $units
    set rows [dict get $p rows]
    set cols [dict get $p columns]
    set total 0
    foreach k $units { incr total $k }
    if {$total > $rows * $cols} {
        errandtiles::param_error cmim_array units "$total units do not fit a $rows x $cols array"
    }
    if {[dict get $p order] eq "auto"} {
        set g [errandtiles::grid_auto cmim_array order $units $rows $cols [dict get $p cc]]
    } else {
        set g [errandtiles::grid_check cmim_array order [dict get $p order] $units $rows $cols [dict get $p cc]]
    }
    dict set p grid $g
    return $p
}

proc errandtiles::cmim_array::cores {p} { return {} }

# ---- Geometry ----------------------------------------------------------------

# Order grid inside its ring of dummies
proc errandtiles::cmim_array::full_grid {p} {
    set g [dict get $p grid]
    if {![dict get $p dummies]} { return $g }
    set cols [llength [lindex $g 0]]
    set edge [lrepeat [expr {$cols + 2}] -]
    set out [list $edge]
    foreach r $g { lappend out [list - {*}$r -] }
    lappend out $edge
    return $out
}

proc errandtiles::cmim_array::ports {p} {
    set out {}
    for {set i 0} {$i < [dict get $p caps]} {incr i} {
        set c [string tolower [errandtiles::letter $i]]
        lappend out ${c}_t ${c}_b
    }
    foreach r [full_grid $p] { if {"-" in $r} { lappend out dum; break } }
    return $out
}

# Unit cell, drawn once a session, MIM centred on the origin
proc errandtiles::cmim_array::unit_cell {w l} {
    set cell et_cmim_w${w}_l${l}
    if {[cellname list exists $cell] ne "0"} { return $cell }
    load $cell -silent
    box values 0 0 0 0
    # The kit proc insets its Vmim array 0.56 um in all, so a unit under 1.54 um would get no
    # cut (MIM.h). There the inset shrinks to leave room for one 0.42 um cut.
    set cs [expr {max(0, min(200, (min($w, $l) - 1140) / 2 / 5 * 5))}]
    set pp [dict merge [sg13g2::cap_cmim_defaults] \
                [dict create w [errandtiles::um $w] l [errandtiles::um $l] guard 0 doports 0 \
                     cap_surround [errandtiles::um $cs]]]
    sg13g2::cap_cmim_draw $pp
    return $cell
}

# Track indices {bottom top} of device d in the channel of row rr. Dummy tracks take both ends
# of the channel, where the coupling to landings and plates is, and the capacitors swap order
# from row to row so each holds each place as often.
proc errandtiles::cmim_array::track {caps hasdum rr d} {
    set n [llength $caps]
    if {$d eq "-"} { return [list 0 $n] }
    if {$rr % 2} { set caps [lreverse $caps] }
    set i [lsearch -exact $caps $d]
    return [list [expr {$i + $hasdum}] $i]
}

proc errandtiles::cmim_array::draw {p} {
    variable g0
    variable land
    variable pitch
    variable track_w
    variable stub_w
    variable tm1_min
    set w [dict get $p w]
    set l [dict get $p l]
    set unit [unit_cell $w $l]
    errandtiles::new_cell [dict get $p name]

    set g [full_grid $p]
    set R [llength $g]
    set C [llength [lindex $g 0]]
    set ports [ports $p]
    set hasdum [expr {"dum" in $ports}]
    # Track nets
    set caps {}
    for {set i 0} {$i < [dict get $p caps]} {incr i} { lappend caps [errandtiles::letter $i] }
    set devs $caps
    if {$hasdum} { lappend devs - }
    set ntr [llength $devs]

    set pw [expr {$w + 1200}]
    set ph [expr {$l + 1200}]
    set tm1w [expr {max($w - 400, $tm1_min)}]
    set px [expr {max($pw + 600, $tm1w + $tm1_min)}]
    # Channel below each row
    set zb0 [expr {$g0 + $land + 600}]
    set zc0 [expr {$zb0 + ($ntr - 1) * $pitch + 700}]
    set zend [expr {$zc0 + ($ntr - 1) * $pitch + 300}]
    set D [expr {$zend + 600}]
    set py [expr {$ph + $D}]
    set hs [expr {$stub_w / 2}]

    # Units and their stubs
    set stubs {}
    for {set r 0} {$r < $R} {incr r} {
        set rr [expr {$R - 1 - $r}]
        set cy [expr {$rr * $py + $D + $ph / 2}]
        set yb [expr {$cy - $ph / 2}]
        for {set c 0} {$c < $C} {incr c} {
            set cx [expr {$c * $px + $pw / 2}]
            errandtiles::place_nm $unit $cx $cy
            set d [lindex $g $r $c]
            lassign [track $caps $hasdum $rr $d] kb kt
            set ye [expr {$yb - $zend}]
            # Bottom plate stub
            set xb [expr {$cx - $pw / 2 + 450}]
            errandtiles::paint_nm m5 [expr {$xb - $hs}] $ye [expr {$xb + $hs}] [expr {$yb + $stub_w}]
            set yk [expr {$yb - $zb0 - $kb * $pitch}]
            errandtiles::paint_nm via4 [expr {$xb - 100}] [expr {$yk - 100}] [expr {$xb + 100}] [expr {$yk + 100}]
            # Top plate stub, through a TopVia1 landing below the plate
            set yl [expr {$yb - $g0}]
            errandtiles::paint_nm m6 [expr {$cx - $tm1_min / 2}] [expr {$yl - $land - 320}] \
                [expr {$cx + $tm1_min / 2}] $cy
            errandtiles::paint_nm via5 [expr {$cx - $land / 2}] [expr {$yl - $land}] [expr {$cx + $land / 2}] $yl
            errandtiles::paint_nm m5 [expr {$cx - $hs}] $ye [expr {$cx + $hs}] [expr {$yl - $land / 2}]
            set yk [expr {$yb - $zc0 - $kt * $pitch}]
            errandtiles::paint_nm m4 [expr {$cx - 200}] [expr {$yk - 200}] [expr {$cx + 200}] [expr {$yk + 200}]
            errandtiles::paint_nm via4 [expr {$cx - 100}] [expr {$yk - 100}] [expr {$cx + 100}] [expr {$yk + 100}]
            errandtiles::paint_nm via3 [expr {$cx - 100}] [expr {$yk - 100}] [expr {$cx + 100}] [expr {$yk + 100}]
        }
    }

    # Tracks and spines. Bottom-plate spines stand left and top-plate spines right, so no track
    # crosses its own capacitor's other plate and the plate-to-plate wiring is the same a unit.
    set xs0 [expr {450 - $hs}]
    set xs1 [expr {($C - 1) * $px + $pw / 2 + $hs}]
    set xa1 [expr {($C - 1) * $px + $pw}]
    set spine [dict create]
    set j 0
    foreach d $devs {
        dict set spine ${d}b [expr {-600 - $hs - $j * $pitch}]
        incr j
    }
    if {$hasdum} { dict set spine -t [dict get $spine -b] }
    set j 0
    foreach d $caps {
        dict set spine ${d}t [expr {$xa1 + 600 + $hs + $j * $pitch}]
        incr j
    }
    set ytop [expr {($R - 1) * $py + $D - $zb0 + $track_w}]
    set ybot [expr {$D - $zc0 - ($ntr - 1) * $pitch - 1200}]
    foreach d $devs {
        set sb [dict get $spine ${d}b]
        set st [dict get $spine ${d}t]
        for {set rr 0} {$rr < $R} {incr rr} {
            lassign [track $caps $hasdum $rr $d] kb kt
            set yb [expr {$rr * $py + $D}]
            set yk [expr {$yb - $zb0 - $kb * $pitch}]
            errandtiles::paint_nm m4 [expr {$sb - $hs}] [expr {$yk - $track_w / 2}] $xs1 [expr {$yk + $track_w / 2}]
            errandtiles::paint_nm via4 [expr {$sb - 100}] [expr {$yk - 100}] [expr {$sb + 100}] [expr {$yk + 100}]
            set yk [expr {$yb - $zc0 - $kt * $pitch}]
            errandtiles::paint_nm m3 [expr {min($xs0, $st - $hs)}] [expr {$yk - $track_w / 2}] \
                [expr {max($xs1, $st + $hs)}] [expr {$yk + $track_w / 2}]
            errandtiles::paint_nm m4 [expr {$st - 200}] [expr {$yk - 200}] [expr {$st + 200}] [expr {$yk + 200}]
            errandtiles::paint_nm via4 [expr {$st - 100}] [expr {$yk - 100}] [expr {$st + 100}] [expr {$yk + 100}]
            errandtiles::paint_nm via3 [expr {$st - 100}] [expr {$yk - 100}] [expr {$st + 100}] [expr {$yk + 100}]
            if {$d eq "-"} {
                # Dummy tracks doubled in the other metal, as shields
                set yk [expr {$yb - $zb0}]
                errandtiles::paint_nm m3 [expr {$sb - $hs}] [expr {$yk - $track_w / 2}] $xs1 [expr {$yk + $track_w / 2}]
                errandtiles::paint_nm via3 [expr {$sb - 100}] [expr {$yk - 100}] [expr {$sb + 100}] [expr {$yk + 100}]
                set yk [expr {$yb - $zc0 - $kt * $pitch}]
                errandtiles::paint_nm m4 [expr {$sb - $hs}] [expr {$yk - $track_w / 2}] $xs1 [expr {$yk + $track_w / 2}]
            }
        }
        foreach x [lsort -unique [list $sb $st]] {
            errandtiles::paint_nm m5 [expr {$x - $hs}] $ybot [expr {$x + $hs}] $ytop
        }
    }
    foreach pt $ports {
        if {$pt eq "dum"} {
            set x [dict get $spine -b]
        } else {
            lassign [split $pt _] c side
            set x [dict get $spine [string toupper $c]$side]
        }
        errandtiles::port_nm $pt m5 [expr {$x - $hs}] $ybot [expr {$x + $hs}] [expr {$ybot + 600}] \
            [expr {[lsearch -exact $ports $pt] + 1}]
    }

    # Subcircuit, top plate first, shorted dummies left out
    set lines {}
    set n [dict create]
    foreach r $g {
        foreach d $r {
            if {$d eq "-"} continue
            set c [string tolower $d]
            dict incr n $d
            set i [dict get $n $d]
            lappend lines "XC$d$i ${c}_t ${c}_b cap_cmim w=[errandtiles::spice_m $w] l=[errandtiles::spice_m $l] m=1"
        }
    }
    return [dict create layout gds ports $ports spice [lsort -dictionary $lines]]
}
