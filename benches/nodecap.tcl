#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hmmeasure.tcl]
source [file join $root scripts netlist.tcl]

# Each node is summed with the nets that its coupling capacitors join it to
# left out, because wiring in parallel with a coupling capacitor loads nothing.
namespace eval nodecap {
    variable cell hm_core
    variable nodes {
        input {{rf_in cg_s} {cs_g}}
        q_cg {{q_cg} {cg_d}}
        q_cs {{q_cs} {cs_d}}
        lo_p {{lo_p} {}}
        lo_n {{lo_n} {}}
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

proc nodecap::figures {text} {
    variable cell
    variable nodes
    lassign [wiring $text $cell] capacitors nets
    set figures {}
    dict for {name definition} $nodes {
        lassign $definition group partners
        foreach net [concat $group $partners] {
            if {$net ni $nets} {
                error "$cell has no net $net, so its label is lost"
            }
        }
        lappend figures cap_${name}_ff [expr {1e15 * [load $capacitors $group $partners]}]
    }
    return $figures
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {
        if {![info exists env(SIGNOFF_NETLIST)]} {
            error "SIGNOFF_NETLIST is not set"
        }
        set channel [open $env(SIGNOFF_NETLIST)]
        set text [read $channel]
        close $channel
        foreach {name value} [nodecap::figures $text] {
            puts [format "%s = %.4g" $name $value]
        }
    } message]} {
        puts stderr "nodecap: $message"
        exit 1
    }
}
