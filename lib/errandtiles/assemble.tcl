# ------------------------------------------------------------------------------
# assemble.tcl
# Block layouts placed and routed from a connection table
# ------------------------------------------------------------------------------

namespace eval errandtiles::assemble {
    namespace path ::errandtiles
    # Routing geometry in nm
    variable escape_w    300
    variable pad         400
    variable escape_gap  600
    variable track_w     300
    variable track_pitch 600
    variable channel_gap 1000
    variable space       220
    variable slide_step  50
    variable edge_margin 1000
    # Escape layer for a pin on each metal, and the via between two metals
    variable escape_layer {m1 m4 m2 m4 m3 m4 m4 m4 m5 m5}
    variable metals       {m1 m2 m3 m4 m5}
    variable vias         {via1 via2 via3 via4}
    variable trunk_layer  m3
}

# ---- Table -------------------------------------------------------------------

proc errandtiles::assemble::table_error {path line msg} {
    return -code error -errorcode [list ERRANDTILES TABLE $line] "$path:$line: $msg"
}

# Reads a table against the ports of its cells (dict cell -> port list). Every pin of every
# placed instance must sit on exactly one net line.
proc errandtiles::assemble::read_table {path cell_ports} {
    if {[catch {open $path} f]} { error "errandtiles: no connection table $path" }
    set lines [split [read $f] \n]
    close $f

    set name ""
    set trunks fit
    set places [dict create]
    set nets [dict create]
    set pin_line [dict create]
    set number 0
    foreach text $lines {
        incr number
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {![string is list $text]} { table_error $path $number "not a list of words" }
        set words $text
        switch -- [lindex $words 0] {
            cell {
                if {[llength $words] != 2} { table_error $path $number "give: cell NAME" }
                if {$name ne ""} { table_error $path $number "a second cell line" }
                set name [lindex $words 1]
                if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
                    table_error $path $number "'$name' is not a cell name"
                }
            }
            trunks {
                if {[llength $words] != 2 || [lindex $words 1] ni {fit full}} {
                    table_error $path $number "give: trunks fit (each net's own span) or trunks full (every trunk across the row)"
                }
                set trunks [lindex $words 1]
            }
            place {
                if {[llength $words] != 5} { table_error $path $number "give: place INSTANCE CELL X Y" }
                lassign $words - inst cell x y
                if {![regexp {^[a-z][a-z0-9_]*$} $inst]} {
                    table_error $path $number "'$inst' is not an instance name"
                }
                if {[dict exists $places $inst]} {
                    table_error $path $number "instance $inst is placed again (first on line [dict get $places $inst line])"
                }
                if {![dict exists $cell_ports $cell]} {
                    table_error $path $number "no cell '$cell' among the block's primitives"
                }
                foreach key {x y} value [list $x $y] {
                    if {[catch {length_nm table $key $value} nm]} { table_error $path $number $nm }
                    if {$nm % $::errandtiles::grid_nm} {
                        table_error $path $number "$key [um $nm] um is off the 5 nm grid"
                    }
                    set $key $nm
                }
                dict set places $inst [dict create cell $cell x $x y $y line $number]
            }
            net {
                if {[llength $words] < 3} { table_error $path $number "give: net NAME \[port|label\] INSTANCE.PIN ..." }
                set net [lindex $words 1]
                if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
                    table_error $path $number "'$net' is not a net name"
                }
                if {[dict exists $nets $net]} {
                    table_error $path $number "net $net is doubled (first on line [dict get $nets $net line])"
                }
                set rest [lrange $words 2 end]
                set port [expr {[lindex $rest 0] eq "port"}]
                set label [expr {[lindex $rest 0] eq "label"}]
                if {$port || $label} { set rest [lrange $rest 1 end] }
                if {![llength $rest]} { table_error $path $number "net $net joins no pin" }
                set pins {}
                foreach pin $rest {
                    if {![regexp {^([a-z][a-z0-9_]*)\.([a-z][a-z0-9_]*)$} $pin -> inst port_name]} {
                        table_error $path $number "'$pin' is not INSTANCE.PIN"
                    }
                    if {![dict exists $places $inst]} {
                        table_error $path $number "no instance '$inst' placed above this line"
                    }
                    set ports [dict get $cell_ports [dict get $places $inst cell]]
                    if {$port_name ni $ports} {
                        table_error $path $number "$inst ([dict get $places $inst cell]) has no pin '$port_name' (pins: [join $ports { }])"
                    }
                    if {[dict exists $pin_line $pin]} {
                        table_error $path $number "pin $pin is also on line [dict get $pin_line $pin]"
                    }
                    dict set pin_line $pin $number
                    lappend pins [list $inst $port_name]
                }
                dict set nets $net [dict create port $port label $label pins $pins line $number]
            }
            default {
                table_error $path $number "unknown line '[lindex $words 0]' (cell, trunks, place or net)"
            }
        }
    }

    if {$name eq ""} { table_error $path 1 "no cell line" }
    if {![dict size $places]} { table_error $path 1 "no instance is placed" }
    dict for {inst p} $places {
        foreach port_name [dict get $cell_ports [dict get $p cell]] {
            if {![dict exists $pin_line $inst.$port_name]} {
                table_error $path [dict get $p line] "pin $inst.$port_name of the instance placed here is on no net"
            }
        }
    }
    return [dict create name $name places $places nets $nets path $path trunks $trunks]
}

