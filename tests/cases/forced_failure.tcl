# ------------------------------------------------------------------------------
# forced_failure.tcl
# Make a generator fail part-way and list what is left
# ------------------------------------------------------------------------------
# ET_STEP draw fails inside the ring drawing, write fails once the layout is staged. One proc
# is replaced in this Magic session only; the product files are not touched.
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
