#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts benchpost.tcl]

namespace eval flow {
    variable root $::root
    variable corners {slow fast}
    variable stage_path sky130hd/hm_seq/base
    variable ports {clk input rst_n input en_req input iq_req input bias_en output pre output ready output en_q output}
}

# reading the reports

proc flow::corner_slacks {path} {
    set text [hm::read_text $path]
    if {![regexp -line {^\s*time 1ns\s*$} $text]} {
        error "$path: no 'time 1ns' among the units"
    }
    set result {}
    foreach {kind check} {max setup min hold} {
        set matches [regexp -all -line -inline "^worst slack $kind (\\S+)\\s*\$" $text]
        if {[llength $matches] != 2} {
            error "$path: [expr {[llength $matches] / 2}] lines 'worst slack $kind' where one was expected"
        }
        set value [lindex $matches 1]
        if {![hm::is_finite $value]} {
            error "$path: worst $check slack '$value' is not a number"
        }
        dict set result $check [expr {double($value)}]
    }
    return $result
}

# The worse of the corners for each check, from {corner {setup S hold H} ...}.
proc flow::worst_slacks {slacks} {
    if {[dict size $slacks] == 0} {
        error "no corner was timed"
    }
    set result {}
    foreach check {setup hold} {
        set values {}
        dict for {corner figures} $slacks {
            lappend values [dict get $figures $check]
        }
        dict set result $check [tcl::mathfunc::min {*}$values]
    }
    return $result
}

# The router's report lists one entry for each violation left and is empty
# when there are none, so its count must match the router's last summary.
proc flow::route_violations {report log} {
    set text [hm::read_text $report]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "$report: no violation entries in a report that is not empty"
    }
    set summaries [regexp -all -line -inline {Number of violations = (\d+)} [hm::read_text $log]]
    if {[llength $summaries] == 0} {
        error "$log: the detailed router gave no count of violations"
    }
    set last [lindex $summaries end]
    if {$last != $count} {
        error "$report lists $count violations where the router's last count is $last"
    }
    return $count
}

# the routed netlist

proc flow::netlist_ports {path} {
    set text [hm::read_text $path]
    if {![regexp {module hm_seq\s*\(} $text]} {
        error "$path: no module hm_seq"
    }
    set result {}
    foreach {line direction name} [regexp -all -line -inline {^\s*(input|output)\s+(\S+)\s*;} $text] {
        dict set result $name $direction
    }
    return $result
}

# A port that synthesis removed, or an output left on a tie cell, means logic
# that was optimised away, which slack alone would not show.
proc flow::check_ports {path} {
    variable ports
    set found [netlist_ports $path]
    dict for {name direction} $ports {
        if {![dict exists $found $name]} {
            error "$path: the routed hm_seq has no port $name"
        }
        if {[dict get $found $name] ne $direction} {
            error "$path: port $name is an [dict get $found $name], not an $direction"
        }
    }
    set text [hm::read_text $path]
    foreach {instance pins} [regexp -all -inline {sky130_fd_sc_hd__conb_1\s+\S+\s*\(([^;]*)\);} $text] {
        foreach {connection pin net} [regexp -all -inline {\.(HI|LO)\(\s*(\S+?)\s*\)} $pins] {
            if {[dict exists $ports $net] && [dict get $ports $net] eq "output"} {
                error "$path: output $net is tied $pin"
            }
        }
    }
    return [dict size $found]
}

# running

proc flow::liberty {config corner} {
    global env
    set name [string toupper $corner]_LIB_FILES
    set output [exec make -s -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config print-$name]
    if {![regexp -line "^$name: (\\S+)\\s*\$" $output -> path] || ![file isfile $path]} {
        error "the flow's configuration gives no single Liberty file for corner $corner"
    }
    return $path
}

proc flow::run {} {
    global env
    variable root
    variable corners
    variable stage_path
    foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set start [clock milliseconds]
    set directory [file normalize $env(SIGNOFF_DIR)]
    set config [file join $root flow hm_seq config.mk]
    set constraints [file join $root flow hm_seq constraint.sdc]
    set timing [file join $root flow hm_seq timing.tcl]
    set env(TMPDIR) /tmp

    # Earlier results are removed, because make would take them as up to date.
    file mkdir $directory
    cd $directory
    foreach folder {logs objects reports results} {
        file delete -force $folder
    }

    if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
            WORK_HOME=$directory NUM_CORES=2 finish >& flow.log} message]} {
        error "the flow failed ($message), see [file join $directory flow.log]"
    }
    set results [file join $directory results $stage_path]
    check_ports [file join $results 6_final.v]

    set slacks {}
    foreach corner $corners {
        set report [file join $directory timing_$corner.rpt]
        set env(TIMING_ODB) [file join $results 6_final.odb]
        set env(TIMING_SPEF) [file join $results 6_final.spef]
        set env(TIMING_SDC) $constraints
        set env(TIMING_LIBERTY) [liberty $config $corner]
        set env(TIMING_REPORT) $report
        file delete -force $report
        if {[catch {exec openroad -exit -no_init -threads 1 $timing >& timing_$corner.log} message]} {
            error "timing at corner $corner failed: $message"
        }
        if {[regexp -line {^\s*(\[ERROR.*|Error.*)$} [post::read_file timing_$corner.log] line]} {
            error "timing at corner $corner: $line"
        }
        dict set slacks $corner [corner_slacks $report]
    }
    set worst [worst_slacks $slacks]
    set violations [route_violations [file join $directory reports $stage_path 5_route_drc.rpt] \
        [file join $directory logs $stage_path 5_2_route.log]]

    puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
    foreach corner $corners {
        puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $slacks $corner setup]]
        puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $slacks $corner hold]]
    }
    puts "route_violations = $violations"
    puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts [format "cpu_s = %.1f" [post::cpu_seconds]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {flow::run} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
