# ------------------------------------------------------------------------------
# lint.test
# Unread bench parameters and unread Python arguments
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# Names that a deck's .param lines set and no other part of the deck reads. A name read in
# another .param's value counts as read.
proc unread_params {deck} {
    set f [open $deck]; set text [read $f]; close $f

    # Title dropped, continuations joined, comments and blank lines dropped
    set lines {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[string trim $line] eq "" || [regexp {^\s*\*} $line]} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Names set, and the text that may read them
    set names {}
    set readers {}
    foreach line $lines {
        if {[regexp -nocase {^\.param\s(.*)$} $line -> body]} {
            foreach {-> name} [regexp -all -inline {(\w+)\s*=} $body] { lappend names $name }
            lappend readers [regsub -all {\w+\s*=} $body " "]
        } else {
            lappend readers $line
        }
    }
    set readers [join $readers \n]
    set unread {}
    foreach name $names {
        if {![regexp -nocase "\\m$name\\M" $readers]} { lappend unread $name }
    }
    return $unread
}

# Function arguments that the function's body never reads, one "file function argument" a line
set unread_arguments {
import ast, sys
for path in sys.argv[1:]:
    tree = ast.parse(open(path).read(), path)
    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            read = {n.id for n in ast.walk(node) if isinstance(n, ast.Name)}
            for arg in node.args.posonlyargs + node.args.args + node.args.kwonlyargs:
                if arg.arg not in read:
                    print("%s %s %s" % (path.split("/")[-1], node.name, arg.arg))
}

# ---- Benches -----------------------------------------------------------------

test bench-params {every .param that a bench deck sets is read in that deck} -body {
    set out {}
    foreach deck [lsort [glob -directory [file join $::root benches] *.sp]] {
        foreach name [unread_params $deck] { lappend out "[file tail $deck] $name" }
    }
    set out
} -result {}

test bench-params-seen {an unread .param is found, and one read only in another's value is not} -body {
    set d [scratch lint-params]
    set f [open $d/deck.sp w]
    puts $f "deck\n.param f=1meg\n+ w=\{2*pi*f\} unused=3\nR1 a 0 \{w\}\n.end"
    close $f
    unread_params $d/deck.sp
} -result {unused}

# ---- Project Python ----------------------------------------------------------

test library-arguments {every argument of a function in the project's Python is read} -body {
    set files {}
    foreach dir {lib/errandtiles checks benches benches/post blocks/bfsk_upconv studies/mismatch studies/sensitivity} {
        lappend files {*}[glob -nocomplain -directory [file join $::root $dir] *.py]
    }
    exec $py -c $unread_arguments {*}[lsort $files]
} -result {}

cleanupTests