# ---- Probing -----------------------------------------------------------------

# Box a inside box b
proc errandtiles::assemble::inside {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 >= $bx0 && $ay0 >= $by0 && $ax1 <= $bx1 && $ay1 <= $by1}
}

# Extent of unbroken paint from a point along x (axis x) or y, in 100 nm windows
proc errandtiles::assemble::run {layer x y axis} {
    set out {}
    foreach dir {-1 1} {
        set at [expr {$axis eq "x" ? $x : $y}]
        set end $at
        for {set i 0} {$i < 10000} {incr i} {
            set a [expr {$at + $dir * $i * 100}]
            set b [expr {$a + $dir * 100}]
            lassign [lsort -integer [list $a $b]] lo hi
            if {$axis eq "x"} {
                set found [paint_in $layer $lo [expr {$y - 2}] $hi [expr {$y + 3}]]
                lassign $found f0 - f1 -
            } else {
                set found [paint_in $layer [expr {$x - 2}] $lo [expr {$x + 3}] $hi]
                lassign $found - f0 - f1
            }
            if {$found eq ""} break
            set end [expr {$dir < 0 ? $f0 : $f1}]
            if {$f0 > $lo || $f1 < $hi} break
        }
        lappend out $end
    }
    return $out
}

# A pin of the loaded cell: its label layer, and the metal rectangle through the label's centre
proc errandtiles::assemble::pin_shape {cell pin} {
    box values 0 0 0 0
    if {[catch {findlabel $pin}]} { error "errandtiles: $cell has no label $pin" }
    set label [lmap v [box values] { expr {round($v * 1000)} }]
    select clear
    select area label
    set layer [setlabel layer]
    select clear
    if {![dict exists {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5} $layer]} {
        error "errandtiles: label $pin of $cell is on $layer, not on Metal1 to Metal5"
    }
    set metal [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5} $layer]
    lassign $label x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2 / 5 * 5}]
    set y [expr {($y0 + $y1) / 2 / 5 * 5}]
    lassign [run all$metal $x $y x] cx0 cx1
    lassign [run all$metal $x $y y] cy0 cy1
    return [list $metal [list $cx0 $cy0 $cx1 $cy1] $label]
}

# ---- Escapes -----------------------------------------------------------------

# Layers from a to b, both included, in stack order
proc errandtiles::assemble::span {a b} {
    variable metals
    set i [lsearch $metals $a]
    set j [lsearch $metals $b]
    if {$i > $j} { lassign [list $j $i] i j }
    return [lrange $metals $i $j]
}

