#!/usr/bin/env tclsh
set script_directory [file dirname [file normalize [info script]]]
source [file join $script_directory blockruns.tcl]

namespace eval twotone {
    variable tones {915e6 916e6}
    # IF bins of the two tones and of the products 2 f1 - f2 and 2 f2 - f1
    variable bins {10e6 11e6 9e6 12e6}
    variable levels {-36 -30}
    # one run, the level stepped at 1.25 us, a whole microsecond for each level
    variable step_time 1.25e-6
    variable stop 2.5e-6
    variable windows {{0.25e-6 1.25e-6} {1.5e-6 2.5e-6}}
    variable growth_tolerance 3.0
    variable spread_limit 3.0
    # cos of the largest phase error that still gives the product a sign
    variable sign_margin 0.5
}

# spectra

# Phasors {amplitude phase} of x = A cos(2 pi f t + phase), each frequency
# fitting whole periods into the window. The trace is integrated exactly as
# the straight segments between its own points, so that no resampling error
# reaches the products some 75 dB below the tones.
proc twotone::phasors {trace from to frequencies} {
    set duration [expr {double($to - $from)}]
    if {$duration <= 0} {
        error "empty window $from to $to"
    }
    foreach frequency $frequencies {
        set cycles [expr {$frequency * $duration}]
        if {$frequency <= 0 || abs($cycles - round($cycles)) > 1e-6 * $cycles} {
            error "the window of $duration s holds no whole number of periods of $frequency Hz"
        }
    }
    lassign [segment $trace $from $to] times values

    # each straight segment adds j (y_b F_b - y_a F_a) / omega and
    # slope (F_b - F_a) / omega^2 to the integral, F = exp(-j omega t)
    set pi [expr {acos(-1.0)}]
    set result {}
    foreach frequency $frequencies {
        set omega [expr {2.0 * $pi * $frequency}]
        set ends_real 0.0
        set ends_imaginary 0.0
        set slopes_real 0.0
        set slopes_imaginary 0.0
        set previous_time {}
        foreach time $times value $values {
            set cosine [expr {cos($omega * $time)}]
            set sine [expr {-sin($omega * $time)}]
            if {$previous_time ne "" && $time > $previous_time} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set slopes_real [expr {$slopes_real + $slope * ($cosine - $previous_cosine)}]
                set slopes_imaginary [expr {$slopes_imaginary + $slope * ($sine - $previous_sine)}]
                set ends_real [expr {$ends_real + $value * $cosine - $previous_value * $previous_cosine}]
                set ends_imaginary [expr {$ends_imaginary + $value * $sine - $previous_value * $previous_sine}]
            }
            set previous_time $time
            set previous_value $value
            set previous_cosine $cosine
            set previous_sine $sine
        }
        set real [expr {$slopes_real / $omega ** 2 - $ends_imaginary / $omega}]
        set imaginary [expr {$slopes_imaginary / $omega ** 2 + $ends_real / $omega}]
        lappend result [list [expr {2.0 * hypot($real, $imaginary) / $duration}] [expr {atan2($imaginary, $real)}]]
    }
    return $result
}

# The trace's own points inside the window, with its ends interpolated.
proc twotone::segment {trace from to} {
    lassign $trace times values
    set first_time [lindex $times 0]
    set last_time [lindex $times end]
    if {$from < $first_time || $to > $last_time} {
        error "window $from to $to lies outside the trace ($first_time to $last_time)"
    }
    set first [expr {[lsearch -bisect -real -sorted $times $from] + 1}]
    set last [lsearch -bisect -real -sorted $times $to]
    if {[lindex $times $last] == $to} {
        incr last -1
    }
    set inner_times [lrange $times $first $last]
    set inner_values [lrange $values $first $last]
    if {[lindex $inner_times 0] == $from} {
        set inner_times [lrange $inner_times 1 end]
        set inner_values [lrange $inner_values 1 end]
    }
    set start [hm::resample $trace $from 1.0 1]
    set stop [hm::resample $trace $to 1.0 1]
    return [list [list $from {*}$inner_times $to] [list {*}$start {*}$inner_values {*}$stop]]
}

# Tones and products of one window, keyed tone_1 tone_2 lower upper.
proc twotone::products {trace from to} {
    variable bins
    set result {}
    foreach name {tone_1 tone_2 lower upper} phasor [phasors $trace $from $to $bins] {
        dict set result $name $phasor
    }
    return $result
}

proc twotone::amplitude {products name} {
    set value [lindex [dict get $products $name] 0]
    if {$value <= 0} {
        error "no $name tone in the window"
    }
    return $value
}

