# Test input: a Magic script that makes a generator fail part-way and lists what is left.
# Env: ET_OUT (output folder), ET_STEP (draw: fail inside the ring drawing after the segments
# are placed; write: fail after the layout is written into the stage). It replaces one proc of
# the loaded package in this Magic session only; the product files are not touched.
proc main {} {
    global env
    lappend ::auto_path [file join $env(ET_ROOT) lib]
    package require errandtiles
    switch -- $env(ET_STEP) {
        draw {
            rename errandtiles::draw_ring errandtiles::draw_ring_orig
            proc errandtiles::draw_ring {args} {
                errandtiles::draw_ring_orig {*}$args
                error "forced failure inside draw_ring"
            }
        }
        write {
            proc errandtiles::sym_text {args} { error "forced failure while writing the symbol" }
        }
    }
    set r [catch {errandtiles::generate rppd_array {name forced w 1u l 10u resistors 2 segments 4} $env(ET_OUT)} err]
    puts stderr "result: $r $err"
    puts stderr "left: [lsort [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $env(ET_OUT) * .*] {^\.\.?$}]]"
}
if {[catch main e]} { puts stderr "crash: $e" }
exit 0