# Can a pin of the loaded cell leave at x, down to the cell's bottom? The via stack and the
# escape line must touch no paint but the pin's own rectangle.
proc errandtiles::assemble::escape_free {metal chunk layer x y bottom} {
    variable pad
    variable escape_w
    variable space
    set w [expr {$escape_w / 2 + $space}]
    if {$metal eq $layer} {
        set below [expr {[lindex $chunk 1] - 5}]
        return [expr {[paint_in all$layer [expr {$x - $w}] $bottom [expr {$x + $w}] $below] eq ""}]
    }
    set h [expr {$pad / 2 + $space}]
    foreach m [span $metal $layer] {
        set found [paint_in all$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        if {$found eq ""} continue
        if {$m ne $metal || ![inside $found $chunk]} { return 0 }
    }
    set found [paint_in all$layer [expr {$x - $w}] $bottom [expr {$x + $w}] [expr {$y - $pad / 2}]]
    return [expr {$found eq ""}]
}

# Candidate x positions along the pin's rectangle, nearest the label first
proc errandtiles::assemble::slide {chunk label} {
    variable pad
    variable slide_step
    lassign $chunk x0 - x1 -
    lassign $label lx0 - lx1 -
    set lo [expr {($x0 + $pad / 2 + 4) / 5 * 5}]
    set hi [expr {($x1 - $pad / 2) / 5 * 5}]
    set mid [expr {(($lx0 + $lx1) / 2) / 5 * 5}]
    set mid [expr {min(max($mid, $lo), $hi)}]
    if {$lo > $hi} { return [list [expr {($x0 + $x1) / 2 / 5 * 5}]] }
    set out [list $mid]
    for {set d $slide_step} {$mid - $d >= $lo || $mid + $d <= $hi} {incr d $slide_step} {
        if {$mid + $d <= $hi} { lappend out [expr {$mid + $d}] }
        if {$mid - $d >= $lo} { lappend out [expr {$mid - $d}] }
    }
    return $out
}

# ---- Drawing -----------------------------------------------------------------

# The via from a metal to the one above it
proc errandtiles::assemble::via_above {lower} {
    variable metals
    variable vias
    return [lindex $vias [lsearch $metals $lower]]
}

# Square pads on every metal from a to b, and the vias between them
proc errandtiles::assemble::stack {a b x y} {
    variable pad
    set h [expr {$pad / 2}]
    set layers [span $a $b]
    foreach m $layers {
        paint_nm $m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    foreach lower [lrange $layers 0 end-1] {
        paint_nm [via_above $lower] [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    }
}

# Draws the block of a table whose cells are loaded in this Magic session, and returns the
# edit cell's name. Every pin leaves downwards to a channel below the instances, where each net
# has one trunk.
proc errandtiles::assemble::draw {table} {
    variable pad
    variable space
    variable metals
    variable escape_layer
    variable escape_w
    variable escape_gap
    variable trunk_layer
    variable track_w
    variable track_pitch
    variable channel_gap
    variable edge_margin
    set path [dict get $table path]
    set cell_pins [dict create]
    set places [dict get $table places]
    set nets [dict get $table nets]

    # Pin rectangles and cell boxes, read in each cell
    set boxes [dict create]
    set shapes [dict create]
    dict for {inst p} $places {
        set cell [dict get $p cell]
        if {[cellname list exists $cell] eq "0"} { error "errandtiles: cell $cell is not drawn" }
        load $cell -silent
        dict set boxes $inst [cell_box]
        dict for {net n} $nets {
            foreach pin [dict get $n pins] {
                lassign $pin pin_inst pin_name
                if {$pin_inst eq $inst} { dict set shapes $inst.$pin_name [pin_shape $cell $pin_name] }
            }
        }
    }

    # One row: an escape must pass no other instance on its way down
    set spans {}
    dict for {inst b} $boxes {
        set x [dict get $places $inst x]
        lappend spans [list [expr {[lindex $b 0] + $x}] [expr {[lindex $b 2] + $x}] $inst]
    }
    foreach a $spans {
        foreach b $spans {
            lassign $a a0 a1 ia
            lassign $b b0 b1 ib
            if {$ia ne $ib && $a0 < $b1 + $escape_gap && $b0 < $a1 + $escape_gap} {
                table_error $path [dict get $places $ib line] "instance $ib overlaps $ia in x; the instances of a block stand in one row"
            }
        }
    }

    # Escapes, chosen once a cell so that every instance of a cell leaves alike (matched cells
    # then couple alike to what their escapes pass), every pair at least escape_gap apart
    set offsets [dict create]
    set first_line [dict create]
    dict for {net n} $nets {
        foreach pin [dict get $n pins] {
            lassign $pin inst pin_name
            set cell [dict get $places $inst cell]
            dict lappend cell_pins $cell $pin_name
            if {![dict exists $first_line $cell.$pin_name]} {
                dict set first_line $cell.$pin_name [list [dict get $n line] $inst $net]
            }
        }
    }
    dict for {cell pins} $cell_pins {
        set inst [lindex [dict get $first_line $cell.[lindex $pins 0]] 1]
        set bottom [lindex [dict get $boxes $inst] 1]
        set taken {}
        foreach pin_name [lsort -unique $pins] {
            lassign [dict get $shapes $inst.$pin_name] metal chunk label
            set layer [dict get $escape_layer $metal]
            # On the rectangle's middle, or near its foot where it is tall
            lassign $chunk - cy0 - cy1
            set y [expr {min(($cy0 + $cy1) / 2, $cy0 + $pad / 2) / 5 * 5}]
            load $cell -silent
            set found ""
            foreach x [slide $chunk $label] {
                set clash 0
                foreach other $taken { if {abs($other - $x) < $escape_gap} { set clash 1; break } }
                if {$clash} continue
                if {[escape_free $metal $chunk $layer $x $y $bottom]} { set found $x; break }
            }
            if {$found eq ""} {
                lassign [dict get $first_line $cell.$pin_name] line pin_inst net
                table_error $path $line "pin $pin_inst.$pin_name of net $net has no free way down out of $cell"
            }
            lappend taken $found
            dict set offsets $cell.$pin_name [list $metal $layer $found $y]
        }
    }
    set escapes [dict create]
    dict for {net n} $nets {
        foreach pin [dict get $n pins] {
            lassign $pin inst pin_name
            set p [dict get $places $inst]
            lassign [dict get $offsets [dict get $p cell].$pin_name] metal layer x y
            dict set escapes $inst.$pin_name [list $net $metal $layer \
                [expr {$x + [dict get $p x]}] [expr {$y + [dict get $p y]}]]
        }
    }

    # Channel below the lowest instance, one track a net in table order
    set low [tcl::mathfunc::min {*}[lmap {inst b} $boxes {expr {[lindex $b 1] + [dict get $places $inst y]}}]]
    set left [tcl::mathfunc::min {*}[lmap {inst b} $boxes {expr {[lindex $b 0] + [dict get $places $inst x]}}]]
    set top_track [expr {($low - $channel_gap) / 5 * 5}]
    set tracks [dict create]
    set i 0
    dict for {net n} $nets {
        dict set tracks $net [expr {$top_track - $i * $track_pitch}]
        incr i
    }

    new_cell [dict get $table name]
    dict for {inst p} $places {
        place_nm [dict get $p cell] [dict get $p x] [dict get $p y]
    }

    # Escape lines and their stacks
    set hw [expr {$escape_w / 2}]
    dict for {key e} $escapes {
        lassign $e net metal layer x y
        set ty [dict get $tracks $net]
        if {$metal ne $layer} { stack $metal $layer $x $y }
        paint_nm $layer [expr {$x - $hw}] $ty [expr {$x + $hw}] $y
        stack $trunk_layer $layer $x $ty
    }

    # Stacks of one net too close for the pads' space are bridged on every metal they share
    set h [expr {$pad / 2}]
    dict for {net n} $nets {
        set ty [dict get $tracks $net]
        set mine {}
        dict for {key e} $escapes { if {[lindex $e 0] eq $net} { lappend mine [list [lindex $e 3] [lindex $e 2]] } }
        set mine [lsort -integer -index 0 $mine]
        foreach a [lrange $mine 0 end-1] b [lrange $mine 1 end] {
            lassign $a xa la
            lassign $b xb lb
            if {$xb - $xa >= $pad + 2 * $space} continue
            set top [expr {[lsearch $metals $la] < [lsearch $metals $lb] ? $la : $lb}]
            foreach m [span $trunk_layer $top] {
                paint_nm $m [expr {$xa - $h}] [expr {$ty - $h}] [expr {$xb + $h}] [expr {$ty + $h}]
            }
        }
    }

    # Trunks, port nets out to the left edge with their labels. Full trunks all span every
    # escape, so each trunk is crossed by the same escapes and runs beside its neighbours alike.
    set ht [expr {$track_w / 2}]
    set index 1
    set all_x [lmap {key e} $escapes {lindex $e 3}]
    # Labelled trunks reach far enough left that a level above finds room for each one's escape
    set labelled 0
    dict for {net n} $nets { if {[dict get $n port] || [dict get $n label]} { incr labelled } }
    dict for {net n} $nets {
        set ty [dict get $tracks $net]
        set xs {}
        dict for {key e} $escapes { if {[lindex $e 0] eq $net} { lappend xs [lindex $e 3] } }
        if {[dict get $table trunks] eq "full"} { set xs $all_x }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $hw}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $hw}]
        if {[dict get $n port] || [dict get $n label]} { set x0 [expr {($left - $edge_margin - $labelled * $escape_gap) / 5 * 5}] }
        paint_nm $trunk_layer $x0 [expr {$ty - $ht}] $x1 [expr {$ty + $ht}]
        if {[dict get $n port]} {
            port_nm $net $trunk_layer $x0 [expr {$ty - $ht}] [expr {$x0 + 300}] [expr {$ty + $ht}] $index
            incr index
        } elseif {[dict get $n label]} {
            # An inner net named for the benches' probes, not a port
            box_nm $x0 [expr {$ty - $ht}] [expr {$x0 + 300}] [expr {$ty + $ht}]
            label $net c $trunk_layer
        }
    }
    return [dict get $table name]
}

# Draws a table's block and writes its GDS into outdir, or nothing
proc errandtiles::assemble::build {table outdir} {
    set name [dict get $table name]
    set stage [stage_dir $outdir $name]
    if {[catch {
        draw $table
        commit_views $stage $outdir $name [list [write_layout $stage $name gds]]
    } err opts]} {
        file delete -force $stage
        return -options $opts $err
    }
    return $name.gds
}

# Ports of a table's cell, in the order of its port nets
proc errandtiles::assemble::ports {table} {
    set out {}
    dict for {net n} [dict get $table nets] { if {[dict get $n port]} { lappend out $net } }
    return $out
}
