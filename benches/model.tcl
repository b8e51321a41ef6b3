#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts twotone.tcl]

namespace eval model {
    variable root $::root
    variable sources {model/hm_mixer_rnm.sv model/hm_mixer_tone_tb.sv}
    variable testbench hm_mixer_tone_tb
    variable enable_time 10e-9
    variable settle_time 100e-9
    variable window 1e-6
    variable seed 1
    # the transistor sweep's top level, where the IF amplifier clips
    variable strong_dbm -24
}

# model runs

# Compiles a testbench of the model, by default the tone testbench, with the
# parameters as -P overrides and runs it in the folder. Returns {trace cpu_s}.
proc model::simulate {directory name parameters {testbench ""} {sources ""}} {
    variable root
    if {$testbench eq ""} {
        set testbench $model::testbench
    }
    if {$sources eq ""} {
        set sources $model::sources
    }
    set overrides {}
    dict for {key value} $parameters {
        if {![string is double -strict $value]} {
            error "model parameter $key = \"$value\" is not a number"
        }
        lappend overrides [format "-P%s.%s=%.10g" $testbench $key $value]
    }
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }

    set here [pwd]
    set before [post::cpu_seconds children]
    cd $directory
    try {
        file delete -force $name.vvp $name.txt
        if {[catch {exec iverilog -g2012 -o $name.vvp -s $testbench {*}$overrides {*}$files >& $name.compile.log}]} {
            error "iverilog failed on $name: [lindex [split [post::read_file $name.compile.log] \n] 0]"
        }
        if {[catch {exec vvp -n $name.vvp +out=$name.txt >& $name.log} message]} {
            error "vvp failed on $name: $message"
        }
        set log [post::read_file $name.log]
        if {[regexp -line -nocase {^.*\merror\M.*$} $log line]} {
            error "$name: $line"
        }
        set columns [hm::read_columns $name.txt]
    } finally {
        cd $here
    }
    if {[dict exists $parameters IQ] && [dict get $parameters IQ]} {
        if {[llength $columns] != 3} {
            error "$name.txt: [llength $columns] columns where time, if_diff and if_q_diff were expected"
        }
    } elseif {[llength $columns] != 2} {
        error "$name.txt: [llength $columns] columns where time and if_diff were expected"
    }
    return [list $columns [expr {[post::cpu_seconds children] - $before}]]
}

proc model::parameters {measured a3 noise} {
    variable seed
    set result {}
    foreach name {GM_ETA QUAD_GAIN R_F F_POLE T_WAKE V_CLIP} {
        dict set result $name [dict get $measured $name]
    }
    if {[dict exists $measured QUAD_GAIN_IQ]} {
        dict set result QUAD_GAIN_IQ [dict get $measured QUAD_GAIN_IQ]
    }
    dict set result EN_RTHZ [expr {$noise ? [dict get $measured EN_RTHZ] : 0.0}]
    dict set result A3 $a3
    dict set result SEED $seed
    return $result
}

# The tones are cosines of the given pin amplitudes, and the IF window is the
# last microsecond, which starts settle_time after the model wakes.
proc model::tones {directory name parameters frequencies amplitudes} {
    variable enable_time
    variable settle_time
    variable window
    set stop [expr {$enable_time + [dict get $parameters T_WAKE] + $settle_time + $window}]
    dict set parameters T_EN $enable_time
    dict set parameters T_STOP $stop
    foreach index {1 2} frequency $frequencies amplitude $amplitudes {
        dict set parameters F_$index $frequency
        dict set parameters V_$index $amplitude
    }
    lassign [simulate $directory $name $parameters] trace seconds
    return [list $trace [expr {$stop - $window}] $stop $seconds]
}

