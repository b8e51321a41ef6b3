package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc find {aliases net} {
    while {[dict exists $aliases $net]} {
        set net [dict get $aliases $net]
    }
    return $net
}

# The blocks that a deck instantiates itself, as {cell nets}, with the nets
# on either side of a 0 V source between two nets (a supply tap or a meter)
# taken as one. The
# first line is the deck's title.
proc deck_blocks {text} {
    set aliases {}
    set instances {}
    set control 0
    set body [join [lrange [split $text \n] 1 end] \n]
    foreach line [netlist::lines $body] {
        if {[string match .control* $line]} { set control 1 }
        if {[string match .endc* $line]} { set control 0; continue }
        if {$control || [string index $line 0] eq "."} { continue }
        lassign [netlist::device $line] name kind nodes model
        if {$kind eq "source" && [string index $name 0] eq "v" && $model eq "0" && "0" ni $nodes} {
            lassign $nodes a b
            set a [find $aliases $a]
            set b [find $aliases $b]
            if {$a ne $b} { dict set aliases $b $a }
        } elseif {$kind eq "instance" && [string match hm_* $model]} {
            lappend instances $model $nodes
        }
    }
    set result {}
    foreach {cell nodes} $instances {
        set mapped {}
        foreach node $nodes {
            lappend mapped [find $aliases $node]
        }
        lappend result $cell $mapped
    }
    return [lsort -stride 2 -index 0 $result]
}

proc top_blocks {} {
    set cells [netlist::cells [read_text [file join $::root spice hurdle_mixer.spice]]]
    set result {}
    foreach device [dict get [netlist::cell $cells hurdle_mixer] devices] {
        lassign $device name kind nodes model
        lappend result $model $nodes
    }
    return [lsort -stride 2 -index 0 $result]
}

proc deck_of {name} {
    deck_blocks [read_text [file join $::root benches $name]]
}

test wiring-ipd {the power-down deck wires the blocks as the top level does} -body {
    expr {[deck_of ipd.sp] eq [top_blocks]}
} -result 1

test wiring-leaves {the leaf deck wires the blocks as the top level does} -body {
    expr {[deck_of leaves.sp] eq [top_blocks]}
} -result 1

test wiring-swapped {two swapped nets are told apart} -body {
    set text [string map {{vb_bleed rd_bleed hm_bleed} {rd_bleed vb_bleed hm_bleed}} \
        [read_text [file join $root benches leaves.sp]]]
    expr {[deck_blocks $text] eq [top_blocks]}
} -result 0

test wiring-meter {a meter in a net joins its two sides, a grounded 0 V source does not} -body {
    deck_blocks "t\nvmeter a b 0\nvlow c 0 0\nx1 b c hm_one\n.control\nx2 a hm_two\n.endc\n"
} -result {hm_one {a c}}

cleanupTests
