# ------------------------------------------------------------------------------
# short_form.test
# The sideband bench's short form on synthetic terms
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set checker [file join $::root tests cases short_form check.py]

# One case; returns {status figures output}
proc case {args} {
    set status [catch {exec $::python $::checker {*}$args 2>@1} out opts]
    set code [expr {$status ? [lindex [dict get $opts -errorcode] end] : 0}]
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $code $figures $out]
}

proc figure {result name} { format %.2f [dict get [lindex $result 1] $name] }

# ---- Sidebands, both senses and fault F2 ----------------------------------------

foreach {id rejection data} {
    upper-under 24.9 1
    upper-over  25.1 1
    lower-under 24.9 0
    lower-over  25.1 0
} {
    test sideband-$id "a $rejection dB quadrature error at data $data reads $rejection dB" -body {
        set r [case rejection $rejection $data -]
        list [lindex $r 0] [figure $r rejection_db] [figure $r ppf_phase_err_deg]
    } -result [list 0 [format %.2f $rejection] [format %.2f [expr {-2 * atan(pow(10, -$rejection / 20.0)) * 180 / acos(-1)}]]]
}

foreach data {1 0} {
    test sideband-swap-$data "the mixers' I and Q inputs swapped (F2) turn the rejection over at data $data" -body {
        set r [case rejection 25 $data swap]
        list [lindex $r 0] [figure $r rejection_db]
    } -result {0 -25.00}
}

test carrier-offsets {the offsets at the PPF's outputs add H times them to the baseline carrier} -body {
    figure [case carrier] carrier_mv
} -result 6.00

# ---- Measures ------------------------------------------------------------------

foreach {id scale skew square} {
    sources   1    0 50
    resistors 0.49 0 50
    skewed    0.49 3 0
} {
    test transfer-$id "H, the load without the PPF's own conductance, the pumped currents and the carrier come back from six copies ($id: nets at $scale of the steps, $skew uV off the pattern, an even-order term of $square on the carrier)" -body {
        set f [lindex [case transfer $scale $skew $square] 1]
        list [expr {[dict get $f h_err] < 1e-9}] [expr {[dict get $f y_err] < 1e-12}] \
            [expr {[dict get $f p_err] < 1e-15}] [expr {[dict get $f c_err] < 1e-12}]
    } -result {1 1 1 1}
}

# Skewed levels let an even-order term into H: a listed limit of the fit, which the forcing
# resistors' symmetric steps keep to their own small skew
test transfer-skew-even {an even-order term with levels 3 uV off the Hadamard pattern moves H by under 1e-3 of it} -body {
    set f [lindex [case transfer 0.49 3 50] 1]
    list [expr {[dict get $f h_err] > 1e-9}] [expr {[dict get $f h_err] < 2e-3}]
} -result {1 1}

test transfer-flat {copies whose nets did not move with their sources cannot give slopes} -body {
    lindex [case flat] 0
} -result 3

foreach {id size where} {carrier-under 1.9e-4 carrier carrier-over 2.1e-4 carrier step-under 1.9e-4 step step-over 2.1e-4 step} {
    test change-$id "two windows whose $where moves by $size of the carrier read that change" -body {
        format %.2e [dict get [lindex [case change $size $where] 1] change]
    } -result [format %.2e [expr {$where eq "carrier" ? $size / (1 + $size) : $size}]]
}

foreach {id change code} {under 1.9e-4 0 over 2.1e-4 3} {
    test consistency-$id "a change of $change between the windows against the 2e-4 bound" -body {
        lindex [case consistency $change] 0
    } -result $code
}

foreach {id free result} {
    i-low  {7.4 9.8 6.1 11.2}  {-1.20 1.20 -2.55 2.55}
    i-high {9.8 7.4 11.2 6.1}  {1.20 -1.20 2.55 -2.55}
} {
    test origin-$id "the origin keeps a free run's differences and puts each pair's common mode at the tone's ($id)" -body {
        set f [lindex [case origin {*}$free] 1]
        lmap n {ppf_ip ppf_in ppf_qp ppf_qn} {format %.2f [dict get $f $n]}
    } -result $result
}

# ---- Conditions and inputs -------------------------------------------------------

foreach {id vdd data vcm result} {
    defaults 1.2 -  -    {0 1.20 1 0.25}
    given    1.08 0 0.35 {0 1.08 0 0.35}
    no-vdd   -   1  -    3
    bad-data 1.2 2  -    3
    bad-vcm  1.2 1  x    3
} {
    test conditions-$id "run conditions: vdd $vdd, data $data, vcm $vcm" -body {
        set r [case conditions $vdd $data $vcm]
        if {[lindex $r 0]} { return [lindex $r 0] }
        set f [lindex $r 1]
        list 0 [format %.2f [dict get $f vdd]] [dict get $f data] [format %.2f [dict get $f vcm]]
    } -result $result
}