# The model's gain at 915 MHz and -40 dBm, with its noise on.
proc model::gain {directory measured a3} {
    set pin [expr {[dict get $measured pin_factor] * $post::rf_available}]
    lassign [tones $directory model_gain [parameters $measured $a3 1] \
        [list $::blocks::rf_frequency 0] [list $pin 0]] trace from to seconds
    set amplitude [hm::tone_amplitude $trace $post::if_frequency $from $to]
    return [list [hm::gain_db $amplitude $post::rf_available] $seconds]
}

# The model's I and Q gains in I/Q mode at 915 MHz and -40 dBm, with its
# noise on, which returns {gain_i gain_q cpu_s}.
proc model::iq_gain {directory measured a3} {
    set pin [expr {[dict get $measured pin_factor] * $post::rf_available}]
    set parameters [parameters $measured $a3 1]
    dict set parameters IQ 1
    lassign [tones $directory model_gain_iq $parameters [list $::blocks::rf_frequency 0] [list $pin 0]] \
        trace from to seconds
    lassign $trace times in_phase quadrature
    set gains {}
    foreach values [list $in_phase $quadrature] {
        set amplitude [hm::tone_amplitude [list $times $values] $post::if_frequency $from $to]
        lappend gains [hm::gain_db $amplitude $post::rf_available]
    }
    return [list {*}$gains $seconds]
}

# The larger magnitude of the model's gain less the transistors', over the
# I and Q outputs.
proc model::iq_error {model_gains transistor_gains} {
    if {[llength $model_gains] != 2 || [llength $transistor_gains] != 2} {
        error "two gains each expected, I and Q"
    }
    set errors {}
    foreach model $model_gains transistor $transistor_gains {
        foreach {name gain} [list model $model transistor $transistor] {
            if {![hm::is_finite $gain]} {
                error "$name gain '$gain' is not a number"
            }
        }
        lappend errors [expr {abs($model - $transistor)}]
    }
    return [tcl::mathfunc::max {*}$errors]
}

# The model's own two-tone at one level, which returns {products cpu_s peak},
# the peak being the largest output in the window. Its noise is off, because
# at -36 dBm the products sit near the noise in a 1 MHz bin.
proc model::products {directory name measured a3 dbm} {
    set pin [expr {[dict get $measured pin_factor] * [blocks::emf $dbm] / 2.0}]
    lassign [tones $directory $name [parameters $measured $a3 0] \
        $::twotone::tones [list $pin $pin]] trace from to seconds
    return [list [twotone::products $trace $from $to] $seconds [peak $trace $from $to]]
}

