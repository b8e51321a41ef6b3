#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] hmmeasure.tcl]

proc usage {} {
    return "usage: settle.tcl -en TIME ?-step TIME? ?-target VOLTS? ?-tolerance VOLTS?"
}

proc main {arguments} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set directory $::env(SIGNOFF_DIR)

    set options {-tolerance 0.02}
    if {[llength $arguments] % 2 != 0} {
        error [usage]
    }
    foreach {name value} $arguments {
        if {$name ni {-en -step -target -tolerance}} {
            error "unknown option $name\n[usage]"
        }
        dict set options $name [hm::number $value]
    }
    if {![dict exists $options -en]} {
        error [usage]
    }
    set enable_time [dict get $options -en]
    if {[dict exists $options -step]} {
        set step_time [dict get $options -step]
    } else {
        set step_time $enable_time
    }
    if {[dict exists $options -target]} {
        set target [dict get $options -target]
    } else {
        set target [hm::read_value [file join $directory cm_op.txt]]
    }
    set tolerance [dict get $options -tolerance]

    # starts from each rail, then the common-mode step
    set results {}
    foreach {name start} [list startup_vdd $enable_time startup_gnd $enable_time startup_step $step_time] {
        set trace [hm::read_trace [file join $directory $name.txt]]
        lappend results [hm::settle_us $trace $target $tolerance $start]
    }
    puts [format "settle_us = %.4g" [hm::worst $results]]
}

if {[catch {main $argv} message]} {
    puts stderr "settle: $message"
    exit 1
}
