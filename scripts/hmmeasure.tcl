package require Tcl 8.6
package provide hmmeasure 1.0

namespace eval hm {
    namespace export number read_text read_columns read_assignments read_traces read_trace read_value \
        crossing resample tone_amplitude period_amplitudes gain_db wake_us \
        settle_us worst f_dsb nf_dsb_db
}

# numbers

proc hm::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?$}
    if {![regexp -nocase $pattern [string trim $text] -> mantissa suffix]} {
        error "not a number: \"$text\""
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc hm::is_finite {field} {
    expr {[string is double -strict $field] && ![regexp -nocase {nan|inf} $field]}
}

# files

proc hm::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc hm::read_columns {path} {
    set text [read_text $path]

    set width 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$width == 0} {
            set width [llength $fields]
            set columns [lrepeat $width {}]
        } elseif {[llength $fields] != $width} {
            error "$path:$line_number: [llength $fields] fields where $width were expected"
        }
        set index 0
        foreach field $fields {
            if {![is_finite $field]} {
                error "$path:$line_number: \"$field\" is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }

    if {$width == 0} {
        error "$path: no data"
    }
    return $columns
}

# lines 'name = value', as ngspice's print writes them, into a dict keyed by
# the lower-case name. A command bench's 'note: ' lines label its figures and
# are passed over.
proc hm::read_assignments {path} {
    set text [read_text $path]

    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match "note: *" $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![is_finite $value]} {
            error "$path:$number: not a 'name = value' line: $line"
        }
        dict set entries [string tolower $name] $value
    }
    if {[dict size $entries] == 0} {
        error "$path: no data"
    }
    return $entries
}

# wrdata writes a time column before every vector, so a file of n vectors
# has 2n columns. Each trace is returned as a pair {times values}.
proc hm::read_traces {path} {
    set columns [read_columns $path]
    if {[llength $columns] % 2 != 0} {
        error "$path: [llength $columns] columns, expected time and value pairs"
    }
    set traces {}
    foreach {times values} $columns {
        if {[llength $times] < 2} {
            error "$path: fewer than two samples"
        }
        set previous -Inf
        foreach time $times {
            if {$time < $previous} {
                error "$path: time runs backwards at $time"
            }
            set previous $time
        }
        lappend traces [list $times $values]
    }
    return $traces
}

proc hm::read_trace {path {index 0}} {
    set traces [read_traces $path]
    if {$index < 0 || $index >= [llength $traces]} {
        error "$path: no vector $index in [llength $traces]"
    }
    return [lindex $traces $index]
}

# one number, for example an operating point written by wrdata after op
proc hm::read_value {path} {
    set columns [read_columns $path]
    if {[llength [lindex $columns 0]] != 1} {
        error "$path: [llength [lindex $columns 0]] rows where one was expected"
    }
    return [lindex $columns end 0]
}

# trace operations

proc hm::crossing {trace level edge} {
    lassign $trace times values
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not \"$edge\""
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set before [expr {[lindex $values $i-1] - $level}]
        set after [expr {[lindex $values $i] - $level}]
        if {$edge eq "rise" ? ($before < 0 && $after >= 0) : ($before > 0 && $after <= 0)} {
            set start [lindex $times $i-1]
            set stop [lindex $times $i]
            return [expr {$start + ($stop - $start) * $before / ($before - $after)}]
        }
    }
    error "trace never crosses $level ($edge)"
}

proc hm::resample {trace start step count} {
    lassign $trace times values
    set last [expr {[llength $times] - 1}]
    set first_time [lindex $times 0]
    set last_time [lindex $times end]
    set slack [expr {1e-9 * ($last_time - $first_time)}]
    set stop [expr {$start + ($count - 1) * $step}]
    if {$start < $first_time - $slack || $stop > $last_time + $slack} {
        error "window $start to $stop lies outside the trace ($first_time to $last_time)"
    }

    set samples {}
    set i [expr {min(max(0, [lsearch -bisect -real -sorted $times $start]), $last - 1)}]
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $step}]
        while {$i < $last - 1 && [lindex $times $i+1] < $time} {
            incr i
        }
        set time_a [lindex $times $i]
        set time_b [lindex $times $i+1]
        set value_a [lindex $values $i]
        set value_b [lindex $values $i+1]
        if {$time_b <= $time_a} {
            lappend samples $value_b
        } else {
            set fraction [expr {min(1.0, max(0.0, ($time - $time_a) / ($time_b - $time_a)))}]
            lappend samples [expr {$value_a + $fraction * ($value_b - $value_a)}]
        }
    }
    return $samples
}

