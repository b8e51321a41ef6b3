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

proc top_blocks {{file hurdle_mixer.spice}} {
    sim_split [read_text [file join $::root spice $file]] blocks
}

# The simulation top split into its block instances, as {cell nodes}, and the
# rest, as {kind nodes}.
proc sim_split {text part} {
    set cells [netlist::cells $text]
    set blocks {}
    set rest {}
    foreach device [dict get [netlist::cell $cells hurdle_mixer] devices] {
        lassign $device name kind nodes model
        if {$kind eq "instance"} {
            lappend blocks $model $nodes
        } else {
            lappend rest $kind $nodes
        }
    }
    if {$part eq "blocks"} {
        return [lsort -stride 2 -index 0 $blocks]
    }
    return $rest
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

test wiring-sim-1 {the simulation top has the blocks of the top level, wired alike} -body {
    expr {[top_blocks hurdle_mixer_sim.spice] eq [top_blocks]}
} -result 1

test wiring-sim-2 {the simulation top adds only capacitors to vss} -body {
    set odd {}
    foreach {kind nodes} [sim_split [read_text [file join $root spice hurdle_mixer_sim.spice]] rest] {
        if {$kind ne "capacitor" || [lindex $nodes 1] ne "vss"} {
            lappend odd $kind $nodes
        }
    }
    set odd
} -result {}

test wiring-sim-3 {the top level, which LVS reads, has no ideal element} -body {
    sim_split [read_text [file join $root spice hurdle_mixer.spice]] rest
} -result {}

test wiring-sim-4 {a simulation top with two nets swapped is told apart, either way round} -body {
    set text [read_text [file join $root spice hurdle_mixer_sim.spice]]
    set swapped [string map {{ib_tia vcm en pre hm_tia} {vcm ib_tia en pre hm_tia}} $text]
    list [expr {[sim_split $swapped blocks] eq [top_blocks]}] \
        [expr {[top_blocks] eq [sim_split $swapped blocks]}] [string equal $swapped $text]
} -result {0 0 0}

test wiring-sim-5 {a resistor in the simulation top is reported} -body {
    sim_split ".subckt hurdle_mixer vdd vss\nx1 vdd vss hm_one\nrw vdd vss 1k\n.ends\n" rest
} -result {resistor {vdd vss}}

# The precharge deck's reference is the simulation top less the Q amplifier and
# its output routes, so that the two differ by that amplifier alone.
proc alone_devices {text cell} {
    set result {}
    foreach device [dict get [netlist::cell [netlist::cells $text] $cell] devices] {
        lassign $device name kind nodes model
        if {$name eq "xtia_q" || ($kind eq "capacitor" && [lindex $nodes 0] in {if_qp if_qn})} {
            continue
        }
        lappend result $device
    }
    return [lsort $result]
}

test wiring-alone-1 {the precharge reference is the simulation top without the Q amplifier} -body {
    set deck [read_text [file join $root benches preshare.sp]]
    set top [read_text [file join $root spice hurdle_mixer_sim.spice]]
    expr {[alone_devices $deck hurdle_mixer_alone] eq [alone_devices $top hurdle_mixer]}
} -result 1

test wiring-alone-2 {a reference with one route changed is told apart} -body {
    set deck [regsub -line {^(cw_vcm vcm vss) \S+} \
        [read_text [file join $root benches preshare.sp]] {\1 999f}]
    set top [read_text [file join $root spice hurdle_mixer_sim.spice]]
    expr {[alone_devices $deck hurdle_mixer_alone] eq [alone_devices $top hurdle_mixer]}
} -result 0

cleanupTests
