package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# the decks that the files table of the README names
proc listed_decks {text} {
    if {![regexp -line {^\| benches/ \| ngspice decks: ([^|]*?) *\|$} $text -> names]} {
        error "no row for benches/ in the files table"
    }
    set decks [lmap name [split $names ,] {string trim $name}]
    if {"" in $decks} {
        error "an empty deck name in \"$names\""
    }
    return [lsort $decks]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test readme-decks-1 {the README lists exactly the decks in benches/} -body {
    set present [lmap path [glob -directory [file join $root benches] *.sp] {file rootname [file tail $path]}]
    list [listed_decks [read_text [file join $root README.md]]] [lsort $present]
} -result {{conv ipd leaves preshare s11 startup wake} {conv ipd leaves preshare s11 startup wake}}

test readme-decks-2 {the row is read in any order} -body {
    listed_decks "| benches/ | ngspice decks: s11, conv |\n"
} -result {conv s11}

test readme-decks-3 {a README without the row fails} -body {
    listed_decks "| scripts/ | Tcl |\n"
} -returnCodes error -result {no row for benches/ in the files table}

test readme-decks-4 {a garbled row fails} -body {
    listed_decks "| benches/ | ngspice decks: conv,, s11 |\n"
} -returnCodes error -result {an empty deck name in "conv,, s11"}

cleanupTests
