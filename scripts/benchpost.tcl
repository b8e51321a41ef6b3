package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] hmmeasure.tcl]

namespace eval post {
    variable if_frequency 10e6
    # available amplitude of the -40 dBm source, half its 6.3246 mV EMF
    variable rf_available 3.1623e-3
    variable cm_limit 0.05
}

proc post::mean {trace from to} {
    lassign $trace times
    set count [expr {max(256, [lsearch -bisect -real -sorted $times $to] - [lsearch -bisect -real -sorted $times $from])}]
    set step [expr {($to - $from) / double($count - 1)}]
    set samples [hm::resample $trace $from $step $count]
    return [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
}

# A bench whose IF common mode sits far from vcm has linearised a latched or
# dead amplifier, so it gives no figure at all.
proc post::check_common_mode {cm_trace vcm_trace from to what} {
    variable cm_limit
    set offset [expr {[mean $cm_trace $from $to] - [mean $vcm_trace $from $to]}]
    if {abs($offset) > $cm_limit} {
        error [format "%s: IF common mode is %.0f mV from vcm, so no figure is given" $what [expr {$offset * 1e3}]]
    }
    return $offset
}

proc post::directory {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc post::print {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

proc post::run {script body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
}