proc twotone::db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

# The sign of a cubic, from each product's phase against 2 phi_1 - phi_2 (or
# 2 phi_2 - phi_1) of the tones; the two products must agree.
proc twotone::sign {products what} {
    variable sign_margin
    lassign [dict get $products tone_1] unused phase_1
    lassign [dict get $products tone_2] unused phase_2
    lassign [dict get $products lower] unused phase_lower
    lassign [dict get $products upper] unused phase_upper
    set signs {}
    foreach name {lower upper} difference [list \
            [expr {$phase_lower - 2.0 * $phase_1 + $phase_2}] \
            [expr {$phase_upper - 2.0 * $phase_2 + $phase_1}]] {
        set alignment [expr {cos($difference)}]
        if {abs($alignment) < $sign_margin} {
            error [format "%s: the %s product is %.0f degrees off both signs of a cubic" \
                $what $name [expr {acos(abs($alignment)) * 180.0 / acos(-1.0)}]]
        }
        lappend signs [expr {$alignment > 0 ? 1 : -1}]
    }
    if {[lindex $signs 0] != [lindex $signs 1]} {
        error "$what: the two products give opposite signs"
    }
    return [lindex $signs 0]
}

# Each product over the tone beside it, so the IF response nearly cancels.
proc twotone::ratios {products} {
    return [list \
        [expr {[amplitude $products lower] / [amplitude $products tone_1]}] \
        [expr {[amplitude $products upper] / [amplitude $products tone_2]}]]
}

# The IIP3 that one level implies, from the mean of the two ratios.
proc twotone::implied_iip3 {products dbm} {
    lassign [ratios $products] lower upper
    return [iip3 $dbm [expr {($lower + $upper) / 2.0}]]
}

proc twotone::spread {products} {
    return [db [expr {[amplitude $products lower] / [amplitude $products upper]}]]
}

# The IF tones and products in dBV of the peak, each pair as its mean in dB.
proc twotone::output_dbv {products} {
    foreach name {tone_1 tone_2 lower upper} {
        set $name [db [amplitude $products $name]]
    }
    return [list [expr {($tone_1 + $tone_2) / 2.0}] [expr {($lower + $upper) / 2.0}]]
}

# fit

# Both products of both levels must be a cubic's and not a floor or a clip.
# low and high are {products dbm}.
proc twotone::gate {low high} {
    variable growth_tolerance
    variable spread_limit
    lassign $low low_products low_dbm
    lassign $high high_products high_dbm

    set figures {}
    foreach products [list $low_products $high_products] dbm [list $low_dbm $high_dbm] name {low high} {
        set spread [spread $products]
        if {abs($spread) > $spread_limit} {
            error [format "at %g dBm the products differ by %.2f dB" $dbm $spread]
        }
        dict set figures im3_spread_${name}_db $spread
    }

    set expected [expr {3.0 * ($high_dbm - $low_dbm)}]
    set growths {}
    foreach name {lower upper} {
        set growth [db [expr {[amplitude $high_products $name] / [amplitude $low_products $name]}]]
        if {abs($growth - $expected) > $growth_tolerance} {
            error [format "the %s product grows by %.2f dB from %g to %g dBm, not %g +/- %g dB" \
                $name $growth $low_dbm $high_dbm $expected $growth_tolerance]
        }
        lappend growths $growth
    }
    dict set figures im3_growth_db [expr {([lindex $growths 0] + [lindex $growths 1]) / 2.0}]
    return $figures
}

# a3 from the lower level, where the cubic is cleanest, once the gate has
# passed. low and high are {products dbm pin_amplitude}.
proc twotone::fit {low high} {
    lassign $low low_products low_dbm low_pin
    lassign $high high_products high_dbm
    set figures [gate [lrange $low 0 1] [lrange $high 0 1]]

    set sign [sign $low_products "at $low_dbm dBm"]
    if {[sign $high_products "at $high_dbm dBm"] != $sign} {
        error "the products change sign between $low_dbm and $high_dbm dBm"
    }
    lassign [ratios $low_products] lower upper
    set ratio [expr {($lower + $upper) / 2.0}]
    dict set figures a3 [expr {$sign * 4.0 / 3.0 * $ratio / $low_pin ** 2}]
    dict set figures iip3_dbm [iip3 $low_dbm $ratio]
    return $figures
}

proc twotone::iip3 {dbm ratio} {
    return [expr {$dbm - [db $ratio] / 2.0}]
}

