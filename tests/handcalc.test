# ------------------------------------------------------------------------------
# handcalc.test
# Hand calculations against the extracted netlists
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# ---- Helpers -----------------------------------------------------------------

# signoff's extraction of a built cell (run make first)
proc extracted {cell} {
    exec sh -c "cd '$::root' && signoff extract signoff/primitives.toml $cell" 2>@1
    set f [file join $::root build extracted $cell.spice]
    if {![file exists $f]} { error "signoff extract wrote no $f" }
    return $f
}

# Run a deck with the kit's OSDI models, return its "name = number" lines as a dict.
# A run that prints no value, or whose log holds "error", fails.
proc ngspice_values {dir deck} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set f [open [file join $dir .spiceinit] w]
    foreach m {psp103 r3_cmc mosvar} { puts $f "osdi '[file join $osdi $m.osdi]'" }
    close $f
    set f [open [file join $dir run.sp] w]; puts $f $deck; close $f
    set status [catch {exec sh -c "cd '$dir' && ngspice -b run.sp" 2>@1} out]
    set vals [dict create]
    foreach {-> k v} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $out] { dict set vals $k $v }
    if {$status || ![dict size $vals] || [regexp -nocase {error} $out]} {
        error "ngspice failed in $dir:\n$out"
    }
    return $vals
}

set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# ---- rppd --------------------------------------------------------------------