# ---- The state carried from the free run ---------------------------------------------

set nets [file join $::root tests cases short_form]

test nets-carried {the carried nets are the top's inner nets less the PPF's, found from the tone's inputs through rppd and cap_cmim} -body {
    set f [lindex [case nets [file join $nets nets.spice]] 1]
    lmap n {carried ppf leak mixer_in ppf_out} {dict get $f $n}
} -result {7 8 0 1 1}

foreach {id file} {
    cut      nets_cut.spice
    garbled  nets_garbled.spice
    missing  no-such.spice
} {
    test nets-$id "a netlist whose PPF outputs lie past a transistor, with a device line of no nets, or none at all, cannot run ($id)" -body {
        lindex [case nets [file join $nets $file]] 0
    } -result 3
}

foreach {turns result} {
    0.125 {1 0 0 1}
    0.375 {1 0 1 0}
    0.625 {0 1 1 0}
    0.875 {0 1 0 1}
    1.125 {1 0 0 1}
} {
    test lo-$turns "the LO's phases ip, in, qp, qn at $turns of a period, periodic from the run's start" -body {
        set f [lindex [case lo $turns] 1]
        lmap n {lo_ip lo_in lo_qp lo_qn} {format %.0f [dict get $f $n]}
    } -result $result
}

foreach {id periods offset} {whole 10 0 shifted 4 0.3} {
    test fold-$id "a LO-periodic output on the simulator's grid, folded over $periods periods from $offset ns past a period, repeats within 0.5 % at its edges and 0.05 % rms" -body {
        set f [lindex [case fold $periods $offset] 1]
        list [expr {[dict get $f max_err] < 5e-3}] [expr {[dict get $f rms_err] < 5e-4}]
    } -result {1 1}
}

test fold-short {a fold that runs past the end of the run cannot run} -body {
    lindex [case fold 12 0] 0
} -result 3

foreach {id offset result} {negative -5.3 -1.00 positive 5.3 1.00} {
    test peak-$id "an edge falls at the peak of the Q pair's tone of the sign of its $offset mV offset" -body {
        figure [case peak $offset] peak
    } -result $result
}

# ---- The I pair's load and conversion, for the hand check --------------------------

foreach order {ip in} {
    test load-$order "the I pair's load is the mean of its two outputs' self less mutual terms and its conversion half the difference of H, read with $order first" -body {
        set r [case load $order]
        list [lindex $r 0] [figure $r y_i_ms] [figure $r h_i]
    } -result {0 1.20 1.75}
}

test load-bad {terms with a load of three nets, or none, cannot run} -body {
    list [lindex [case load ip 3] 0] [lindex [case load ip none] 0]
} -result {3 3}

test wrdata-missing {a missing waveform file cannot run} -body {
    lindex [case wrdata [file join $::root build tests no-such.dat] 2] 0
} -result 3

test wrdata-garbled {a waveform file with a word for a number or the wrong columns cannot run} -body {
    set d [scratch short-form-wrdata]
    set f [open $d/words.dat w]; puts $f "0 1 0 2\n1e-9 x 1e-9 3"; close $f
    set f [open $d/narrow.dat w]; puts $f "0 1 0\n1e-9 2 1e-9"; close $f
    set f [open $d/good.dat w]; puts $f "0 1 0 2\n1e-9 2 1e-9 3"; close $f
    list [lindex [case wrdata $d/words.dat 2] 0] [lindex [case wrdata $d/narrow.dat 2] 0] \
        [figure [case wrdata $d/good.dat 2] rows]
} -result {3 3 2.00}

test echo-missing {a solve that printed no value of a PPF net, or a garbled one, cannot run} -body {
    set d [scratch short-form-echo]
    set lines {}
    foreach n {ppf_ip ppf_in ppf_qp ppf_qn x_ppf_mid0 x_ppf_mid1 x_ppf_mid2} { lappend lines "dc $n 0.25" }
    set f [open $d/short.log w]; puts $f [join $lines \n]; close $f
    set f [open $d/garbled.log w]; puts $f [join [concat $lines {"dc x_ppf_mid3 zero"}] \n]; close $f
    set f [open $d/good.log w]; puts $f [join [concat $lines {"dc x_ppf_mid3 0.25"}] \n]; close $f
    list [lindex [case echo $d/short.log dc] 0] [lindex [case echo $d/garbled.log dc] 0] \
        [figure [case echo $d/good.log dc] values]
} -result {3 3 8.00}

