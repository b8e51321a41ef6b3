package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# the decks and the command benches that the files table of the README names
proc listed_benches {text} {
    if {![regexp -line {^\| benches/ \| ngspice decks: ([^|;]*?); command benches: ([^|]*?) *\|$} $text -> decks commands]} {
        error "no row for benches/ in the files table"
    }
    set result {}
    foreach names [list $decks $commands] {
        set listed [lmap name [split $names ,] {string trim $name}]
        if {"" in $listed} {
            error "an empty bench name in \"$names\""
        }
        lappend result [lsort $listed]
    }
    return $result
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test readme-benches-1 {the README lists exactly the decks and command benches in benches/} -body {
    set present [lmap extension {sp tcl} {
        lsort [lmap path [glob -directory [file join $root benches] *.$extension] {file rootname [file tail $path]}]
    }]
    list [listed_benches [read_text [file join $root README.md]]] $present
} -result {{{conv ipd iq leaves macro macro_iq preshare s11 startup wake wake_iq} {flow headroom model modelnoise nodecap noise seq stability twotone}} {{conv ipd iq leaves macro macro_iq preshare s11 startup wake wake_iq} {flow headroom model modelnoise nodecap noise seq stability twotone}}}

test readme-benches-2 {the row is read in any order} -body {
    listed_benches "| benches/ | ngspice decks: s11, conv; command benches: seq, noise |\n"
} -result {{conv s11} {noise seq}}

test readme-benches-3 {a README without the row fails} -body {
    listed_benches "| scripts/ | Tcl |\n"
} -returnCodes error -result {no row for benches/ in the files table}

test readme-benches-4 {a garbled row fails} -body {
    listed_benches "| benches/ | ngspice decks: conv,, s11; command benches: noise |\n"
} -returnCodes error -result {an empty bench name in "conv,, s11"}

cleanupTests
