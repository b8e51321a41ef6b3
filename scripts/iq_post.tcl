#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] benchpost.tcl]

namespace eval iq {
    variable rf_frequencies {433 915}
    variable window {0.3e-6 0.7e-6}
    # The rf lies above the lo and lo_qp follows lo_p by a quarter period, so
    # the Q path's IF leads the I path's by 90 deg.
    variable quadrature 90.0
}

# Amplitude and phase of the tone, failing where there is none.
proc iq::phasor {trace frequency from to} {
    set phasor [hm::tone_phasor $trace $frequency $from $to]
    if {[lindex $phasor 0] <= 0} {
        error "no tone at $frequency Hz"
    }
    return $phasor
}

proc iq::wrap_degrees {angle} {
    set wrapped [expr {fmod($angle + 180.0, 360.0)}]
    if {$wrapped <= 0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return [expr {$wrapped - 180.0}]
}

# Gain imbalance in dB and phase error in degrees, both as magnitudes, and
# the image rejection that the pair implies.
proc iq::balance {i_phasor q_phasor} {
    variable quadrature
    lassign $i_phasor i_amplitude i_phase
    lassign $q_phasor q_amplitude q_phase
    if {$i_amplitude <= 0 || $q_amplitude <= 0} {
        error "amplitudes must be positive (I $i_amplitude, Q $q_amplitude)"
    }
    set ratio [expr {double($q_amplitude) / $i_amplitude}]
    set error_deg [wrap_degrees [expr {$q_phase - $i_phase - $quadrature}]]
    return [list [expr {abs(20.0 * log10($ratio))}] [expr {abs($error_deg)}] [irr_db $ratio $error_deg]]
}

proc iq::irr_db {ratio error_deg} {
    set cosine [expr {cos($error_deg * acos(-1.0) / 180.0)}]
    set wanted [expr {1.0 + 2.0 * $ratio * $cosine + $ratio ** 2}]
    set image [expr {1.0 - 2.0 * $ratio * $cosine + $ratio ** 2}]
    if {$image <= 0} {
        error "exact balance leaves no finite image rejection"
    }
    return [expr {10.0 * log10($wanted / $image)}]
}

proc iq::figures {directory} {
    variable rf_frequencies
    variable window
    lassign $window from to

    set figures {}
    set gains {}
    set balances {}
    foreach frequency $rf_frequencies {
        set path [file join $directory iq_$frequency.txt]
        set traces [hm::read_traces $path]
        if {[llength $traces] != 5} {
            error "$path: [llength $traces] vectors where if_i, if_q, cm_i, cm_q and vcm were expected"
        }
        lassign $traces if_i if_q cm_i cm_q vcm
        post::check_common_mode $cm_i $vcm $from $to "I path at $frequency MHz"
        post::check_common_mode $cm_q $vcm $from $to "Q path at $frequency MHz"

        set i_phasor [phasor $if_i $post::if_frequency $from $to]
        set q_phasor [phasor $if_q $post::if_frequency $from $to]
        foreach path_name {i q} path_phasor [list $i_phasor $q_phasor] {
            set gain [hm::gain_db [lindex $path_phasor 0] $post::rf_available]
            lappend figures gain_${path_name}_${frequency}_db $gain
            lappend gains $gain
        }
        lassign [balance $i_phasor $q_phasor] imbalance phase_error irr
        lappend balances imbalance_${frequency}_db $imbalance phase_error_${frequency}_deg $phase_error \
            irr_${frequency}_db $irr
    }

    lappend figures gain_min_db [tcl::mathfunc::min {*}$gains]
    return [concat $figures $balances]
}

if {[info script] eq $::argv0} {
    post::run iq_post {post::print [iq::figures [post::directory]]}
}
