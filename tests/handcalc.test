# Hand calculations against the extracted netlists (signoff extract), simulated here in ngspice
# with the kit's typical models. Needs the cells built (make).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

# Extract CELL with signoff (the netlist that its checks simulate); returns the netlist's path.
proc extracted {cell} {
    exec sh -c "cd '$::root' && signoff extract signoff/primitives.toml $cell" 2>@1
    set f [file join $::root build extracted $cell.spice]
    if {![file exists $f]} { error "signoff extract wrote no $f" }
    return $f
}

# Run a deck in a scratch folder with the kit's OSDI models; returns the values it echoes as
# "name = number", as a dict. A run that prints none of them, or that ngspice fails, is an error.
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

# R_A of rppd_ref at tt. Hand: a segment is w = 1 um, l = 10 um, so 10 squares at the kit's
# 260 ohm/sq (rppd sheet resistance) = 2600 ohm, plus two heads of rzspec / w = 35e-6 ohm m /
# 1 um = 35 ohm each (the kit's rppd subcircuit): 2670 ohm; four segments in series: 10680 ohm.
# The model's 6 nm width bias (weff = w + 6 nm) is what leaves it about 1 % under the hand
# value; a dropped or doubled segment, or a wrong w or l, moves it by 25 % or more.
test rppd-ref-ra {R_A of rppd_ref at tt, extracted, within 2 % of 4 x (260 x 10 + 2 x 35) = 10680 ohm} -body {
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
op
let r_a = 1.2 / (-i(Va))
let r_b = 1.2 / (-i(Vb))
echo \"r_a = \$&r_a\"
echo \"r_b = \$&r_b\"
.endc
.end"]
    set hand [expr {4 * (260.0 * 10 + 2 * 35.0)}]
    set ra [dict get $v r_a]
    set err [expr {100.0 * ($ra / $hand - 1)}]
    puts "rppd_ref R_A = $ra ohm, hand $hand ohm, [format %+.2f $err] %; R_B = [dict get $v r_b] ohm"
    expr {abs($err) < 2.0}
} -result 1

# Plate-to-plate capacitances of capacitors A and B of an extracted cmim_array cell, at tt and
# 1 MHz: one top plate driven at a time, every other net on a 0 V source; C is the current into
# the capacitor's bottom plate over 2 pi f. Returns {c_a_fF c_b_fF}.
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

# C_A of cmim_ref at tt. Hand: a unit is 10 um x 10 um of MIM at the kit's 1.5 fF/um2 (cap_typ,
# cap_carea), 150 fF, plus the kit's sidewall term CJSW = 40 aF/um over its 40 um of edge,
# 1.6 fF: 151.6 fF; four units: 606.4 fF. The extraction adds the wiring between A's own plates
# (TopMetal1 over the Metal5 margin of each unit, the stubs across its own tracks), about 2 %;
# a lost or doubled unit moves C_A by 25 % or more.
test cmim-ref-ca {C_A of cmim_ref at tt, extracted, within 3 % of 4 x (1.5 x 100 + 0.04 x 40) = 606.4 fF} -body {
    lassign [cmim_caps cmim_ref {a_t a_b b_t b_b dum}] ca cb
    set hand [expr {4 * (1.5 * 100 + 0.040 * 40)}]
    set err [expr {100.0 * ($ca / $hand - 1)}]
    puts "cmim_ref C_A = $ca fF, hand $hand fF, [format %+.2f $err] %; C_B = $cb fF"
    expr {abs($err) < 3.0}
} -result 1

# 1:2 and 2:1 (cmim_12: BAB, cmim_21: ABA): the larger over the smaller capacitor is the same
# ratio in both, near 2, so a mirrored placement measures the same.
test cmim-both-orders {cmim_12 and cmim_21 give the same ratio of larger to smaller, within 0.1 %} -body {
    lassign [cmim_caps cmim_12 {a_t a_b b_t b_b dum}] a12 b12
    lassign [cmim_caps cmim_21 {a_t a_b b_t b_b dum}] a21 b21
    set r12 [expr {$b12 / $a12}]
    set r21 [expr {$a21 / $b21}]
    puts "cmim_12 C_B/C_A = $r12, cmim_21 C_A/C_B = $r21"
    list [expr {abs($r12 / $r21 - 1) < 0.001}] [expr {abs($r12 - 2) < 0.05}]
} -result {1 1}

# The wiring capacitance that the cmim_match bench prints for each plate net (its driven current
# less the plate-to-plate part), against a second reading: the sum of the extracted netlist's
# wiring capacitors from that net to every net but its own other plate. Within 1 %.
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

# The drain-current ratio of nmos_ratio (A 2 fingers, B 4 fingers, each 1 um x 0.5 um) at equal
# Vgs and Vds, in saturation at tt: B has twice A's width, so the widths alone give I_B / I_A =
# 2.0; within 2 %.
# A swapped or lost finger moves it to 1.0, 0.5 or 1.5.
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

# Corners as the specification sets them: process, supply, temperature.
set corners {tt {mos_tt 1.2 27} slow_hot {mos_ss 1.08 85} slow_cold {mos_ss 1.08 -20} fast_hot {mos_ff 1.32 85}}

# I_out / (n I_ref) - 1, in %, of an extracted nmos mirror at a corner: I_ref = 10 uA into the
# reference, the output held at the reference's drain voltage.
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

# nmos_mir14 (reference 2 fingers, output 8, w=2u l=1u): at equal Vds the output carries 4 times
# the reference's 10 uA by width. Within 2 % at tt; printed at every corner. A lost or swapped
# finger moves it by 12 % or more.
test mirror-14 {nmos_mir14: I_out within 2 % of 4 x I_ref at tt, equal Vds; the error at every corner printed} -body {
    set errs {}
    foreach c {tt slow_hot slow_cold fast_hot} {
        set e [mirror_err nmos_mir14 4 $c]
        puts "nmos_mir14 at $c: I_out / (4 I_ref) - 1 = [format %+.4f $e] %"
        dict set errs $c $e
    }
    expr {abs([dict get $errs tt]) < 2.0}
} -result 1

# 1:2 and 2:1 (nmos_mir12, nmos_mir21): each output's error against its ratio is the same in
# both orders, within 0.01 % (of the ratio).
test mirror-both-orders {nmos_mir12 and nmos_mir21 measure the same ratio error, within 0.01 %} -body {
    set e12 [mirror_err nmos_mir12 2 tt]
    set e21 [mirror_err nmos_mir21 0.5 tt]
    puts "nmos_mir12 error [format %+.5f $e12] %, nmos_mir21 error [format %+.5f $e21] %"
    expr {abs($e12 - $e21) < 0.01}
} -result 1

# Vbe_A - Vbe_B of npn_ref with 20 uA forced into side A and 10 uA into side B, each side
# diode-connected, at tt and 27 C: the closed form (kT/q) ln 2 = 25.852 mV x 0.6931 = 17.92 mV,
# within 1 mV. At these currents the ohmic drops stay under 0.3 mV. A swapped side gives -17.9 mV; a side
# with twice the emitters gives 0 mV or 35.8 mV.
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

# The area measure of benches/kit_pair_area.py (the box of every drawn shape in the GDS), which
# the datasheet applies to the kit-drawn devices, against a second reading of the same measure on
# one of our cells: signoff's LVS figure area_um2 of nmos_ref (tests/cases/area/nmos_ref.toml).
# Within 0.1 %. The kit devices themselves are drawn and measured once here too.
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