# Tones and products of each level's window of the IF trace, with the
# common-mode guard in each window.
proc twotone::windows {path levels} {
    variable windows
    set traces [hm::read_traces $path]
    if {[llength $traces] < 3} {
        error "$path: [llength $traces] vectors where ifd, ifcm and vcm were expected"
    }
    lassign $traces difference common vcm
    set result {}
    foreach window [lrange $windows 0 [llength $levels]-1] dbm $levels {
        lassign $window from to
        post::check_common_mode $common $vcm $from $to "two-tone at $dbm dBm"
        lappend result [products $difference $from $to]
    }
    return $result
}

# tone_low_dbv, im3_low_dbv, tone_high_dbv and im3_high_dbv of two levels
proc twotone::level_outputs {low high} {
    set result {}
    foreach products [list $low $high] level {low high} {
        lassign [output_dbv $products] tone im3
        dict set result tone_${level}_dbv $tone
        dict set result im3_${level}_dbv $im3
    }
    return $result
}

# The fit of both levels from one file, and each level's IF in dBV.
proc twotone::figures {path levels pin_amplitudes} {
    set found [windows $path $levels]
    set fits {}
    foreach products $found dbm $levels pin $pin_amplitudes {
        lappend fits [list $products $dbm $pin]
    }
    return [dict merge [fit {*}$fits] [level_outputs {*}$found]]
}

# deck

# The second pair of sources adds the step in level. Each starts at the step
# time with zero phase, so the first pair is given the phase that lines the
# two up there.
proc twotone::sources {levels} {
    variable tones
    variable step_time
    lassign $levels low high
    set low_emf [blocks::emf $low]
    set lines $blocks::powered_up
    set waves {}
    foreach tone $tones {
        set cycles [expr {$tone * $step_time}]
        set phase [expr {-360.0 * ($cycles - floor($cycles))}]
        lappend waves [format "sin(0 %.6g %.6g 0 0 %.6g)" $low_emf $tone $phase]
    }
    if {$high ne ""} {
        set added [expr {[blocks::emf $high] - $low_emf}]
        foreach tone $tones {
            lappend waves [format "sin(0 %.6g %.6g %.6g 0 0)" $added $tone $step_time]
        }
    }

    # in series from rf_src to ground
    set count [llength $waves]
    for {set i 1} {$i <= $count} {incr i} {
        set from [expr {$i == 1 ? "rf_src" : "tone[expr {$i - 1}]"}]
        set to [expr {$i == $count ? "0" : "tone$i"}]
        lappend lines "vtone$i $from $to [lindex $waves $i-1]"
    }
    return [join $lines \n]
}

# At a twentieth of the rf period the integration error leaves spurs about
# 100 dB below 1 V in every 1 MHz bin, within 8 dB of the products at -36 dBm,
# so the two-tone takes half that step; it costs a fifth more steps. A single
# level stops at the step time.
proc twotone::deck {header netlist top levels} {
    variable tones
    variable stop
    variable step_time
    if {[llength $levels] ni {1 2}} {
        error "a two-tone run takes one or two levels, not [llength $levels]"
    }
    set step [blocks::max_step [tcl::mathfunc::max {*}$tones] 40]
    set end [expr {[llength $levels] == 1 ? $step_time : $stop}]
    return [blocks::transient_deck \
        "hurdle-mixer two-tone at 915 and 916 MHz, [join $levels { and }] dBm a tone, LO 905 MHz" \
        $header $netlist $top ".options reltol=1e-4" [sources $levels] $end $step twotone]
}

# Runs the transistor two-tone deck in the folder and returns
# {if_trace_path cpu_s steps}.
proc twotone::simulate {inputs directory levels} {
    lassign [blocks::netlists $inputs] top
    post::spiceinit $directory
    set text [deck [dict get $inputs header] [dict get $inputs netlist] $top $levels]
    lassign [blocks::simulate $directory twotone $text twotone_if.txt] seconds steps
    return [list [file join $directory twotone_if.txt] $seconds $steps]
}

# Runs the transistor two-tone and fits it, the pin amplitudes being the
# available ones times the pin factor.
proc twotone::transistors {inputs directory pin_factor {levels {}}} {
    if {![llength $levels]} {
        set levels $twotone::levels
    }
    lassign [simulate $inputs $directory $levels] path seconds steps
    set pins {}
    foreach dbm $levels {
        lappend pins [expr {$pin_factor * [blocks::emf $dbm] / 2.0}]
    }
    set figures [figures $path $levels $pins]
    dict set figures cpu_s $seconds
    dict set figures steps $steps
    dict set figures fit_dbm [lindex $levels 0]
    dict set figures levels $levels
    return $figures
}
