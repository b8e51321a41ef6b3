#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
package require math::fourier

namespace eval modelnoise {
    variable sources {model/hm_mixer_rnm.sv model/hm_mixer_noise_tb.sv}
    variable testbench hm_mixer_noise_tb
    variable step 50e-12
    variable sample 6.25e-9
    variable samples 16384
    variable start 200e-9
    variable band {5e6 15e6}
    variable seed 1
    variable source_seed 2
}

# spectra

# The DFT of a trace sampled at even times, with its mean taken out. Returns
# {interval bins}, each bin {real imaginary}.
proc modelnoise::spectrum {trace} {
    lassign $trace times values
    set count [llength $values]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "$count samples, where a power of two was expected"
    }
    set interval [expr {([lindex $times end] - [lindex $times 0]) / double($count - 1)}]
    if {$interval <= 0} {
        error "the samples do not advance in time"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $interval) > 1e-6 * $interval} {
            error "the samples are not evenly spaced at $time"
        }
        set previous $time
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set centred [lmap value $values {expr {$value - $mean}}]
    return [list $interval [math::fourier::dft $centred]]
}

# One-sided density in V^2/Hz, the mean of the bins from low to high Hz. A bin
# within one of a frequency in exclude is left out. Returns {density bins}.
proc modelnoise::density {trace low high {exclude {}}} {
    lassign [spectrum $trace] interval bins
    set count [llength $bins]
    set resolution [expr {1.0 / ($count * $interval)}]
    set sum 0.0
    set used 0
    for {set k [expr {max(1, int(ceil($low / $resolution)))}]} {$k < $count / 2 && $k * $resolution <= $high} {incr k} {
        set skip 0
        foreach frequency $exclude {
            if {abs($k - $frequency / $resolution) <= 1.0} {
                set skip 1
            }
        }
        if {$skip} {
            continue
        }
        lassign [lindex $bins $k] real imaginary
        set sum [expr {$sum + 2.0 * ($real * $real + $imaginary * $imaginary) * $interval / $count}]
        incr used
    }
    if {$used < 2} {
        error "no bins between $low and $high Hz at a resolution of $resolution Hz"
    }
    return [list [expr {$sum / $used}] $used]
}

# Amplitude of a tone that falls exactly on a bin.
proc modelnoise::tone {trace frequency} {
    lassign [spectrum $trace] interval bins
    set count [llength $bins]
    set position [expr {$frequency * $count * $interval}]
    set k [expr {round($position)}]
    if {abs($position - $k) > 1e-6 || $k < 1 || $k >= $count / 2} {
        error "$frequency Hz falls on no bin of $count samples at $interval s"
    }
    lassign [lindex $bins $k] real imaginary
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# figures

# The double-sideband noise factor of an IF density against a conversion gain
# referred to the available source voltage, whose own noise is k T0 R_s.
proc modelnoise::noise_factor {density gain} {
    if {![hm::is_finite $density] || $density <= 0} {
        error "IF noise density '$density' is not positive"
    }
    if {![hm::is_finite $gain] || $gain <= 0} {
        error "gain '$gain' is not positive"
    }
    set source [expr {$blocks::boltzmann * $noise::reference_temperature * $blocks::source_resistance}]
    return [expr {$density / (2.0 * $gain ** 2 * $source)}]
}

# The model with a -40 dBm tone at 915 MHz and the source's own noise at
# rf_in, sampled over a whole number of IF periods.
proc modelnoise::parameters {measured} {
    variable step
    variable sample
    variable samples
    variable start
    variable seed
    variable source_seed
    set pin_factor [dict get $measured pin_factor]
    set result {}
    foreach name {GM_ETA R_F F_POLE EN_RTHZ} {
        dict set result $name [dict get $measured $name]
    }
    dict set result T_WAKE 0.0
    dict set result T_STEP $step
    dict set result SEED $seed
    dict set result F_LO $blocks::lo_frequency
    dict set result F_RF $blocks::rf_frequency
    dict set result V_RF [expr {$pin_factor * $post::rf_available}]
    dict set result SOURCE_RTHZ [blocks::input_noise 1.0 $pin_factor]
    dict set result SOURCE_SEED $source_seed
    dict set result T_START $start
    dict set result T_SAMPLE $sample
    dict set result SAMPLES $samples
    return $result
}

proc modelnoise::figures {trace measured} {
    variable band
    set amplitude [tone $trace $post::if_frequency]
    set gain [expr {$amplitude / $post::rf_available}]
    lassign [density $trace {*}$band [list $post::if_frequency]] density bins
    set model_db [expr {10.0 * log10([noise_factor $density $gain])}]
    set estimate_db [expr {10.0 * log10([dict get $measured f_dsb])}]
    set difference [expr {$model_db - $estimate_db}]
    return [list \
        nf_dsb_db $model_db \
        nf_estimate_db $estimate_db \
        nf_error_db [expr {abs($difference)}] \
        nf_difference_db $difference \
        nf_standard_error_db [expr {10.0 * log10(1.0 + 1.0 / sqrt($bins))}] \
        noise_bins $bins \
        gain_db [hm::gain_db $amplitude $post::rf_available] \
        if_noise_nv_rthz [expr {1e9 * sqrt($density)}] \
        en_nv_rthz [expr {1e9 * [dict get $measured EN_RTHZ]}]]
}

proc modelnoise::run {} {
    variable testbench
    variable sources
    set inputs [post::command_inputs]
    set directory [dict get $inputs directory]

    set measured [blocks::small_signal_parameters $inputs $directory]
    lassign [model::simulate $directory model_noise [parameters $measured] $testbench $sources] trace seconds
    set figures [figures $trace $measured]
    set cpu [dict get $measured cpu_s]
    dict set cpu model $seconds
    lappend figures cpu_s [tcl::mathop::+ {*}[dict values $cpu]]
    dict for {name value} $cpu {
        lappend figures cpu_${name}_s $value
    }
    post::print $figures
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {modelnoise::run} message]} {
        puts stderr "modelnoise: $message"
        exit 1
    }
}
