#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] benchpost.tcl]

namespace eval conv {
    variable rf_frequencies {433 674 915}
    variable window {0.6e-6 1.0e-6}
}

proc conv::figures {directory} {
    variable rf_frequencies
    variable window
    lassign $window from to

    set figures {}
    set gains {}
    foreach frequency $rf_frequencies {
        set path [file join $directory conv_$frequency.txt]
        lassign [hm::read_traces $path] difference common vcm
        post::check_common_mode $common $vcm $from $to "conv at $frequency MHz"
        set amplitude [hm::tone_amplitude $difference $post::if_frequency $from $to]
        set gain [hm::gain_db $amplitude $post::rf_available]
        lappend figures gain_${frequency}_db $gain
        lappend gains $gain
    }

    set lowest [tcl::mathfunc::min {*}$gains]
    set highest [tcl::mathfunc::max {*}$gains]
    lappend figures gain_min_db $lowest gain_flat_db [expr {$highest - $lowest}]
    return $figures
}

if {[info script] eq $::argv0} {
    post::run conv_post {post::print [conv::figures [post::directory]]}
}
