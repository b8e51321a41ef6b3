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
set gain 20.0

# pin amplitude of each level, 5 mV at -36 dBm
proc pin {dbm} {
    expr {5.0e-3 * 10.0 ** (($dbm + 36.0) / 20.0)}
}

# Two IF tones at 10 and 11 MHz through y = gain (x + a3 x^3 + a5 x^5), off
# until 0.7 us and then at each level for 1.25 us in the order given, with
# extra tones {frequency amplitude phase ?when?} added throughout, with the
# tones on only (when is on) or at one level only (when is its dBm), and a floor of
# 1 nV in the product bins. Sampled every 0.5 ns, as wrdata writes ifd, ifcm
# and vcm. Each step comes 0.1 us after the bench's, between its windows,
# because a memoryless step leaves a jump where the circuit's output has none.
proc synthesise {name levels a3 {a5 0.0} {extra {}} {common 0.5} {stop {}} {floor 1e-9}} {
    global pi gain scratch
    if {$stop eq ""} {
        set stop [expr {0.6e-6 + 1.25e-6 * [llength $levels]}]
    }
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    set count [expr {int(round($stop / 0.5e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 0.5e-9}]
        set index [expr {int(floor(($t - 0.7e-6) / 1.25e-6))}]
        set v [expr {$index < 0 ? 0.0 : [pin [lindex $levels [expr {min($index, [llength $levels] - 1)}]]]}]
        set x [expr {$v * cos(2.0 * $pi * 10e6 * $t + 0.7) + $v * cos(2.0 * $pi * 11e6 * $t - 1.9)}]
        set y [expr {$gain * ($x + $a3 * $x ** 3 + $a5 * $x ** 5)}]
        set y [expr {$y + $floor * cos(2.0 * $pi * 9e6 * $t) + $floor * cos(2.0 * $pi * 12e6 * $t)}]
        foreach tone $extra {
            lassign $tone frequency amplitude phase when
            if {$when eq "on" && $index < 0} {
                continue
            }
            if {[string is double -strict $when] && ($index < 0 || $v != [pin $when])} {
                continue
            }
            set y [expr {$y + $amplitude * cos(2.0 * $pi * $frequency * $t + $phase)}]
        }
        puts $channel [format "%.6e %.12e %.6e %.6e %.6e 0.5" $t $y $t $common $t]
    }
    close $channel
    return $path
}

proc fit {path {levels {-36 -33 -30}}} {
    twotone::figures $path $levels [lmap dbm $levels {pin $dbm}]
}

# one level's result from a fit
proc at {figures dbm} {
    foreach result [dict get $figures levels] {
        if {[dict get $result level_dbm] == $dbm} {
            return $result
        }
    }
    error "no level $dbm"
}

# The IIP3 that a level implies for y = x + a3 x^3 + a5 x^5: for two tones of
# amplitude v the tone is v + 9/4 a3 v^3 + 25/4 a5 v^5 and the product
# 3/4 a3 v^3 + 25/8 a5 v^5.
proc expected_iip3 {dbm a3 a5} {
    set v [pin $dbm]
    set tone [expr {$v + 2.25 * $a3 * $v ** 3 + 6.25 * $a5 * $v ** 5}]
    set product [expr {0.75 * $a3 * $v ** 3 + 3.125 * $a5 * $v ** 5}]
    expr {$dbm - 10.0 * log10(abs($product / $tone))}
}

# products of a cubic at 9 and 12 MHz for tones of phases 0.7 and -1.9 and a
# pin amplitude v: amplitude gain (3/4) a3 v^3 at 2 phi_1 - phi_2
proc product {a3 dbm phase_shift which} {
    global pi gain
    set amplitude [expr {$gain * 0.75 * abs($a3) * [pin $dbm] ** 3}]
    set phase [expr {$which eq "lower" ? 2 * 0.7 + 1.9 : -2 * 1.9 - 0.7}]
    if {$a3 < 0} {
        set phase [expr {$phase + $pi}]
    }
    return [list $amplitude [expr {$phase + $phase_shift}]]
}

# the fit on a known cubic

test twotone-fit-1 {an expansive cubic is recovered with its sign} -body {
    dict get [fit [synthesise expansive {-36 -33 -30} 4.0]] a3
} -match near -result {4.0 0.1}

test twotone-fit-2 {a compressive cubic is recovered with its sign} -body {
    dict get [fit [synthesise compressive {-36 -33 -30} -4.0]] a3
} -match near -result {-4.0 0.1}

# IIP3 of a cubic is 4 / (3 |a3|) in V^2 of pin amplitude, 0.3333 V for
# |a3| = 12, or 0.45 dBm available from 50 ohm
test twotone-fit-3 {the transistor IIP3 follows from the cubic} -body {
    dict get [fit [synthesise iip3 {-36 -33 -30} -12.0]] iip3_dbm
} -match near -result {0.45 0.1}

test twotone-fit-4 {each level of a cubic implies the same IIP3} -body {
    set figures [fit [synthesise same {-36 -33 -30} -12.0]]
    lmap dbm {-36 -33 -30} {dict get [at $figures $dbm] iip3_dbm}
} -match list_near -result {{0.45 0.1} {0.45 0.1} {0.45 0.1}}

# cubic and quintic: the worst level is picked in either order

test twotone-worst-1 {an expansive quintic makes the top level the worst} -body {
    set figures [fit [synthesise rising {-36 -33 -30} 4.0 6000.0]]
    list [dict get $figures fit_dbm] [format %.2f [dict get $figures iip3_dbm]]
} -result [list -30 [format %.2f [expected_iip3 -30 4.0 6000.0]]]

test twotone-worst-2 {the same trace with its levels swept downwards} -body {
    set figures [fit [synthesise rising_reversed {-30 -33 -36} 4.0 6000.0] {-30 -33 -36}]
    list [dict get $figures fit_dbm] [format %.2f [dict get $figures iip3_dbm]]
} -result [list -30 [format %.2f [expected_iip3 -30 4.0 6000.0]]]

test twotone-worst-3 {a quintic against the cubic makes the bottom level the worst} -body {
    set figures [fit [synthesise falling {-36 -33 -30} 4.0 -6000.0]]
    list [dict get $figures fit_dbm] [format %.2f [dict get $figures iip3_dbm]]
} -result [list -36 [format %.2f [expected_iip3 -36 4.0 -6000.0]]]

test twotone-worst-4 {the same with its levels swept downwards} -body {
    set figures [fit [synthesise falling_reversed {-30 -33 -36} 4.0 -6000.0] {-30 -33 -36}]
    list [dict get $figures fit_dbm] [format %.2f [dict get $figures iip3_dbm]]
} -result [list -36 [format %.2f [expected_iip3 -36 4.0 -6000.0]]]

test twotone-worst-5 {every level's IIP3 is that of its own cubic and quintic} -body {
    set figures [fit [synthesise each {-36 -33 -30} 4.0 -6000.0]]
    lmap dbm {-36 -33 -30} {dict get [at $figures $dbm] iip3_dbm}
} -match list_near -result [lmap dbm {-36 -33 -30} {list [expected_iip3 $dbm 4.0 -6000.0] 0.05}]

test twotone-worst-6 {a3 comes from the worst level's products} -body {
    set figures [fit [synthesise a3_worst {-36 -33 -30} 4.0 6000.0]]
    set v [pin -30]
    set ratio [expr {(0.75 * 4.0 * $v ** 3 + 3.125 * 6000.0 * $v ** 5) / ($v + 2.25 * 4.0 * $v ** 3 + 6.25 * 6000.0 * $v ** 5)}]
    expr {[dict get $figures a3] / (4.0 / 3.0 * $ratio / $v ** 2)}
} -match near -result {1.0 0.005}

# the floor

# Floor tones of 4 uV at 9 and 12 MHz, in phase with the products of a3 = 4,
# lift those to 11.5 uV at -36 dBm, 9.2 dB above the floor, and to 25.2 uV at
# -33 dBm, so only -36 dBm is withheld.
set floor_tones {{9e6 4e-6 3.3} {12e6 4e-6 -4.5}}

test twotone-floor-1 {the floor is read in the tones-off window} -body {
    set figures [fit [synthesise floor_read {-36 -33 -30} 4.0 0.0 $floor_tones]]
    list [format %.2f [dict get $figures floor_lower_dbv]] [format %.2f [dict get $figures floor_upper_dbv]]
} -result {-107.96 -107.96}

test twotone-floor-2 {a level less than 10 dB above the floor is withheld} -body {
    set figures [fit [synthesise floor_low {-36 -33 -30} 4.0 0.0 $floor_tones]]
    list [dict exists [at $figures -36] withheld] [dict exists [at $figures -33] withheld] \
        [dict exists [at $figures -30] withheld] [dict get $figures fit_dbm]
} -result {1 0 0 -33}

test twotone-floor-3 {the withheld level says why, and gives no IIP3} -body {
    set figures [fit [synthesise floor_says {-36 -33 -30} 4.0 0.0 $floor_tones]]
    set result [at $figures -36]
    list [dict exists $result iip3_dbm] [dict get $result withheld]
} -match glob -result {0 {at -36 dBm the products lie * dB above the tones-off floor, under 10 dB}}

test twotone-floor-4 {a floor-only trace fails} -body {
    fit [synthesise floor_only {-36 -33 -30} 0.0 0.0 $floor_tones]
} -returnCodes error -match glob -result {no level clears the tones-off floor and its checks: at -36 dBm*; at -33 dBm*; at -30 dBm*}

test twotone-floor-5 {a tones-off window with no output at all fails} -body {
    fit [synthesise silent {-36 -33 -30} 4.0 0.0 {} 0.5 {} 0.0]
} -returnCodes error -result {the tones-off window has no floor in the product bins}

test twotone-floor-6 {the floor is the larger of its two bins} -body {
    set figures [fit [synthesise floor_upper {-36 -33 -30} 4.0 0.0 {{12e6 4e-6 -4.5}}]]
    list [dict exists [at $figures -36] withheld] [format %.2f [dict get $figures floor_dbv]]
} -result {1 -107.96}

# products that are not a cubic's

test twotone-spread-1 {an upper product 6 dB below the lower one fails} -body {
    lassign [product 4.0 -36 $pi upper] amplitude phase
    fit [synthesise upper_low {-36} 4.0 0.0 [list [list 12e6 [expr {$amplitude / 2.0}] $phase on]]] {-36}
} -returnCodes error -match glob -result {no level clears * at -36 dBm the products differ by 6.0* dB}

test twotone-spread-2 {a lower product 6 dB below the upper one fails} -body {
    lassign [product 4.0 -36 $pi lower] amplitude phase
    fit [synthesise lower_low {-36} 4.0 0.0 [list [list 9e6 [expr {$amplitude / 2.0}] $phase on]]] {-36}
} -returnCodes error -match glob -result {no level clears * at -36 dBm the products differ by -6.0* dB}

# The lower product at -36 dBm cut to 0.4 of itself by an antiphase tone, so
# the products there differ by 7.96 dB.
proc cut_lower {a3 a5} {
    global gain pi
    set v [pin -36]
    set amplitude [expr {0.6 * $gain * (0.75 * $a3 * $v ** 3 + 3.125 * $a5 * $v ** 5)}]
    list [list 9e6 $amplitude [expr {2 * 0.7 + 1.9 + $pi}] -36]
}

test twotone-spread-3 {a level withheld for its spread whose larger product is more linear leaves the fit} -body {
    set figures [fit [synthesise spread_kept {-36 -33 -30} 4.0 6000.0 [cut_lower 4.0 6000.0]]]
    list [dict get $figures fit_dbm] [format %.2f [dict get [at $figures -36] spread_db]] \
        [dict get [at $figures -36] withheld] [format %.2f [dict get [at $figures -36] worst_iip3_dbm]]
} -result [list -30 -7.96 {at -36 dBm the products differ by -7.96 dB} [format %.2f [expected_iip3 -36 4.0 6000.0]]]

test twotone-spread-4 {the same level fails the fit where its larger product is the least linear} -body {
    fit [synthesise spread_worst {-36 -33 -30} 4.0 -6000.0 [cut_lower 4.0 -6000.0]]
} -returnCodes error -result [format "at -36 dBm the products differ by -7.96 dB, and its larger product implies %.2f dBm, under the %.2f dBm of the fit at -33 dBm" \
    [expected_iip3 -36 4.0 -6000.0] [expected_iip3 -33 4.0 -6000.0]]

test twotone-spread-5 {the same in the other order of levels} -body {
    fit [synthesise spread_worst_reversed {-30 -33 -36} 4.0 -6000.0 [cut_lower 4.0 -6000.0]] {-30 -33 -36}
} -returnCodes error -match glob -result {at -36 dBm the products differ by -7.96 dB, and its larger product implies *the fit at -33 dBm}

test twotone-sign-1 {products in quadrature with 2 phi_1 - phi_2 give no sign} -body {
    set lower [product 4.0 -36 [expr {$pi / 2.0}] lower]
    set upper [product 4.0 -36 [expr {$pi / 2.0}] upper]
    twotone::sign [twotone::products [lindex [hm::read_traces \
        [synthesise quadrature {-36} 0.0 0.0 [list [list 9e6 {*}$lower] [list 12e6 {*}$upper]]]] 0] 0.85e-6 1.85e-6] test
} -returnCodes error -match glob -result {test: the lower product is 90 degrees off both signs of a cubic}

test twotone-sign-2 {products of opposite signs fail} -body {
    set lower [product 4.0 -36 0.0 lower]
    set upper [product -4.0 -36 0.0 upper]
    twotone::sign [twotone::products [lindex [hm::read_traces \
        [synthesise opposite {-36} 0.0 0.0 [list [list 9e6 {*}$lower] [list 12e6 {*}$upper]]]] 0] 0.85e-6 1.85e-6] test
} -returnCodes error -result {test: the two products give opposite signs}

test twotone-sign-3 {a level of opposite sign to the others still gives its own} -body {
    set figures [fit [synthesise signs {-36 -33 -30} 4.0 -30000.0]]
    lmap dbm {-36 -33 -30} {dict get [at $figures $dbm] sign}
} -result {1 -1 -1}

# bad traces

test twotone-trace-1 {a missing waveform fails} -body {
    fit [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*no such file}

test twotone-trace-2 {a garbled waveform fails} -body {
    fit [file join $cases twotone_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test twotone-trace-3 {a waveform that stops before the last window fails} -body {
    fit [synthesise short {-36 -33 -30} 4.0 0.0 {} 0.5 4.0e-6]
} -returnCodes error -match glob -result {window * lies outside the trace*}

test twotone-trace-4 {an IF common mode 80 mV from vcm gives no figure} -body {
    fit [synthesise latched {-36 -33 -30} 4.0 0.0 {} 0.58]
} -returnCodes error -match glob -result {two-tone with the tones off: IF common mode is 80 mV from vcm*}

test twotone-window-1 {a window of no whole number of periods fails} -body {
    twotone::phasors [lindex [hm::read_traces [synthesise window {-36} 4.0]] 0] 0.85e-6 1.35e-6 {10e6 11e6}
} -returnCodes error -match glob -result {*no whole number of periods of 11e6 Hz}

# IF levels in dBV

test twotone-dbv-1 {tones and products of each level in dBV} -body {
    set figures [fit [synthesise levels {-36 -30} 4.0] {-36 -30}]
    concat {*}[lmap dbm {-36 -30} {list [dict get [at $figures $dbm] tone_dbv] [dict get [at $figures $dbm] im3_dbv]}]
} -result {{-20.00 0.02} {-102.50 0.02} {-14.00 0.02} {-84.50 0.02}} -match list_near

test twotone-dbv-2 {unequal tones and products are each averaged in dB} -body {
    set extra [list {11e6 0.1 -1.9} [list 9e6 1e-5 0.0] [list 12e6 4e-5 0.0]]
    set trace [lindex [hm::read_traces [synthesise unequal {-36} 0.0 0.0 $extra]] 0]
    twotone::output_dbv [twotone::products $trace 0.85e-6 1.85e-6]
} -result {{-16.99 0.05} {-93.98 0.05}} -match list_near

test twotone-dbv-3 {the same products in the other order give the same means} -body {
    set extra [list {10e6 0.1 0.7} [list 9e6 4e-5 0.0] [list 12e6 1e-5 0.0]]
    set trace [lindex [hm::read_traces [synthesise reversed {-36} 0.0 0.0 $extra]] 0]
    twotone::output_dbv [twotone::products $trace 0.85e-6 1.85e-6]
} -result {{-16.99 0.05} {-93.98 0.05}} -match list_near

test twotone-iip3-1 {the IIP3 that one level implies} -body {
    set trace [lindex [hm::read_traces [synthesise implied {-36} -12.0]] 0]
    twotone::implied_iip3 [twotone::products $trace 0.85e-6 1.85e-6] -36
} -match near -result {0.45 0.1}

# printed figures

test twotone-printed-1 {each level prints under its tag, a withheld one with a note and no IIP3} -body {
    lassign [twotone::printed [fit [synthesise printed {-36 -33 -30} 4.0 0.0 $floor_tones]]] figures notes
    list [dict exists $figures transistor_iip3_m36_dbm] [dict exists $figures transistor_iip3_m33_dbm] \
        [dict exists $figures transistor_im3_m36_dbv] [dict get $figures levels_cleared] [llength $notes]
} -result {0 1 1 2 1}

test twotone-tag-1 {a level of a fraction of a dB has no tag} -body {
    twotone::tag -36.5
} -returnCodes error -result {level -36.5 dBm is not a whole number of dBm}

# deck sources

test twotone-sources-1 {the first level starts at 0.6 us with zero phase and 10.02 mV emf} -body {
    lindex [split [twotone::sources {-36 -33 -30}] \n] 2
} -result {vtone1 rf_src tone1 sin(0 0.0100237 9.15e+08 6e-07 0 0)}

# 1.25 us is 1143.75 periods of 915 MHz and 1145 of 916 MHz
test twotone-sources-2 {each step lands on a whole number of its tone's periods} -body {
    lrange [split [twotone::sources {-36 -33}] \n] 4 5
} -result {{vtone3 tone2 tone3 sin(0 0.00413517 9.15e+08 1.85027322404e-06 0 0)} {vtone4 tone3 0 sin(0 0.00413517 9.16e+08 1.85e-06 0 0)}}

test twotone-deck-1 {three levels stop at 4.35 us} -body {
    regexp -line -inline {^tran .*$} [twotone::deck header.spice cells.spice "" {-36 -33 -30}]
} -result {{tran 2.729e-11 4.35e-06 0 2.729e-11}}

test twotone-deck-2 {a run with no level fails} -body {
    twotone::deck header.spice cells.spice "" {}
} -returnCodes error -result {a two-tone run needs at least one level}

file delete -force $scratch
cleanupTests
