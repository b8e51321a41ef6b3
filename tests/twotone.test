package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts twotone.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twotone-test-[pid]]
file mkdir $scratch

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}
customMatch list_near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair wanted tolerance
        if {![string is double -strict $value] || abs($value - $wanted) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# synthetic IF traces

set pi [expr {acos(-1.0)}]
set low_pin 5.0e-3
set high_pin [expr {$low_pin * 10.0 ** (6.0 / 20.0)}]
set pins [list $low_pin $high_pin]

# Two IF tones at 10 and 11 MHz through y = gain (x + a3 x^3 + a5 x^5), the
# level stepped at 1.375 us, with extra tones {frequency amplitude phase}
# added on top. Sampled every 0.25 ns, as wrdata writes ifd, ifcm and vcm.
proc synthesise {name a3 {a5 0.0} {extra {}} {common 0.5} {stop 2.5e-6}} {
    global pi low_pin high_pin scratch
    set gain 20.0
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    set count [expr {int(round($stop / 0.25e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 0.25e-9}]
        set v [expr {$t < 1.375e-6 ? $low_pin : $high_pin}]
        set x [expr {$v * cos(2.0 * $pi * 10e6 * $t + 0.7) + $v * cos(2.0 * $pi * 11e6 * $t - 1.9)}]
        set y [expr {$gain * ($x + $a3 * $x ** 3 + $a5 * $x ** 5)}]
        foreach tone $extra {
            lassign $tone frequency amplitude phase
            set y [expr {$y + $amplitude * cos(2.0 * $pi * $frequency * $t + $phase)}]
        }
        puts $channel [format "%.6e %.12e %.6e %.6e %.6e 0.5" $t $y $t $common $t]
    }
    close $channel
    return $path
}

proc fit {path} {
    twotone::figures $path {-36 -30} $::pins
}

# The products of y = gain (x + a3 x^3) at the low level, for tones of
# phases 0.7 and -1.9: amplitude gain (3/4) a3 v^3 at 2 phi_1 - phi_2.
proc product {a3 phase_shift which} {
    global low_pin
    set amplitude [expr {20.0 * 0.75 * abs($a3) * $low_pin ** 3}]
    set phase [expr {$which eq "lower" ? 2 * 0.7 + 1.9 : -2 * 1.9 - 0.7}]
    if {$a3 < 0} {
        set phase [expr {$phase + $::pi}]
    }
    return [list $amplitude [expr {$phase + $phase_shift}]]
}

# the fit on a known cubic

test twotone-fit-1 {an expansive cubic is recovered with its sign} -body {
    dict get [fit [synthesise expansive 4.0]] a3
} -match near -result {4.0 0.1}

test twotone-fit-2 {a compressive cubic is recovered with its sign} -body {
    dict get [fit [synthesise compressive -4.0]] a3
} -match near -result {-4.0 0.1}

test twotone-fit-3 {the products grow by 18 dB for a 6 dB step} -body {
    dict get [fit [synthesise growth 4.0]] im3_growth_db
} -match near -result {18.0 0.05}

# IIP3 of a cubic is 4 / (3 |a3|) in V^2 of pin amplitude, 0.3333 V for
# |a3| = 12, or 0.45 dBm available from 50 ohm
test twotone-fit-4 {the transistor IIP3 follows from the cubic} -body {
    dict get [fit [synthesise iip3 -12.0]] iip3_dbm
} -match near -result {0.45 0.1}

# products that are not a cubic's

test twotone-growth-1 {products that grow by 30 dB fail} -body {
    fit [synthesise fifth 0.0 3.0e5]
} -returnCodes error -match glob -result {*grows by 30.* dB*not 18 +/- 3 dB}

test twotone-growth-2 {products under a floor that hardly grow fail} -body {
    set floor [list [list 9e6 2e-6 0.3] [list 12e6 2e-6 1.1]]
    fit [synthesise floor 0.005 0.0 $floor]
} -returnCodes error -match glob -result {*grows by *not 18 +/- 3 dB}

test twotone-spread-1 {an upper product 6 dB below the lower one fails} -body {
    lassign [product 4.0 $pi upper] amplitude phase
    fit [synthesise upper_low 4.0 0.0 [list [list 12e6 [expr {$amplitude / 2.0}] $phase]]]
} -returnCodes error -match glob -result {at -36 dBm the products differ by 6.0* dB}

test twotone-spread-2 {a lower product 6 dB below the upper one fails} -body {
    lassign [product 4.0 $pi lower] amplitude phase
    fit [synthesise lower_low 4.0 0.0 [list [list 9e6 [expr {$amplitude / 2.0}] $phase]]]
} -returnCodes error -match glob -result {at -36 dBm the products differ by -6.0* dB}

test twotone-sign-1 {products in quadrature with 2 phi_1 - phi_2 give no sign} -body {
    set lower [product 4.0 [expr {$pi / 2.0}] lower]
    set upper [product 4.0 [expr {$pi / 2.0}] upper]
    twotone::sign [twotone::products [lindex [hm::read_traces \
        [synthesise quadrature 0.0 0.0 [list [list 9e6 {*}$lower] [list 12e6 {*}$upper]]]] 0] 0.25e-6 1.25e-6] test
} -returnCodes error -match glob -result {test: the lower product is 90 degrees off both signs of a cubic}

test twotone-sign-2 {products of opposite signs fail} -body {
    set lower [product 4.0 0.0 lower]
    set upper [product -4.0 0.0 upper]
    twotone::sign [twotone::products [lindex [hm::read_traces \
        [synthesise opposite 0.0 0.0 [list [list 9e6 {*}$lower] [list 12e6 {*}$upper]]]] 0] 0.25e-6 1.25e-6] test
} -returnCodes error -result {test: the two products give opposite signs}

# bad traces

test twotone-trace-1 {a missing waveform fails} -body {
    fit [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*no such file}

test twotone-trace-2 {a garbled waveform fails} -body {
    fit [file join $cases twotone_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test twotone-trace-3 {a waveform that stops before the second window fails} -body {
    fit [synthesise short 4.0 0.0 {} 0.5 2.0e-6]
} -returnCodes error -match glob -result {window * lies outside the trace*}

test twotone-trace-4 {an IF common mode 80 mV from vcm gives no figure} -body {
    fit [synthesise latched 4.0 0.0 {} 0.58]
} -returnCodes error -match glob -result {two-tone at -36 dBm: IF common mode is 80 mV from vcm*}

test twotone-window-1 {a window of no whole number of periods fails} -body {
    twotone::phasors [lindex [hm::read_traces [synthesise window 4.0]] 0] 0.25e-6 0.75e-6 {10e6 11e6}
} -returnCodes error -match glob -result {*no whole number of periods of 11e6 Hz}

# IF levels in dBV

test twotone-dbv-1 {tones and products of both levels in dBV} -body {
    set figures [fit [synthesise levels 4.0]]
    lmap name {tone_low_dbv im3_low_dbv tone_high_dbv im3_high_dbv} {
        dict get $figures $name
    }
} -result {{-20.00 0.02} {-102.50 0.02} {-14.00 0.02} {-84.50 0.02}} -match list_near

test twotone-dbv-2 {unequal tones and products are each averaged in dB} -body {
    set extra [list {11e6 0.1 -1.9} [list 9e6 1e-5 0.0] [list 12e6 4e-5 0.0]]
    set trace [lindex [hm::read_traces [synthesise unequal 0.0 0.0 $extra]] 0]
    twotone::output_dbv [twotone::products $trace 0.25e-6 1.25e-6]
} -result {{-16.99 0.05} {-93.98 0.05}} -match list_near

test twotone-dbv-3 {the same products in the other order give the same means} -body {
    set extra [list {10e6 0.1 0.7} [list 9e6 4e-5 0.0] [list 12e6 1e-5 0.0]]
    set trace [lindex [hm::read_traces [synthesise reversed 0.0 0.0 $extra]] 0]
    twotone::output_dbv [twotone::products $trace 0.25e-6 1.25e-6]
} -result {{-16.99 0.05} {-93.98 0.05}} -match list_near

test twotone-dbv-4 {a single level reads one window of a trace that stops at the step} -body {
    set found [twotone::windows [synthesise single 4.0 0.0 {} 0.5 1.25e-6] {-36}]
    list [llength $found] [format %.2f [lindex [twotone::output_dbv [lindex $found 0]] 0]]
} -result {1 -20.00}

test twotone-iip3-1 {the IIP3 that one level implies} -body {
    set trace [lindex [hm::read_traces [synthesise implied -12.0]] 0]
    twotone::implied_iip3 [twotone::products $trace 0.25e-6 1.25e-6] -36
} -match near -result {0.45 0.1}

# deck sources

test twotone-sources-1 {tones of 10.02 mV emf, a 9.98 mV step, lined up at the step} -body {
    set lines [split [twotone::sources {-36 -30}] \n]
    list [lindex $lines 2] [lindex $lines 5]
} -result {{vtone1 rf_src tone1 sin(0 0.0100237 9.15e+08 0 0 -270)} {vtone4 tone3 0 sin(0 0.00997626 9.16e+08 1.25e-06 0 0)}}

test twotone-sources-2 {a single level has no step sources} -body {
    lrange [split [twotone::sources {-36}] \n] 2 end
} -result {{vtone1 rf_src tone1 sin(0 0.0100237 9.15e+08 0 0 -270)} {vtone2 tone1 0 sin(0 0.0100237 9.16e+08 0 0 -0)}}

test twotone-deck-1 {a single level stops at the step time} -body {
    regexp -line -inline {^tran .*$} [twotone::deck header.spice cells.spice "" {-36}]
} -result {{tran 2.729e-11 1.25e-6 0 2.729e-11}}

test twotone-deck-2 {three levels in one run fail} -body {
    twotone::deck header.spice cells.spice "" {-36 -33 -30}
} -returnCodes error -result {a two-tone run takes one or two levels, not 3}

file delete -force $scratch
cleanupTests
