#!/usr/bin/env tclsh
set script_directory [file dirname [file normalize [info script]]]
source [file join $script_directory blockruns.tcl]

namespace eval twotone {
    variable tones {915e6 916e6}
    # IF bins of the two tones and of the products 2 f1 - f2 and 2 f2 - f1
    variable bins {10e6 11e6 9e6 12e6}
    variable product_bins {9e6 12e6}
    variable levels {-36 -33 -30}
    # one run: tones off, then each level for level_time, read over its last microsecond
    variable first_step 0.6e-6
    variable level_time 1.25e-6
    variable window 1e-6
    # a third of a microsecond holds whole periods of 9 and 12 MHz
    variable floor_window [list 0.25e-6 [expr {0.25e-6 + 1e-6 / 3.0}]]
    variable floor_margin_db 10.0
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

# levels

proc twotone::iip3 {dbm ratio} {
    return [expr {$dbm - [db $ratio] / 2.0}]
}

# A name for a level in figure names, m36 for -36 dBm.
proc twotone::tag {dbm} {
    set text [format %g $dbm]
    if {![regexp {^-?\d+$} $text]} {
        error "level $dbm dBm is not a whole number of dBm"
    }
    return [string map {- m} $text]
}

# The lower of the two products' heights above the floor, in dB, the floor
# being the larger of its two bins.
proc twotone::clearance {products floor} {
    set level [tcl::mathfunc::max {*}$floor]
    if {$level <= 0} {
        error "the tones-off window has no floor in the product bins"
    }
    return [db [expr {min([amplitude $products lower], [amplitude $products upper]) / $level}]]
}

# One level, {products dbm pin_amplitude}, against the floor. A level under
# the floor's margin is withheld and gives its reason. So is one whose
# products differ by more than the spread limit or give no common sign of a
# cubic, which gives the IIP3 that its larger product implies as worst_iip3_dbm.
# Any other level gives its implied IIP3 and a3.
proc twotone::level {level floor} {
    variable floor_margin_db
    variable spread_limit
    lassign $level products dbm pin
    lassign [output_dbv $products] tone im3
    set result [dict create level_dbm $dbm tone_dbv $tone im3_dbv $im3 \
        clearance_db [clearance $products $floor] spread_db [spread $products]]
    if {[dict get $result clearance_db] < $floor_margin_db} {
        dict set result withheld [format "at %g dBm the products lie %.1f dB above the tones-off floor, under %g dB" \
            $dbm [dict get $result clearance_db] $floor_margin_db]
        return $result
    }
    lassign [ratios $products] lower upper
    if {abs([dict get $result spread_db]) > $spread_limit} {
        dict set result withheld [format "at %g dBm the products differ by %.2f dB" $dbm [dict get $result spread_db]]
    } elseif {[catch {sign $products "at $dbm dBm"} sign]} {
        dict set result withheld $sign
    }
    if {[dict exists $result withheld]} {
        dict set result worst_iip3_dbm [iip3 $dbm [expr {max($lower, $upper)}]]
        return $result
    }
    set ratio [expr {($lower + $upper) / 2.0}]
    dict set result sign $sign
    dict set result iip3_dbm [iip3 $dbm $ratio]
    dict set result a3 [expr {$sign * 4.0 / 3.0 * $ratio / $pin ** 2}]
    return $result
}

# The level with the lowest implied IIP3 among those judged by level, so the
# model is never more linear than the transistors at a swept level. A level
# withheld for its spread or sign still bounds that: its larger product must
# imply no lower IIP3 than the level chosen.
proc twotone::choose {results} {
    set chosen {}
    foreach result $results {
        if {[dict exists $result withheld]} {
            continue
        }
        if {$chosen eq "" || [dict get $result iip3_dbm] < [dict get $chosen iip3_dbm]} {
            set chosen $result
        }
    }
    if {$chosen eq ""} {
        error "no level clears the tones-off floor and its checks: [join [lmap result $results {dict get $result withheld}] {; }]"
    }
    foreach result $results {
        if {[dict exists $result worst_iip3_dbm] && [dict get $result worst_iip3_dbm] < [dict get $chosen iip3_dbm]} {
            error [format "%s, and its larger product implies %.2f dBm, under the %.2f dBm of the fit at %g dBm" \
                [dict get $result withheld] [dict get $result worst_iip3_dbm] [dict get $chosen iip3_dbm] \
                [dict get $chosen level_dbm]]
        }
    }
    return $chosen
}

# Every level against the floor, and a3 from the level that choose picks.
# floor is {lower upper} and levels a list of {products dbm pin}.
proc twotone::fit {floor levels} {
    set results [lmap level $levels {level $level $floor}]
    set chosen [choose $results]
    return [dict create levels $results floor_dbv [db [tcl::mathfunc::max {*}$floor]] \
        floor_lower_dbv [db [lindex $floor 0]] floor_upper_dbv [db [lindex $floor 1]] \
        fit_dbm [dict get $chosen level_dbm] a3 [dict get $chosen a3] iip3_dbm [dict get $chosen iip3_dbm]]
}

# run timing

# The step to the level of the given index, counted from 0.
proc twotone::step_time {index} {
    variable first_step
    variable level_time
    return [expr {$first_step + $index * $level_time}]
}

proc twotone::level_window {index} {
    variable level_time
    variable window
    set end [expr {[step_time $index] + $level_time}]
    return [list [expr {$end - $window}] $end]
}

proc twotone::stop {count} {
    return [step_time $count]
}

# The floor amplitudes in the product bins with the tones off, and each
# level's tones and products, {floor products_list}, with the common-mode
# guard in every window.
proc twotone::windows {path levels} {
    variable floor_window
    variable product_bins
    set traces [hm::read_traces $path]
    if {[llength $traces] < 3} {
        error "$path: [llength $traces] vectors where ifd, ifcm and vcm were expected"
    }
    lassign $traces difference common vcm
    lassign $floor_window from to
    post::check_common_mode $common $vcm $from $to "two-tone with the tones off"
    set floor [lmap phasor [phasors $difference $from $to $product_bins] {lindex $phasor 0}]
    set found {}
    set index 0
    foreach dbm $levels {
        lassign [level_window $index] from to
        post::check_common_mode $common $vcm $from $to "two-tone at $dbm dBm"
        lappend found [products $difference $from $to]
        incr index
    }
    return [list $floor $found]
}

# The fit of every level of one file. pin_amplitudes go with levels.
proc twotone::figures {path levels pin_amplitudes} {
    lassign [windows $path $levels] floor found
    set fits {}
    foreach products $found dbm $levels pin $pin_amplitudes {
        lappend fits [list $products $dbm $pin]
    }
    return [fit $floor $fits]
}

# Flat figures of a fit for printing, each level's under its tag; a withheld
# level gives no IIP3 and is named in the notes. Returns {figures notes}.
proc twotone::printed {fit} {
    set figures [list floor_dbv [dict get $fit floor_dbv] floor_lower_dbv [dict get $fit floor_lower_dbv] \
        floor_upper_dbv [dict get $fit floor_upper_dbv] fit_level_dbm [dict get $fit fit_dbm]]
    set notes {}
    set cleared 0
    foreach result [dict get $fit levels] {
        set tag [tag [dict get $result level_dbm]]
        foreach name {tone_dbv im3_dbv clearance_db spread_db} {
            regexp {^(.*)_([a-z]+)$} $name -> stem unit
            lappend figures transistor_${stem}_${tag}_$unit [dict get $result $name]
        }
        if {[dict exists $result worst_iip3_dbm]} {
            lappend figures transistor_worst_iip3_${tag}_dbm [dict get $result worst_iip3_dbm]
        }
        if {[dict exists $result withheld]} {
            lappend notes "two-tone withheld: [dict get $result withheld]"
        } else {
            lappend figures transistor_iip3_${tag}_dbm [dict get $result iip3_dbm]
            incr cleared
        }
    }
    lappend figures levels_cleared $cleared
    return [list $figures $notes]
}

# deck

# Each level adds a pair of sines that start at its step with zero phase, so
# nothing flows before the first step. A tone's step is moved to a whole
# number of its own periods after the first, which keeps the added sine in
# phase with those before it; it moves by less than a period.
proc twotone::sources {levels} {
    variable tones
    set lines $blocks::powered_up
    set waves {}
    set previous 0.0
    set index 0
    foreach dbm $levels {
        set emf [blocks::emf $dbm]
        foreach tone $tones {
            set periods [expr {round(([step_time $index] - [step_time 0]) * $tone)}]
            set start [expr {[step_time 0] + $periods / $tone}]
            lappend waves [format "sin(0 %.6g %.6g %.12g 0 0)" [expr {$emf - $previous}] $tone $start]
        }
        set previous $emf
        incr index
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
# so the two-tone takes half that step; it costs a fifth more steps. With the
# LO lines' route capacitance the tones-off floor rose from -138 to -100 dBV at
# tt and to -99 dBV at slow, within 11 dB of the products at -36 dBm. A
# reltol of 1e-5 takes it back under -120 dBV and costs twice the time; gear at
# 1e-4 was cheaper but left -100 dBV at tt.
proc twotone::deck {header netlist top levels} {
    variable tones
    if {![llength $levels]} {
        error "a two-tone run needs at least one level"
    }
    set step [blocks::max_step [tcl::mathfunc::max {*}$tones] 40]
    return [blocks::transient_deck \
        "hurdle-mixer two-tone at 915 and 916 MHz, tones off then [join $levels {, }] dBm a tone, LO 905 MHz" \
        $header $netlist $top ".options reltol=1e-5" [sources $levels] [format %.6g [stop [llength $levels]]] \
        $step twotone]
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
    set pins [lmap dbm $levels {expr {$pin_factor * [blocks::emf $dbm] / 2.0}}]
    set figures [figures $path $levels $pins]
    dict set figures cpu_s $seconds
    dict set figures steps $steps
    return $figures
}
