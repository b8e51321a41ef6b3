#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] benchpost.tcl]

namespace eval wake {
    # the reference instance is enabled from its operating point and settled by then
    variable reference_window {1.5e-6 2.5e-6}
    variable final_periods 4
    # en and pre at the operating point, before the sequencer acts
    variable idle_limit 0.01
}

# Bridges that start high would wake the macro before the request, so the run
# gives no figure at all.
proc wake::check_idle {path} {
    variable idle_limit
    set columns [hm::read_columns $path]
    if {[llength $columns] != 2 || [llength [lindex $columns 0]] != 1} {
        error "$path: one row of en and pre expected"
    }
    foreach name {en pre} column $columns {
        set level [lindex $column 0]
        if {abs($level) > $idle_limit} {
            error [format "wake: %s is %.3g V at the operating point, so no figure is given" $name $level]
        }
    }
}

proc wake::figures {directory logic_high} {
    variable reference_window
    variable final_periods

    lassign [hm::read_traces [file join $directory wake_if.txt]] \
        difference common vcm reference reference_common reference_vcm
    lassign [hm::read_traces [file join $directory wake_logic.txt]] request enable precharge ready

    set threshold [expr {$logic_high / 2.0}]
    set request_time [hm::crossing $request $threshold rise]
    set ready_time [hm::crossing $ready $threshold rise]

    check_idle [file join $directory wake_op.txt]

    lassign $reference_window from to
    post::check_common_mode $reference_common $reference_vcm $from $to "wake, powered-up instance"
    set reference_amplitude [hm::tone_amplitude $reference $post::if_frequency $from $to]

    set end [lindex $difference 0 end]
    set tail_start [expr {$end - $final_periods / $post::if_frequency}]
    post::check_common_mode $common $vcm $tail_start $end "wake, sequenced instance"
    set final_amplitude [hm::tone_amplitude $difference $post::if_frequency $tail_start $end]

    set wake [hm::wake_us $difference $post::if_frequency $request_time $ready_time $reference_amplitude]
    return [list \
        wake_us $wake \
        ready_us [expr {($ready_time - $request_time) * 1e6}] \
        if_gain_db [hm::gain_db $final_amplitude $post::rf_available] \
        reference_gain_db [hm::gain_db $reference_amplitude $post::rf_available]]
}

if {[info script] eq $::argv0} {
    post::run wake_post {
        if {![info exists ::env(SIGNOFF_DVDD)]} {
            error "SIGNOFF_DVDD is not set"
        }
        post::print [wake::figures [post::directory] [hm::number $::env(SIGNOFF_DVDD)]]
    }
}