proc model::peak {trace from to} {
    set largest 0.0
    foreach time [lindex $trace 0] value [lindex $trace 1] {
        if {$time >= $from && $time <= $to} {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    if {$largest <= 0} {
        error "no output between $from and $to"
    }
    return $largest
}

# How far the fit level's largest output lies below the clip, in dB. The clip
# is the identity below V_CLIP, so a positive margin leaves iip3_dbm unmoved.
proc model::clip_margin {clip peak} {
    if {$clip <= 0} {
        error "no clip level ($clip)"
    }
    return [expr {20.0 * log10($clip / $peak)}]
}

# bench

proc model::run {} {
    variable strong_dbm
    set start [post::cpu_seconds children]
    set inputs [post::command_inputs]
    set directory [dict get $inputs directory]

    set measured [blocks::quad_and_swing $inputs $directory [blocks::parameters $inputs $directory]]
    set fit [twotone::transistors $inputs $directory [dict get $measured pin_factor]]
    set a3 [dict get $fit a3]
    set fit_dbm [dict get $fit fit_dbm]
    lassign [gain $directory $measured $a3] gain_db model_seconds

    # I/Q mode, the transistors and the model
    set iq [blocks::iq_parameters $inputs $directory $measured]
    dict set measured QUAD_GAIN_IQ [dict get $iq QUAD_GAIN_IQ]
    set transistor_iq [list [dict get $iq gain_i_db] [dict get $iq gain_q_db]]
    lassign [iq_gain $directory $measured $a3] gain_iq_db gain_q_db seconds
    set model_seconds [expr {$model_seconds + $seconds}]

    # the model's own two-tone at every swept level and at the strong one
    set model_figures {}
    foreach result [dict get $fit levels] {
        set dbm [dict get $result level_dbm]
        set tag [twotone::tag $dbm]
        lassign [products $directory model_twotone_$tag $measured $a3 $dbm] products seconds peak
        set model_seconds [expr {$model_seconds + $seconds}]
        lassign [twotone::output_dbv $products] tone im3
        lappend model_figures model_tone_${tag}_dbv $tone model_im3_${tag}_dbv $im3
        if {$dbm == $fit_dbm} {
            set iip3_dbm [twotone::implied_iip3 $products $dbm]
            set fit_peak $peak
        }
    }
    lassign [products $directory model_twotone_strong $measured $a3 $strong_dbm] strong_products seconds
    set model_seconds [expr {$model_seconds + $seconds}]
    lassign [twotone::output_dbv $strong_products] strong_tone strong_im3
    lassign [twotone::printed $fit] transistor_figures notes

    set transistor_gain [dict get $measured gain_db]
    set difference [expr {$gain_db - $transistor_gain}]
    set cpu [dict get $measured cpu_s]
    dict set cpu twotone [dict get $fit cpu_s]
    dict set cpu iq [dict get $iq cpu_s]
    dict set cpu model $model_seconds

    set figures [list \
        iip3_dbm $iip3_dbm \
        gain_db $gain_db \
        gain_error_db [expr {abs($difference)}] \
        gain_difference_db $difference \
        transistor_gain_db $transistor_gain \
        gain_error_iq_db [iq_error [list $gain_iq_db $gain_q_db] $transistor_iq] \
        gain_iq_db $gain_iq_db \
        gain_q_db $gain_q_db \
        transistor_gain_iq_db [lindex $transistor_iq 0] \
        transistor_gain_q_db [lindex $transistor_iq 1] \
        a3 $a3 \
        transistor_iip3_dbm [dict get $fit iip3_dbm] \
        {*}$transistor_figures \
        {*}$model_figures \
        gm_eta_ms [expr {1e3 * [dict get $measured GM_ETA]}] \
        quad_gain [dict get $measured QUAD_GAIN] \
        quad_gain_db [expr {20.0 * log10([dict get $measured QUAD_GAIN])}] \
        quad_gain_iq [dict get $measured QUAD_GAIN_IQ] \
        r_f_ohm [dict get $measured R_F] \
        f_pole_mhz [expr {1e-6 * [dict get $measured F_POLE]}] \
        en_nv_rthz [expr {1e9 * [dict get $measured EN_RTHZ]}] \
        t_wake_ns [expr {1e9 * [dict get $measured T_WAKE]}] \
        pin_factor [dict get $measured pin_factor] \
        nf_dsb_915_db [expr {10.0 * log10([dict get $measured f_dsb])}] \
        v_clip_v [dict get $measured V_CLIP] \
        tia_p1db_v [dict get $measured p1db_v] \
        fit_clip_margin_db [clip_margin [dict get $measured V_CLIP] $fit_peak] \
        level_strong_dbm $strong_dbm \
        model_tone_strong_dbv $strong_tone \
        model_im3_strong_dbv $strong_im3 \
        model_iip3_strong_dbm [twotone::implied_iip3 $strong_products $strong_dbm]]
    lappend figures cpu_s [tcl::mathop::+ {*}[dict values $cpu]]
    dict for {name seconds} $cpu {
        lappend figures cpu_${name}_s $seconds
    }
    lappend figures cpu_children_s [expr {[post::cpu_seconds children] - $start}]
    dict for {name count} [dict get $measured steps] {
        lappend figures steps_$name $count
    }
    lappend figures steps_twotone [dict get $fit steps]
    lappend figures steps_iq [dict get $iq steps]
    foreach note $notes {
        puts "note: $note"
    }
    post::print $figures
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {model::run} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
