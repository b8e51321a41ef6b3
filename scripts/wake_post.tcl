#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] benchpost.tcl]

namespace eval wake {
    # the reference instance is enabled from its operating point and settled by then
    variable reference_window {1.5e-6 2.5e-6}
    variable final_periods 4
    # en and pre at the operating point, before the sequencer acts
    variable idle_limit 0.01
    # the I/Q deck's powered-up instance, over its last microsecond
    variable iq_reference_window {3.0e-6 4.0e-6}
}

# Bridges that start high would wake the macro before the request, so the run
# gives no figure at all.
proc wake::check_idle {path {names {en pre}}} {
    variable idle_limit
    set columns [hm::read_columns $path]
    if {[llength $columns] != [llength $names] || [llength [lindex $columns 0]] != 1} {
        error "$path: one row of [join $names {, }] expected"
    }
    foreach name $names column $columns {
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

# I/Q deck

# The samples of a trace from the last at or before one time to the first at
# or after another.
proc wake::slice {trace from to} {
    lassign $trace times values
    set first [expr {max(0, [lsearch -bisect -real -sorted $times $from])}]
    set last [lsearch -bisect -real -sorted $times $to]
    if {$last < [llength $times] - 1 && [lindex $times $last] < $to} {
        incr last
    }
    if {$last - $first < 1} {
        error "no samples between $from and $to"
    }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

proc wake::crossing_after {trace level edge from} {
    lassign $trace times
    return [hm::crossing [slice $trace $from [lindex $times end]] $level $edge]
}

# The later wake-up of the I and Q outputs, each against its own reference,
# over the part of the run from start to end.
proc wake::later_wake_us {traces references start end ready_time} {
    set result {}
    foreach trace $traces reference $references {
        lappend result [hm::wake_us [slice $trace $start $end] $post::if_frequency $start $ready_time $reference]
    }
    return [tcl::mathfunc::max {*}$result]
}

# The run wakes in I/Q mode from power-down, changes to IF mode and back to
# I/Q mode while ready.
proc wake::iq_figures {directory logic_high} {
    variable iq_reference_window
    variable final_periods

    set traces [hm::read_traces [file join $directory wake_iq_if.txt]]
    if {[llength $traces] != 10} {
        error "wake_iq_if.txt: [llength $traces] vectors where 10 were expected"
    }
    lassign $traces difference common q_difference q_common vcm \
        reference reference_common q_reference q_reference_common reference_vcm
    set logic [hm::read_traces [file join $directory wake_iq_logic.txt]]
    if {[llength $logic] != 6} {
        error "wake_iq_logic.txt: [llength $logic] vectors where 6 were expected"
    }
    lassign $logic request mode enable precharge ready en_q

    check_idle [file join $directory wake_iq_op.txt] {en pre en_q}

    set threshold [expr {$logic_high / 2.0}]
    set request_time [hm::crossing $request $threshold rise]
    set if_time [crossing_after $mode $threshold fall $request_time]
    set iq_time [crossing_after $mode $threshold rise $if_time]
    set ready_iq [crossing_after $ready $threshold rise $request_time]
    set ready_change [crossing_after $ready $threshold rise $iq_time]
    if {$ready_iq > $if_time} {
        error "ready did not rise in I/Q mode before the change to IF mode"
    }

    lassign $iq_reference_window from to
    set reference_amplitudes {}
    foreach trace [list $reference $q_reference] trace_common [list $reference_common $q_reference_common] \
            name {I Q} {
        post::check_common_mode $trace_common $reference_vcm $from $to "wake_iq, powered-up instance, $name output"
        lappend reference_amplitudes [hm::tone_amplitude $trace $post::if_frequency $from $to]
    }

    set end [lindex $difference 0 end]
    set tail_start [expr {$end - $final_periods / $post::if_frequency}]
    set final_amplitudes {}
    foreach trace [list $difference $q_difference] trace_common [list $common $q_common] name {I Q} {
        post::check_common_mode $trace_common $vcm $tail_start $end "wake_iq, sequenced instance, $name output"
        lappend final_amplitudes [hm::tone_amplitude $trace $post::if_frequency $tail_start $end]
    }

    set outputs [list $difference $q_difference]
    return [list \
        wake_iq_us [later_wake_us $outputs $reference_amplitudes $request_time $if_time $ready_iq] \
        ready_iq_us [expr {($ready_iq - $request_time) * 1e6}] \
        wake_mode_change_us [later_wake_us $outputs $reference_amplitudes $iq_time $end $ready_change] \
        ready_mode_change_us [expr {($ready_change - $iq_time) * 1e6}] \
        if_gain_iq_db [hm::gain_db [lindex $final_amplitudes 0] $post::rf_available] \
        if_q_gain_db [hm::gain_db [lindex $final_amplitudes 1] $post::rf_available] \
        reference_gain_iq_db [hm::gain_db [lindex $reference_amplitudes 0] $post::rf_available] \
        reference_q_gain_db [hm::gain_db [lindex $reference_amplitudes 1] $post::rf_available]]
}

if {[info script] eq $::argv0} {
    post::run wake_post {
        if {![info exists ::env(SIGNOFF_DVDD)]} {
            error "SIGNOFF_DVDD is not set"
        }
        set logic_high [hm::number $::env(SIGNOFF_DVDD)]
        switch -- [lindex $::argv 0] {
            "" {
                post::print [wake::figures [post::directory] $logic_high]
            }
            -iq {
                post::print [wake::iq_figures [post::directory] $logic_high]
            }
            default {
                error "unknown option '[lindex $::argv 0]'"
            }
        }
    }
}
