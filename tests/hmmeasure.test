package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hmmeasure.tcl]
set cases [file join $root tests cases]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

# synthetic traces

# Time steps vary smoothly between 0.4 and 1.6 times the mean step, as the
# steps of an ngspice transient do.
proc make_times {stop mean_step} {
    set times {0.0}
    set time 0.0
    set k 0
    while {$time < $stop} {
        set time [expr {min($stop, $time + $mean_step * (1.0 + 0.6 * sin(0.7 * $k)))}]
        lappend times $time
        incr k
    }
    return $times
}

proc make_trace {times body} {
    set values {}
    foreach t $times {
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

set pi [expr {acos(-1.0)}]
set f_if 10e6

# IF of 0.1 V whose gain is 3 dB low when precharge ends at 550 ns and
# recovers with a 0.6 us time constant in dB. The exact 0.5 dB point is
# 550 ns + 0.6 us * ln(6) = 1.625 us after the request.
proc tail_trace {stop {delay 0.0} {sign -1}} {
    set body [string map [list @DELAY@ $delay @SIGN@ $sign] {
        set t0 [expr {$t - @DELAY@}]
        if {$t0 < 0.55e-6} {
            return 0.5
        }
        set error_db [expr {@SIGN@ * 3.0 * exp(-($t0 - 0.55e-6) / 0.6e-6)}]
        expr {0.5 + 0.1 * pow(10.0, $error_db / 20.0) * sin(2.0 * acos(-1.0) * 10e6 * $t0)}
    }]
    make_trace [make_times $stop 1e-9] $body
}

proc own_tail_reference {trace enable_time} {
    set amplitudes {}
    foreach period [lrange [hm::period_amplitudes $trace 10e6 $enable_time [lindex $trace 0 end]] end-3 end] {
        lappend amplitudes [lindex $period 1]
    }
    expr {[tcl::mathop::+ {*}$amplitudes] / 4.0}
}

proc exponential_trace {from to tau start stop} {
    make_trace [make_times $stop 2e-9] [string map [list @FROM@ $from @TO@ $to @TAU@ $tau @START@ $start] {
        if {$t < @START@} {
            return @FROM@
        }
        expr {@TO@ + (@FROM@ - @TO@) * exp(-($t - @START@) / @TAU@)}
    }]
}

# numbers

test number-1.1 {spice scale suffixes} -body {
    lmap text {100n 1.5meg 2.5E-3 20m -3u} {format %.6g [hm::number $text]}
} -result {1e-07 1.5e+06 0.0025 0.02 -3e-06}

test number-1.2 {a word is not a number} -body {
    hm::number 100ns
} -returnCodes error -match glob -result {not a number*}

# wrdata files

test wrdata-1.1 {time and value pairs, second vector from the fourth column} -body {
    set traces [hm::read_traces [file join $cases two_vectors.txt]]
    list [llength $traces] [lindex $traces 0 1 2] [lindex $traces 1 0 2] [lindex $traces 1 1 3]
} -result {2 5.5000000000e-01 2.5000000000e-09 1.5500000000e+00}

test wrdata-1.2 {vector index} -body {
    lindex [hm::read_trace [file join $cases two_vectors.txt] 1] 1 0
} -result 1.8000000000e+00

test wrdata-1.3 {missing file} -body {
    hm::read_trace [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file}

test wrdata-1.4 {empty file} -body {
    hm::read_trace [file join $cases empty.txt]
} -returnCodes error -match glob -result {*no data}

test wrdata-1.5 {non-numeric field} -body {
    hm::read_trace [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:3: "5.5x00000000e-01" is not a number}

test wrdata-1.6 {ragged line} -body {
    hm::read_trace [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*ragged.txt:3: 3 fields where 4 were expected}

test wrdata-1.7 {odd number of columns} -body {
    hm::read_trace [file join $cases odd_columns.txt]
} -returnCodes error -match glob -result {*3 columns*}

test wrdata-1.8 {nan is refused} -body {
    hm::read_trace [file join $cases not_a_number.txt]
} -returnCodes error -match glob -result {*"nan" is not a number}

test wrdata-1.9 {time running backwards} -body {
    hm::read_trace [file join $cases backwards.txt]
} -returnCodes error -match glob -result {*time runs backwards*}

test wrdata-1.10 {operating point takes the last field of one row} -body {
    hm::read_value [file join $cases operating_point.txt]
} -result 4.9800000000e-01

test wrdata-1.11 {operating point file with several rows} -body {
    hm::read_value [file join $cases two_vectors.txt]
} -returnCodes error -match glob -result {*4 rows where one was expected}

# crossings

test crossing-1.1 {rising and falling edges are told apart} -body {
    set trace {{0 1e-9 2e-9 3e-9 4e-9} {0 1.8 1.8 0 0}}
    list [hm::crossing $trace 0.9 rise] [hm::crossing $trace 0.9 fall]
} -result {5e-10 2.5e-9}

test crossing-1.2 {no crossing} -body {
    hm::crossing {{0 1e-9} {0 0.5}} 0.9 rise
} -returnCodes error -match glob -result {*never crosses*}

# tone amplitude

test tone-1.1 {10 MHz tone under dc and 433 MHz residue} -body {
    set trace [make_trace [make_times 1.0e-6 0.1e-9] {
        expr {0.5 + 0.2 * sin(2.0 * acos(-1.0) * 10e6 * $t + 0.3) + 0.05 * sin(2.0 * acos(-1.0) * 433e6 * $t)}
    }]
    hm::tone_amplitude $trace 10e6 0.1e-6 1.0e-6
} -match near -result {0.2 0.001}

test tone-1.2 {second harmonic does not leak into the fundamental} -body {
    set trace [make_trace [make_times 1.0e-6 0.5e-9] {
        expr {0.2 * sin(2.0 * acos(-1.0) * 10e6 * $t) + 0.3 * cos(2.0 * acos(-1.0) * 20e6 * $t)}
    }]
    lmap frequency {10e6 20e6} {format %.3f [hm::tone_amplitude $trace $frequency 0 1e-6]}
} -result {0.200 0.300}

# A cos(w t + phi) reads phi on the trace's own time axis, whatever window is
# taken, so a window that starts mid-period does not move it.
test tone-1.4 {phase of a leading and a lagging tone, window off the period grid} -body {
    lmap phase {30.0 -75.0} {
        set trace [make_trace [make_times 1.0e-6 0.25e-9] [list expr "0.1 * cos(2.0 * acos(-1.0) * 10e6 * \$t + $phase * acos(-1.0) / 180.0)"]]
        format %.2f [lindex [hm::tone_phasor $trace 10e6 0.137e-6 0.987e-6] 1]
    }
} -result {30.00 -75.00}

test tone-1.3 {whole periods are taken back from the end of the window} -body {
    set trace [make_trace [make_times 1.0e-6 0.5e-9] {
        expr {($t < 0.5e-6 ? 0.1 : 0.2) * sin(2.0 * acos(-1.0) * 10e6 * $t)}
    }]
    hm::tone_amplitude $trace 10e6 0.45e-6 1.0e-6
} -match near -result {0.2 0.0005}

test tone-1.4 {less than one period} -body {
    set trace [make_trace [make_times 1.0e-6 1e-9] {expr {sin(2.0 * acos(-1.0) * 10e6 * $t)}}]
    hm::tone_amplitude $trace 10e6 0.5e-6 0.59e-6
} -returnCodes error -match glob -result {less than one period*}

test tone-1.5 {window beyond the end of the trace} -body {
    set trace [make_trace [make_times 1.0e-6 1e-9] {expr {sin(2.0 * acos(-1.0) * 10e6 * $t)}}]
    hm::tone_amplitude $trace 10e6 0.5e-6 1.2e-6
} -returnCodes error -match glob -result {*outside the trace*}

test period-1.1 {amplitude per period follows a step in the right period} -body {
    set trace [make_trace [make_times 0.6e-6 0.5e-9] {
        expr {0.7 + ($t < 0.3e-6 ? 0.1 : 0.3) * sin(2.0 * acos(-1.0) * 10e6 * $t)}
    }]
    set result {}
    foreach period [hm::period_amplitudes $trace 10e6 0 0.6e-6] {
        lassign $period end amplitude
        lappend result [format %.2f [expr {$end * 1e6}]] [format %.3f $amplitude]
    }
    set result
} -result {0.10 0.100 0.20 0.100 0.30 0.100 0.40 0.300 0.50 0.300 0.60 0.300}

test period-1.2 {no whole period} -body {
    set trace [make_trace [make_times 1.0e-6 1e-9] {expr {sin(2.0 * acos(-1.0) * 10e6 * $t)}}]
    hm::period_amplitudes $trace 10e6 0.95e-6 1.0e-6
} -returnCodes error -match glob -result {less than one period*}

# conversion gain

test gain-1.1 {ratio in dB, sign follows the order} -body {
    list [format %.3f [hm::gain_db 2.0 0.1]] [format %.3f [hm::gain_db 0.1 2.0]]
} -result {26.021 -26.021}

test gain-1.2 {no IF} -body {
    hm::gain_db 0 0.1
} -returnCodes error -match glob -result {amplitudes must be positive*}

# wake time

# The reading resolves to the IF period grid, the end of the last period
# whose mean amplitude is off by more than 0.5 dB, so it may lie up to one
# 100 ns period either side of the exact 1.625 us.
test wake-1.1 {0.6 us gain tail against a powered-up reference} -body {
    hm::wake_us [tail_trace 3.2e-6] 10e6 0 0.95e-6 0.1
} -match near -result {1.625 0.1}

test wake-1.2 {request later in the run} -body {
    hm::wake_us [tail_trace 3.4e-6 0.2e-6] 10e6 0.2e-6 1.15e-6 0.1
} -match near -result {1.625 0.1}

test wake-1.3 {gain overshoot reads as a deviation too} -body {
    hm::wake_us [tail_trace 3.2e-6 0.0 1] 10e6 0 0.95e-6 0.1
} -match near -result {1.625 0.1}

test wake-1.4 {ready later than the gain} -body {
    hm::wake_us [tail_trace 3.2e-6] 10e6 0 1.9e-6 0.1
} -match near -result {1.9 1e-9}

test wake-1.5 {a short run referred to its own last four periods reads low} -body {
    set trace [tail_trace 2.3e-6]
    hm::wake_us $trace 10e6 0 0.95e-6 [own_tail_reference $trace 0]
} -match near -result {1.40 0.1}

test wake-1.6 {the same short run against the powered-up reference fails} -body {
    hm::wake_us [tail_trace 2.3e-6] 10e6 0 0.95e-6 0.1
} -returnCodes error -match glob -result {IF not settled*}

test wake-1.7 {reference off by a factor of two fails} -body {
    hm::wake_us [tail_trace 3.2e-6] 10e6 0 0.95e-6 0.2
} -returnCodes error -match glob -result {IF not settled*}

test wake-1.8 {ready before the request} -body {
    hm::wake_us [tail_trace 3.2e-6] 10e6 1e-6 0.95e-6 0.1
} -returnCodes error -match glob -result {*precedes the request*}

test wake-1.9 {no IF at all} -body {
    hm::wake_us [make_trace [make_times 3e-6 1e-9] {expr {0.5}}] 10e6 0 0.95e-6 0.1
} -returnCodes error -match glob -result {IF not settled*}

# settle time

# 1.3 V above the target with a 100 ns time constant enters a 20 mV band
# after 100 ns * ln(1.3 / 0.02) = 0.4174 us.
test settle-1.1 {start from vdd} -body {
    hm::settle_us [exponential_trace 1.8 0.5 100e-9 0.1e-6 1.5e-6] 0.5 0.02 0.1e-6
} -match near -result {0.4174 0.002}

test settle-1.2 {start from ground} -body {
    hm::settle_us [exponential_trace 0.0 0.5 100e-9 0.1e-6 1.5e-6] 0.5 0.02 0.1e-6
} -match near -result {0.3219 0.002}

test settle-1.3 {stuck at vdd reads the whole run} -body {
    hm::settle_us [exponential_trace 1.8 1.8 100e-9 0.1e-6 1.0e-6] 0.5 0.02 0.1e-6
} -match near -result {0.9 1e-9}

test settle-1.4 {settled near its own end but away from the target} -body {
    hm::settle_us [exponential_trace 0.5 0.55 100e-9 0.1e-6 1.0e-6] 0.5 0.02 0.1e-6
} -match near -result {0.9 1e-9}

test settle-1.5 {already inside the band} -body {
    hm::settle_us [exponential_trace 0.51 0.5 100e-9 0.1e-6 1.0e-6] 0.5 0.02 0.1e-6
} -result 0.0

test settle-1.6 {a late excursion counts} -body {
    set trace {{0 0.2e-6 0.5e-6 0.6e-6 0.65e-6 1.0e-6} {0.5 0.5 0.5 0.56 0.5 0.5}}
    hm::settle_us $trace 0.5 0.02 0.1e-6
} -match near -result {0.5333 0.0001}

test settle-1.7 {worst case in both orders} -body {
    list [hm::worst {0.2 0.6}] [hm::worst {0.6 0.2}]
} -result {0.6 0.6}

test settle-1.8 {start after the end of the trace} -body {
    hm::settle_us [exponential_trace 1.8 0.5 100e-9 0.1e-6 1.0e-6] 0.5 0.02 1.2e-6
} -returnCodes error -match glob -result {*outside the trace}

test settle-1.9 {nothing to take the worst of} -body {
    hm::worst {}
} -returnCodes error -match glob -result {no values*}

# noise figure

# Only R_F noisy: F - 1 = pi^2 R_s / (4 eta^2 R_F) = 0.3633 for 470 ohm,
# eta = 0.85 and R_s = 50 ohm.
proc rf_only_excess {r_f} {
    set kt [expr {1.380649e-23 * 290.0}]
    set eta 0.85
    set s_source [expr {4.0 * $eta * $eta * $kt / 50.0}]
    set s_tia [expr {8.0 * $kt / $r_f}]
    expr {[hm::f_dsb 1.0 $s_tia $s_source] - 1.0}
}

test noise-1.1 {R_F of 470 ohm alone} -body {
    rf_only_excess 470.0
} -match near -result {0.3633 0.0005}

test noise-1.2 {R_F of 1 kohm alone} -body {
    rf_only_excess 1000.0
} -match near -result {0.1708 0.0005}

test noise-1.3 {noise figure in dB} -body {
    list [format %.3f [hm::nf_dsb_db 2.0 0 1e-24]] [format %.3f [hm::nf_dsb_db 1.0 [expr {8.0 / acos(-1.0)**2 * 1e-24}] 1e-24]]
} -result {3.010 3.010}

test noise-1.4 {noise factor below one} -body {
    hm::f_dsb 0.9 1e-24 1e-24
} -returnCodes error -match glob -result {*below 1}

test noise-1.5 {no source noise} -body {
    hm::f_dsb 1.5 1e-24 0
} -returnCodes error -match glob -result {noise densities must be positive*}

# name = value files

proc assignment_file {text} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] assignments-[pid]-[incr ::assignment_count].txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test assign-1.1 {names are read in lower case with their values} -body {
    set entries [hm::read_assignments [assignment_file "IF_CM = 0.52\n\nvcm = 5.0e-01\n"]]
    list [dict get $entries if_cm] [dict get $entries vcm]
} -result {0.52 5.0e-01}

test assign-1.2 {a line without a value fails} -body {
    hm::read_assignments [assignment_file "if_cm = 0.52\nvcm =\n"]
} -returnCodes error -match glob -result {*:2: not a 'name = value' line*}

test assign-1.3 {a nan fails} -body {
    hm::read_assignments [assignment_file "if_cm = nan\n"]
} -returnCodes error -match glob -result {*:1: not a 'name = value' line*}

test assign-1.6 {a note line is passed over, a label without note: still fails} -body {
    set entries [hm::read_assignments [assignment_file "a = 1\nnote: I/Q mode: quad frozen\nb = 2\n"]]
    list [dict keys $entries] \
        [catch {hm::read_assignments [assignment_file "a = 1\nI/Q mode: quad frozen\n"]} message] \
        [string match {*:2: not a 'name = value' line*} $message]
} -result {{a b} 1 1}

test assign-1.7 {a file of notes alone fails} -body {
    hm::read_assignments [assignment_file "note: nothing measured\n"]
} -returnCodes error -match glob -result {*: no data}

test assign-1.4 {an empty file fails} -body {
    hm::read_assignments [assignment_file ""]
} -returnCodes error -match glob -result {*: no data}

test assign-1.5 {a missing file fails} -body {
    hm::read_assignments /nonexistent/assignments.txt
} -returnCodes error -match glob -result {*no such file}

cleanupTests
