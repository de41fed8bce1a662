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

cleanupTests