# ---- Fault F2 as the short form sees it (DR17) -----------------------------------
# The short form drives the PPF's outputs, so the modulator and every wire to the mixers lie in
# what it measures. The extracted top commutates the PPF's Q pair with the LO's I phase; the
# copy with fault F2 built and extracted commutates it with the Q phase.

set q_mixer [file join $::root tests cases short_form q_mixer.py]

proc extract_top {dir} {
    file mkdir [file join $dir build]
    exec signoff extract signoff/bfsk_upconv.toml bfsk_upconv > [file join $dir build extract.log] 2>@1
    return [file join $dir build extracted bfsk_upconv.spice]
}

test f2-clean {the extracted top joins the PPF's Q pair to the mixer of lo_ip and lo_in} -body {
    cd $::root
    set net [extract_top $::root]
    exec $::python $::q_mixer $net
} -result {lo = lo_in lo_ip}

test f2-swapped {the extracted copy with fault F2 joins the PPF's Q pair to the mixer of lo_qp and lo_qn} -body {
    set d [scratch short-form-f2]
    cd $::root
    exec bash -c "git ls-files --cached --others --exclude-standard | tar cf - -T - | tar xf - -C [list $d]"
    cd $d
    exec patch -p1 -s < [file join $::root tests faults mixer_iq_swap.patch]
    exec make --no-print-directory blocks > [file join $d make.log] 2>@1
    set net [extract_top $d]
    cd $::root
    exec $::python $::q_mixer $net
} -cleanup {
    cd $::root
} -result {lo = lo_qn lo_qp}

test f2-no-netlist {a missing netlist cannot be traced} -body {
    catch {exec $::python $::q_mixer [file join $::root build tests no-such.spice] 2>@1} out opts
    lindex [dict get $opts -errorcode] end
} -result 2

# ---- Comparison with the long form and its record (DR21) -------------------------

set compare [file join $::root benches post compare_forms.py]
set maker [file join $::root tests cases short_form make_compare.py]

# Both forms' run folders with the short form's figures moved; returns {exit output}
proc compare_case {name args} {
    set d [scratch short-form-compare-$name]
    exec $::python $::maker $d {*}$args
    set status [catch {exec $::python $::compare record $d/long $d/short $d/record.json 2>@1} out opts]
    set code [expr {$status ? [lindex [dict get $opts -errorcode] end] : 0}]
    return [list $code $out]
}

foreach {id shift code} {
    rejection-in      rejection_db=0.49         0
    rejection-over    rejection_db=0.51         1
    rejection-under   rejection_db=-0.51        1
    wanted-over       wanted_mv=0.21            1
    wanted-under      wanted_mv=-0.21           1
    carrier-over      carrier_mv=1.01           1
    phase-over        ppf_phase_err_deg=0.11    1
    q-phase-over      ppf_q_deg=-0.21           1
    i-level-over      ppf_i_mv=0.11             1
    edge-over         edge=1.01                 1
    edge-in           edge=0.99                 0
} {
    test compare-$id "a short form moved by $shift against the long form exits $code" -body {
        lindex [compare_case $id $shift] 0
    } -result $code
}

test compare-edge-failed {a short edge run that failed is kept in the record as a miss} -body {
    set r [compare_case edge-failed edgefail=1]
    set f [open [file join $::root build tests short-form-compare-edge-failed record.json]]
    set record [read $f]; close $f
    list [lindex $r 0] [regexp {NaN} $record] [string match {*missed 1*} [lindex $r 1]]
} -result {1 1 1}

test compare-missing {a point or a figure missing from the short form, or a missing folder, cannot run} -body {
    set d [scratch short-form-compare-missing]
    exec $::python $::maker $d drop=2
    set a [catch {exec $::python $::compare record $d/long $d/short $d/r.json 2>@1} out opts]
    set a [lindex [dict get $opts -errorcode] end]
    file delete -force $d/short/spec/sideband
    catch {exec $::python $::compare record $d/long $d/short $d/r.json 2>@1} out opts
    list $a [lindex [dict get $opts -errorcode] end]
} -result {2 2}

test record-digest {the kept comparison stands for the present block and both forms} -body {
    exec $::python $::compare check [file join $::root benches short_form_record.json]
} -match glob -result {the comparison stands for the present sources*}

test record-stale {a record of other sources, or none, fails} -body {
    set d [scratch short-form-record]
    set f [open $d/stale.json w]; puts $f {{"digest": "0000"}}; close $f
    set a [catch {exec $::python $::compare check $d/stale.json 2>@1} out opts]
    set a [lindex [dict get $opts -errorcode] end]
    catch {exec $::python $::compare check $d/none.json 2>@1} out opts
    list $a [lindex [dict get $opts -errorcode] end]
} -result {1 2}

cleanupTests
