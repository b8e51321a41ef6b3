package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]

# The start from vdd in benches/startup.sp names hm_tia's internal nets one by
# one, so a net that a change of hm_tia adds would start at 0 V unnoticed.

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# hm_tia's nets that are neither ports nor vss, sorted
proc internal_nets {text} {
    set cell [netlist::cell [netlist::cells $text] hm_tia]
    set nets {}
    foreach device [dict get $cell devices] {
        lassign $device name kind nodes model
        foreach node $nodes {
            if {$node ni [dict get $cell ports] && $node ne "vss"} {
                dict set nets $node 1
            }
        }
    }
    if {![dict size $nets]} {
        error "hm_tia has no internal net"
    }
    return [lsort [dict keys $nets]]
}

# the internal nets of copy xhigh that the deck starts at vdd
proc started_at_vdd {deck} {
    set nets [lmap {- net} [regexp -all -inline {v\(xhigh\.xtia\.([a-z0-9_]+)\)=\{vdd\}} $deck] {set net}]
    if {![llength $nets]} {
        error "the deck starts no net of xhigh.xtia at vdd"
    }
    return [lsort -unique $nets]
}

# internal nets of hm_tia that the deck leaves out
proc left_out {text deck} {
    set started [started_at_vdd $deck]
    return [lmap net [internal_nets $text] {expr {$net in $started ? [continue] : $net}}]
}

set small ".subckt hm_tia vdd vss bb_p if_p\nXM1 mid bb_p tail vdd sky130_fd_pr__pfet_01v8 w=1 l=1\nXR1 mid if_p vss sky130_fd_pr__res_high_po_0p35 l=2\n.ends hm_tia\n"

test startup-nets-1 {every internal net of hm_tia starts at vdd in the deck} -body {
    left_out [read_text [file join $root spice hm_tia.spice]] [read_text [file join $root benches startup.sp]]
} -result {}

test startup-nets-2 {a net that the deck leaves out is named} -body {
    left_out $small ".ic v(xhigh.xtia.mid)={vdd}\n"
} -result tail

test startup-nets-3 {ports and vss are not internal nets} -body {
    internal_nets $small
} -result {mid tail}

test startup-nets-4 {a deck that starts nothing at vdd fails} -body {
    left_out $small ".ic v(xlow.xtia.mid)=0\n"
} -returnCodes error -result {the deck starts no net of xhigh.xtia at vdd}

test startup-nets-5 {a netlist without hm_tia fails} -body {
    internal_nets ".subckt hm_bias vdd vss\n.ends hm_bias\n"
} -returnCodes error -result {no .subckt hm_tia in the netlist}

cleanupTests