# A segment is 10 squares at 260 ohm/sq plus two heads of rzspec / w = 35 ohm. The kit widens
# the body twice, by 6 nm in the rppd subcircuit (weff) and again by the model's xw of 6 nm,
# so the squares are counted on 1.012 um. The body's bias dependence, read against R_A at
# 1 mV, adds under 0.001 %. A lost segment moves R_A by 25 % or more, a lost widening by 0.57 %.
test rppd-ref-ra {R_A of rppd_ref at tt, extracted, within 0.1 % of 4 x (260 x 10 / 1.012 + 2 x 35) = 10556.7 ohm} -body {
    set net [extracted rppd_ref]
    set d [scratch handcalc-rppd]
    set v [ngspice_values $d "rppd_ref R_A at tt
.lib $models/cornerRES.lib res_typ
.temp 27
.include $net
Xdut a1 0 b1 0 0 rppd_ref
Va a1 0 1.2
Vb b1 0 1.2
.control
set num_threads=1
set numdgt=10
op
let r_a = 1.2 / (-i(Va))
let r_b = 1.2 / (-i(Vb))
alter Va dc=0.001
op
let r_a_low = 0.001 / (-i(Va))
let r_a = op1.r_a
let r_b = op1.r_b
print r_a r_b r_a_low
.endc
.end"]

    # Drawn squares and heads, then the two widenings
    set drawn [expr {4 * (260.0 * 10 + 2 * 35.0)}]
    set weff [expr {4 * (260.0 * 10 / 1.006 + 2 * 35.0)}]
    set hand [expr {4 * (260.0 * 10 / 1.012 + 2 * 35.0)}]
    set ra [dict get $v r_a]
    set low [dict get $v r_a_low]
    set err [expr {100.0 * ($ra / $hand - 1)}]
    puts [format "rppd_ref R_A = %.4f ohm at 1.2 V, %.4f ohm at 1 mV; R_B = %.4f ohm" $ra $low [dict get $v r_b]]
    puts [format "  against %.1f ohm drawn: %+.4f %%, of which weff %+.4f %%, xw %+.4f %%, bias %+.4f %%, left %+.4f %%" \
        $drawn [expr {100.0 * ($ra / $drawn - 1)}] [expr {100.0 * ($weff - $drawn) / $drawn}] \
        [expr {100.0 * ($hand - $weff) / $drawn}] [expr {100.0 * ($ra - $low) / $drawn}] \
        [expr {100.0 * ($low - $hand) / $drawn}]]
    expr {abs($err) < 0.1}
} -result 1

# ---- cmim --------------------------------------------------------------------

# Plate-to-plate C_A and C_B (fF) at tt and 1 MHz, one top plate driven at a time
proc cmim_caps {cell ports} {
    global models
    set net [extracted $cell]
    set d [scratch handcalc-$cell]
    set src {}
    foreach p $ports {
        set ac [expr {$p eq "a_t" ? "{da}" : $p eq "b_t" ? "{db}" : "0"}]
        lappend src "V$p $p 0 dc 0 ac $ac"
    }
    set v [ngspice_values $d "$cell plate-to-plate capacitances at tt
.lib $models/cornerCAP.lib cap_typ
.temp 27
.include $net
.param da=1 db=0
Xdut [join $ports { }] $cell
[join $src \n]
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_a = mag(i(Va_b)) / (2 * pi * 1e6) * 1e15
alterparam da=0
alterparam db=1
reset
ac lin 1 1meg 1meg
let c_b = mag(ac2.i(Vb_b)) / (2 * pi * 1e6) * 1e15
echo \"c_a = \$&ac1.c_a\"
echo \"c_b = \$&c_b\"
.endc
.end"]
    return [list [dict get $v c_a] [dict get $v c_b]]
}

# A unit is 100 um2 at 1.5 fF/um2 (cap_carea) plus 40 um of edge at 40 aF/um (CJSW). The
# wiring between A's own plates adds about 2 %, and a lost unit moves C_A by 25 % or more.
test cmim-ref-ca {C_A of cmim_ref at tt, extracted, within 3 % of 4 x (1.5 x 100 + 0.04 x 40) = 606.4 fF} -body {
    lassign [cmim_caps cmim_ref {a_t a_b b_t b_b dum}] ca cb
    set hand [expr {4 * (1.5 * 100 + 0.040 * 40)}]
    set err [expr {100.0 * ($ca / $hand - 1)}]
    puts "cmim_ref C_A = $ca fF, hand $hand fF, [format %+.2f $err] %; C_B = $cb fF"
    expr {abs($err) < 3.0}
} -result 1

# Mirrored placements (cmim_12 BAB, cmim_21 ABA)
test cmim-both-orders {cmim_12 and cmim_21 give the same ratio of larger to smaller, within 0.1 %} -body {
    lassign [cmim_caps cmim_12 {a_t a_b b_t b_b dum}] a12 b12
    lassign [cmim_caps cmim_21 {a_t a_b b_t b_b dum}] a21 b21
    set r12 [expr {$b12 / $a12}]
    set r21 [expr {$a21 / $b21}]
    puts "cmim_12 C_B/C_A = $r12, cmim_21 C_A/C_B = $r21"
    list [expr {abs($r12 / $r21 - 1) < 0.001}] [expr {abs($r12 - 2) < 0.05}]
} -result {1 1}

# The second reading sums the extracted wiring capacitors from a plate net to every net but
# its own other plate.
test cmim-wiring {the bench's wiring capacitance of each plate net of cmim_ref equals the extracted sum} -body {
    set out [exec sh -c "cd '$::root' && signoff sim signoff/primitives.toml cmim_match --corner tt --samples 0" 2>@1]
    set net [extracted cmim_ref]
    set f [open $net]; set text [read $f]; close $f
    set res {}
    foreach {p other} {a_t a_b a_b a_t b_t b_b b_b b_t} {
        if {![regexp "wire_${p}_ff=(\[-0-9.eE+\]+)" $out -> bench]} { error "no wire_${p}_ff in: $out" }
        set sum 0.0
        foreach {-> n1 n2 c} [regexp -all -inline -line {^Cw\S* (\S+) (\S+) (\S+)$} $text] {
            if {($n1 eq $p && $n2 ne $other) || ($n2 eq $p && $n1 ne $other)} {
                set sum [expr {$sum + $c * 1e15}]
            }
        }
        puts "cmim_ref wiring of $p: bench $bench fF, extracted sum [format %.3f $sum] fF"
        lappend res [expr {abs($bench / $sum - 1) < 0.01}]
    }
    set res
} -result {1 1 1 1}

# ---- MOS ---------------------------------------------------------------------

# B has 4 fingers to A's 2, so a lost or swapped finger moves the ratio to 1.5, 1.0 or 0.5.
test nmos-ratio {I_B / I_A of nmos_ratio at equal Vgs = 0.7 V, Vds = 0.6 V, within 2 % of 2.0} -body {
    set net [extracted nmos_ratio]
    set d [scratch handcalc-nmos-ratio]
    set v [ngspice_values $d "nmos_ratio drain currents at tt
.lib $models/cornerMOSlv.lib mos_tt
.temp 27
.include $net
Xdut d_a g d_b g 0 0 nmos_ratio
Vg g 0 0.7
Va d_a 0 0.6
Vb d_b 0 0.6
.control
set num_threads=1
op
let ratio = i(Vb) / i(Va)
let i_a_ua = -i(Va) * 1e6
echo \"ratio = \$&ratio\"
echo \"i_a_ua = \$&i_a_ua\"
.endc
.end"]
    set r [dict get $v ratio]
    puts "nmos_ratio I_B/I_A = $r (I_A = [dict get $v i_a_ua] uA), hand 2.0"
    expr {abs($r / 2.0 - 1) < 0.02}
} -result 1

# ---- Mirrors -----------------------------------------------------------------

# Corners: model, supply, temperature
set corners {
    tt        {mos_tt 1.2  27}
    slow_hot  {mos_ss 1.08 85}
    slow_cold {mos_ss 1.08 -20}
    fast_hot  {mos_ff 1.32 85}
}

# Mirror error I_out / (n I_ref) - 1 (%) at one corner
proc mirror_err {cell n corner} {
    global models corners
    lassign [dict get $corners $corner] lib vdd temp
    set net [extracted $cell]
    set d [scratch handcalc-$cell-$corner]
    set v [ngspice_values $d "$cell ratio at $corner
.lib $models/cornerMOSlv.lib $lib
.temp $temp
.include $net
Xdut d_a d_b 0 0 $cell
Vdd vdd 0 $vdd
Iref vdd d_a 10u
Eout d_b 0 d_a 0 1
.control
set num_threads=1
op
let err = (-i(Eout) / ($n * 10e-6) - 1) * 100
echo \"err = \$&err\"
.endc
.end"]
    return [dict get $v err]
}

# A lost or swapped finger of nmos_mir14 moves the error by 12 % or more.
test mirror-14 {nmos_mir14: I_out within 2 % of 4 x I_ref at tt, equal Vds; the error at every corner printed} -body {
    set errs {}
    foreach c {tt slow_hot slow_cold fast_hot} {
        set e [mirror_err nmos_mir14 4 $c]
        puts "nmos_mir14 at $c: I_out / (4 I_ref) - 1 = [format %+.4f $e] %"
        dict set errs $c $e
    }
    expr {abs([dict get $errs tt]) < 2.0}
} -result 1

# Mirrored orders (nmos_mir12, nmos_mir21)
test mirror-both-orders {nmos_mir12 and nmos_mir21 measure the same ratio error, within 0.01 %} -body {
    set e12 [mirror_err nmos_mir12 2 tt]
    set e21 [mirror_err nmos_mir21 0.5 tt]
    puts "nmos_mir12 error [format %+.5f $e12] %, nmos_mir21 error [format %+.5f $e21] %"
    expr {abs($e12 - $e21) < 0.01}
} -result 1

# ---- npn ---------------------------------------------------------------------

# The ohmic drops stay under 0.3 mV at these currents. A swapped side gives -17.9 mV, and a
# side with twice the emitters 0 mV or 35.8 mV.
test npn-ref-dvbe {npn_ref: Vbe_A - Vbe_B at 20 uA and 10 uA, tt, within 1 mV of (kT/q) ln 2 = 17.92 mV} -body {
    set net [extracted npn_ref]
    set d [scratch handcalc-npn-ref]
    set v [ngspice_values $d "npn_ref delta Vbe at tt
.lib $models/cornerHBT.lib hbt_typ
.temp 27
.include $net
Xdut c_a c_a 0 c_b c_b 0 0 vdd npn_ref
Vdd vdd 0 1.2
Ia vdd c_a 20u
Ib vdd c_b 10u
.control
set num_threads=1
op
let dvbe_mv = (v(c_a) - v(c_b)) * 1000
echo \"dvbe_mv = \$&dvbe_mv\"
.endc
.end"]
    set kt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set hand [expr {$kt * log(2) * 1000}]
    set dv [dict get $v dvbe_mv]
    puts "npn_ref Vbe_A - Vbe_B = $dv mV, hand [format %.2f $hand] mV"
    expr {abs($dv - $hand) < 1.0}
} -result 1

# ---- Area --------------------------------------------------------------------

# The kit devices are drawn and measured here too, only to print their areas.
test kit-area {benches/kit_pair_area.py reads nmos_ref's area as signoff does, within 0.1 %} -body {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec sh -c "cd '$::root' && signoff run tests/cases/area/nmos_ref.toml --only lvs" 2>@1
    set f [open [file join $::root build signoff nmos_ref report.json]]; set rep [read $f]; close $f
    if {![regexp {"nmos_ref.area_um2": ([0-9.]+)} $rep -> signoff_area]} { error "no area in signoff's report" }
    set out [exec $py [file join $::root benches kit_pair_area.py] [file join $::root build cells nmos_ref.gds]]
    regexp {nmos_ref_area_um2 = ([0-9.]+)} $out -> ours
    set d [scratch handcalc-kit-area]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec env KIT_AREA_GDS=$d magic -dnull -noconsole -rcfile $rc [file join $::root benches kit_pair_area.tcl] </dev/null >/dev/null 2>@1
    set kit [exec $py [file join $::root benches kit_pair_area.py] $d/kit_nmos.gds $d/kit_pmos.gds]
    puts "nmos_ref area: signoff $signoff_area um2, benches/kit_pair_area.py $ours um2; kit devices: [join [split $kit \n] {, }]"
    expr {abs($ours / $signoff_area - 1) < 0.001}
} -result 1

cleanupTests
