package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches flow.tcl]
set cases [file join $root tests cases]

proc case {name} {
    file join $::cases $name
}

# corner reports written by the timing script of a routed run

test flow-slack-1.1 {setup and hold slack of the slow corner} -body {
    flow::corner_slacks [case flow_timing_slow.rpt]
} -result {setup 38.2195 hold 0.685}

test flow-slack-1.2 {setup and hold slack of the fast corner} -body {
    flow::corner_slacks [case flow_timing_fast.rpt]
} -result {setup 39.4281 hold 0.2042}

# setup is worse at the slow corner and hold at the fast one
test flow-worst-2.1 {worse corner, slow first} -body {
    flow::worst_slacks [dict create \
        slow [flow::corner_slacks [case flow_timing_slow.rpt]] \
        fast [flow::corner_slacks [case flow_timing_fast.rpt]]]
} -result {setup 38.2195 hold 0.2042}

test flow-worst-2.2 {worse corner, fast first} -body {
    flow::worst_slacks [dict create \
        fast [flow::corner_slacks [case flow_timing_fast.rpt]] \
        slow [flow::corner_slacks [case flow_timing_slow.rpt]]]
} -result {setup 38.2195 hold 0.2042}

test flow-worst-2.3 {a negative slack is the worse one, in both orders} -body {
    list \
        [flow::worst_slacks {slow {setup -0.5 hold 0.3} fast {setup 0.2 hold -0.1}}] \
        [flow::worst_slacks {fast {setup 0.2 hold -0.1} slow {setup -0.5 hold 0.3}}]
} -result {{setup -0.5 hold -0.1} {setup -0.5 hold -0.1}}

test flow-worst-2.4 {no corner timed} -body {
    flow::worst_slacks {}
} -returnCodes error -result {no corner was timed}

test flow-slack-3.1 {missing report} -body {
    flow::corner_slacks [case flow_timing_missing.rpt]
} -returnCodes error -match glob -result {*no such file}

test flow-slack-3.2 {garbled slack} -body {
    flow::corner_slacks [case flow_timing_garbled.rpt]
} -returnCodes error -match glob -result {*worst setup slack '3x.2' is not a number}

test flow-slack-3.3 {an unconstrained check gives no figure} -body {
    flow::corner_slacks [case flow_timing_unconstrained.rpt]
} -returnCodes error -match glob -result {*worst hold slack 'INF' is not a number}

test flow-slack-3.4 {times not in ns} -body {
    flow::corner_slacks [case flow_timing_picoseconds.rpt]
} -returnCodes error -match glob -result {*no 'time 1ns' among the units}

test flow-slack-3.5 {hold slack missing} -body {
    flow::corner_slacks [case flow_timing_no_hold.rpt]
} -returnCodes error -match glob -result {*0 lines 'worst slack min' where one was expected}

test flow-slack-3.6 {empty report} -body {
    flow::corner_slacks [case empty.txt]
} -returnCodes error -match glob -result {*no 'time 1ns' among the units}

# the detailed router's report and log

test flow-route-4.1 {clean route} -body {
    flow::route_violations [case flow_route_clean.rpt] [case flow_route_clean.log]
} -result 0

test flow-route-4.2 {two shorts left after the first iteration} -body {
    flow::route_violations [case flow_route_two.rpt] [case flow_route_two.log]
} -result 2

test flow-route-4.3 {report and router disagree} -body {
    flow::route_violations [case flow_route_clean.rpt] [case flow_route_two.log]
} -returnCodes error -match glob -result {*lists 0 violations where the router's last count is 2}

test flow-route-4.4 {garbled report} -body {
    flow::route_violations [case flow_route_garbled.rpt] [case flow_route_two.log]
} -returnCodes error -match glob -result {*no violation entries in a report that is not empty}

test flow-route-4.5 {missing report} -body {
    flow::route_violations [case flow_route_missing.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {*no such file}

test flow-route-4.6 {log without the router's count} -body {
    flow::route_violations [case flow_route_clean.rpt] [case garbled.txt]
} -returnCodes error -match glob -result {*gave no count of violations}

# the routed netlist

test flow-ports-5.1 {every port of the sequencer survives the flow} -body {
    flow::check_ports [case flow_final.v]
} -result 8

# the routed netlist of flow-ports-5.1 with one edit, written to a scratch file
proc edited_netlist {name edits} {
    set channel [open [case flow_final.v]]
    set text [read $channel]
    close $channel
    set edited [string map $edits $text]
    if {$edited eq $text} {
        error "the edits left flow_final.v unchanged"
    }
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flow-test-[pid]]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $edited
    close $channel
    return $path
}

test flow-ports-5.2 {a port removed by synthesis} -body {
    flow::check_ports [edited_netlist no_en_q.v [list "    en_q,\n" "" " output en_q;\n" ""]]
} -returnCodes error -match glob -result {*the routed hm_seq has no port en_q}

test flow-ports-5.3 {an output left on a tie cell} -body {
    flow::check_ports [edited_netlist tied_en_q.v [list ".X(en_q));" ".X(net5_out));\n sky130_fd_sc_hd__conb_1 tie_en_q (.LO(en_q));"]]
} -returnCodes error -match glob -result {*output en_q is tied LO}

test flow-ports-5.4 {a netlist of another module} -body {
    flow::check_ports [case flow_timing_slow.rpt]
} -returnCodes error -match glob -result {*no module hm_seq}

test flow-ports-5.5 {missing netlist} -body {
    flow::check_ports [case flow_final_missing.v]
} -returnCodes error -match glob -result {*no such file}

file delete -force [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow-test-[pid]]
cleanupTests