# Amplitude and phase in degrees, as A cos(w t + phi) on the trace's own time
# axis, of the tone in a window holding exactly $cycles periods. The resample is
# at least 64 points a period and never coarser than the trace itself, so RF and
# LO residue on the trace does not alias.
proc hm::window_phasor {trace frequency start cycles} {
    set times [lindex $trace 0]
    set duration [expr {$cycles / double($frequency)}]
    set first [lsearch -bisect -real -sorted $times $start]
    set last [lsearch -bisect -real -sorted $times [expr {$start + $duration}]]
    set count [expr {max(64 * $cycles, $last - $first + 1)}]
    set step [expr {$duration / $count}]

    set samples [resample $trace $start $step $count]
    set pi [expr {acos(-1.0)}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach sample $samples {
        set phase [expr {2.0 * $pi * $frequency * ($start + $k * $step)}]
        set real [expr {$real + $sample * cos($phase)}]
        set imaginary [expr {$imaginary + $sample * sin($phase)}]
        incr k
    }
    return [list [expr {2.0 * hypot($real, $imaginary) / $count}] \
        [expr {atan2(-$imaginary, $real) * 180.0 / $pi}]]
}

proc hm::window_amplitude {trace frequency start cycles} {
    return [lindex [window_phasor $trace $frequency $start $cycles] 0]
}

# The tone over the whole periods between from and to that end at to.
proc hm::tone_phasor {trace frequency from to} {
    if {$frequency <= 0} {
        error "frequency must be positive, not $frequency"
    }
    set cycles [expr {int(floor(($to - $from) * $frequency * (1.0 + 1e-9)))}]
    if {$cycles < 1} {
        error "less than one period of $frequency Hz between $from and $to"
    }
    set start [expr {$to - $cycles / double($frequency)}]
    return [window_phasor $trace $frequency $start $cycles]
}

proc hm::tone_amplitude {trace frequency from to} {
    return [lindex [tone_phasor $trace $frequency $from $to] 0]
}

proc hm::period_amplitudes {trace frequency from to} {
    if {$frequency <= 0} {
        error "frequency must be positive, not $frequency"
    }
    set period [expr {1.0 / $frequency}]
    set cycles [expr {int(floor(($to - $from) * $frequency * (1.0 + 1e-9)))}]
    if {$cycles < 1} {
        error "less than one period of $frequency Hz between $from and $to"
    }
    set result {}
    for {set i 0} {$i < $cycles} {incr i} {
        set start [expr {$from + $i * $period}]
        lappend result [list [expr {$start + $period}] \
            [window_amplitude $trace $frequency $start 1]]
    }
    return $result
}

# figures

proc hm::gain_db {if_amplitude rf_amplitude} {
    if {$if_amplitude <= 0 || $rf_amplitude <= 0} {
        error "amplitudes must be positive (IF $if_amplitude, RF $rf_amplitude)"
    }
    return [expr {20.0 * log10(double($if_amplitude) / $rf_amplitude)}]
}

# The reference is the IF amplitude of a powered-up run of the same netlist,
# never the end of this run, because a slow tail would then read as settled.
proc hm::wake_us {trace frequency enable_time ready_time reference} {
    if {$reference <= 0} {
        error "reference amplitude must be positive, not $reference"
    }
    if {$ready_time < $enable_time} {
        error "ready at $ready_time precedes the request at $enable_time"
    }
    set periods [period_amplitudes $trace $frequency $enable_time [lindex $trace 0 end]]
    if {[llength $periods] < 4} {
        error "only [llength $periods] IF periods after the request"
    }

    set last_off $enable_time
    set deviations {}
    foreach period $periods {
        lassign $period end amplitude
        if {$amplitude > 0} {
            set deviation [expr {abs(20.0 * log10($amplitude / $reference))}]
        } else {
            set deviation Inf
        }
        lappend deviations $deviation
        if {$deviation > 0.5} {
            set last_off $end
        }
    }

    set tail [tcl::mathfunc::max {*}[lrange $deviations end-3 end]]
    if {$tail > 0.1} {
        error [format "IF not settled: last four periods are up to %.3g dB from the reference" $tail]
    }
    return [expr {(max($ready_time, $last_off) - $enable_time) * 1e6}]
}

# A trace that is outside the tolerance at its last sample has not settled and
# reads the whole run from the start time.
proc hm::settle_us {trace target tolerance start} {
    lassign $trace times values
    if {$tolerance <= 0} {
        error "tolerance must be positive, not $tolerance"
    }
    set last_time [lindex $times end]
    if {$start < [lindex $times 0] || $start >= $last_time} {
        error "start time $start lies outside the trace"
    }

    set first [expr {max(0, [lsearch -bisect -real -sorted $times $start])}]
    set outside -1
    for {set i [expr {[llength $times] - 1}]} {$i >= $first} {incr i -1} {
        if {abs([lindex $values $i] - $target) > $tolerance} {
            set outside $i
            break
        }
    }

    if {$outside < 0} {
        return 0.0
    }
    if {$outside == [llength $times] - 1} {
        return [expr {($last_time - $start) * 1e6}]
    }

    # entry into the band between the last sample outside and the next one
    set time_a [lindex $times $outside]
    set time_b [lindex $times $outside+1]
    set error_a [expr {[lindex $values $outside] - $target}]
    set error_b [expr {[lindex $values $outside+1] - $target}]
    set edge [expr {$error_a > 0 ? $tolerance : -$tolerance}]
    set entry [expr {$time_a + ($time_b - $time_a) * ($error_a - $edge) / ($error_a - $error_b)}]
    return [expr {max(0.0, $entry - $start) * 1e6}]
}

proc hm::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Both noise densities are of the differential current into the TIA inputs.
# 8/pi^2 is the square-wave commutation factor with both sidebands counted.
proc hm::f_dsb {f_rf s_tia s_source} {
    if {$f_rf < 1.0} {
        error "front-end noise factor $f_rf is below 1"
    }
    if {$s_tia < 0 || $s_source <= 0} {
        error "noise densities must be positive (TIA $s_tia, source $s_source)"
    }
    set pi [expr {acos(-1.0)}]
    return [expr {$f_rf + $s_tia / (8.0 / ($pi * $pi) * $s_source)}]
}

proc hm::nf_dsb_db {f_rf s_tia s_source} {
    return [expr {10.0 * log10([f_dsb $f_rf $s_tia $s_source])}]
}
