#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hmmeasure.tcl]
source [file join $root scripts netlist.tcl]

# Each node is summed with the nets that its coupling capacitors join it to
# left out, because wiring in parallel with a coupling capacitor loads nothing.
namespace eval nodecap {
    variable nodes {
        hm_core {
            input {{rf_in cg_s} {cs_g}}
            q_cg {{q_cg} {cg_d}}
            q_cs {{q_cs} {cs_d}}
            lo_p {{lo_p} {}}
            lo_n {{lo_n} {}}
        }
        hurdle_mixer {
            input {{rf_in xcore.cg_s} {xcore.cs_g}}
        }
    }

    # The macro's figures come from its flat extraction. A route is its flat net's
    # wiring less the same net's wiring in the own extraction of each leaf that it
    # joins, which leaves the route with its coupling to whatever lies under or
    # beside it. The input node is read whole, as hm_core reads it, route included.
    # A leaf is named once for each instance on the net, with the leaf's own name
    # for the net where it differs ({hm_tia bb_p} for the Q amplifier's input).
    variable routes {
        hurdle_mixer {
            bb_p {hm_core hm_tia}
            bb_n {hm_core hm_tia}
            bb_qp {hm_core {hm_tia bb_p}}
            bb_qn {hm_core {hm_tia bb_n}}
            lo_p {hm_core}
            lo_n {hm_core}
            lo_qp {hm_core}
            lo_qn {hm_core}
            if_p {hm_tia}
            if_n {hm_tia}
            if_qp {{hm_tia if_p}}
            if_qn {{hm_tia if_n}}
            rf_in {hm_core}
        }
    }

    # the other lines between leaves, read the same way for the wire estimates
    # of the simulation top
    variable wires {
        hurdle_mixer {
            cg_d {hm_core hm_bleed}
            cs_d {hm_core hm_bleed}
            vb_cg {hm_core hm_bias}
            vb_cs {hm_core hm_bias}
            csr {hm_core hm_bias}
            vb_bleed {hm_bleed hm_bias}
            rd {hm_bleed hm_bias}
            ib_tia {hm_tia hm_bias}
            ib_tia_q {{hm_tia ib_tia} hm_bias}
            vcm {hm_tia hm_tia hm_bias}
            en {hm_tia hm_bias}
            en_q {{hm_tia en} hm_bias}
            pre {hm_tia hm_tia hm_bias}
            ibias {hm_bias}
        }
    }
    variable pairs {
        hurdle_mixer {
            bb {bb_p bb_n}
            lo {lo_p lo_n}
            bb_q {bb_qp bb_qn}
        }
    }

    # lines read whole in the flat extraction, pin to gate, for their spread
    variable spreads {
        hurdle_mixer {
            lo {lo_p lo_n lo_qp lo_qn}
        }
    }
}

# Wiring capacitors of one cell as {net net farads}: the plain C elements
# that extraction adds, not the kit's capacitor devices.
proc nodecap::wiring {text cell} {
    set result {}
    set nets {}
    foreach device [dict get [netlist::cell [netlist::cells $text] $cell] devices] {
        lassign $device name kind device_nodes value
        lappend nets {*}$device_nodes
        if {$kind ne "capacitor" || [string index $name 0] ne "c"} {
            continue
        }
        lassign $device_nodes first second
        lappend result [list $first $second [hm::number $value]]
    }
    if {![llength $result]} {
        error "$cell has no wiring capacitance, so the netlist is not extracted"
    }
    return [list $result [lsort -unique $nets]]
}

proc nodecap::load {capacitors group partners} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        set inside_first [expr {$first in $group}]
        set inside_second [expr {$second in $group}]
        if {$inside_first == $inside_second} {
            continue
        }
        set other [expr {$inside_first ? $second : $first}]
        if {$other ni $partners} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

proc nodecap::net_load {text cell net} {
    lassign [wiring $text $cell] capacitors nets
    if {$net ni $nets} {
        error "$cell has no net $net, so its label is lost"
    }
    return [load $capacitors [list $net] {}]
}

# leaves: {leaf text}, each leaf's own extraction, for a cell with routes
proc nodecap::figures {text {cell hm_core} {leaves {}}} {
    variable nodes
    variable routes
    variable wires
    variable pairs
    variable spreads
    lassign [wiring $text $cell] capacitors nets
    set figures {}
    dict for {name definition} [dict get $nodes $cell] {
        lassign $definition group partners
        foreach net [concat $group $partners] {
            if {$net ni $nets} {
                error "$cell has no net $net, so its label is lost"
            }
        }
        dict set figures cap_${name}_ff [expr {1e15 * [load $capacitors $group $partners]}]
    }
    if {![dict exists $routes $cell]} {
        return $figures
    }

    set lines [dict get $routes $cell]
    if {[dict exists $wires $cell]} {
        set lines [dict merge $lines [dict get $wires $cell]]
    }
    dict for {net joined} $lines {
        set route [net_load $text $cell $net]
        foreach leaf $joined {
            lassign $leaf leaf own
            if {$own eq ""} {
                set own $net
            }
            if {![dict exists $leaves $leaf]} {
                error "no extraction of $leaf to take from $net"
            }
            set route [expr {$route - [net_load [dict get $leaves $leaf] $leaf $own]}]
        }
        dict set figures cap_${net}_ff [expr {1e15 * $route}]
    }
    dict for {name pair} [dict get $pairs $cell] {
        lassign $pair first second
        set a [dict get $figures cap_${first}_ff]
        set b [dict get $figures cap_${second}_ff]
        if {$a + $b <= 0.0} {
            error "$first and $second carry no route wiring to match"
        }
        dict set figures match_${name}_pct [expr {200.0 * abs($a - $b) / ($a + $b)}]
    }
    dict for {name group} [dict get $spreads $cell] {
        set values {}
        foreach net $group {
            set value [expr {1e15 * [net_load $text $cell $net]}]
            dict set figures ${net}_line_ff $value
            lappend values $value
        }
        dict set figures spread_${name}_ff \
            [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    }
    return $figures
}

# a leaf's own extraction, the flat netlist that make layout writes for it
proc nodecap::leaf_text {leaf} {
    set path [file join $::root build layout $leaf.spice]
    if {![file isfile $path]} {
        error "no extraction of $leaf at $path: run make layout"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {
        if {![info exists env(SIGNOFF_NETLIST)]} {
            error "SIGNOFF_NETLIST is not set"
        }
        set cell [expr {[llength $argv] ? [lindex $argv 0] : "hm_core"}]
        set channel [open $env(SIGNOFF_NETLIST)]
        set text [read $channel]
        close $channel
        set leaves {}
        if {[dict exists $nodecap::routes $cell]} {
            set joined [dict values [dict get $nodecap::routes $cell]]
            if {[dict exists $nodecap::wires $cell]} {
                lappend joined {*}[dict values [dict get $nodecap::wires $cell]]
            }
            set names {}
            foreach group $joined {
                foreach leaf $group {
                    lappend names [lindex $leaf 0]
                }
            }
            foreach leaf [lsort -unique $names] {
                dict set leaves $leaf [nodecap::leaf_text $leaf]
            }
        }
        dict for {name value} [nodecap::figures $text $cell $leaves] {
            puts [format "%s = %.4g" $name $value]
        }
    } message]} {
        puts stderr "nodecap: $message"
        exit 1
    }
}
