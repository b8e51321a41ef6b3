package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sweep.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sweep-test-[pid]]
file mkdir $scratch

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

proc read_case {name} {
    return [hm::read_text [file join $::cases $name]]
}

set pi [expr {acos(-1.0)}]
set levels {-42 -39 -36 -33 -30 -27 -24}
set results [sweep::results tt [read_case sweep_tt.txt] 1 $levels]
set corners [crossings::corners [file join $root signoff hurdle_mixer.limits.toml]]

# A single level's IF as wrdata writes ifd, ifcm and vcm, 1.25 us at 0.25 ns,
# from tones {frequency amplitude phase}.
proc synthesise {name tones {common 0.5}} {
    global pi scratch
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * 0.25e-9}]
        set y 0.0
        foreach tone $tones {
            lassign $tone frequency amplitude phase
            set y [expr {$y + $amplitude * cos(2.0 * $pi * $frequency * $t + $phase)}]
        }
        puts $channel [format "%.6e %.12e %.6e %.6e %.6e 0.5" $t $y $t $common $t]
    }
    close $channel
    return $path
}

# tones of 0.1 V, products of 10 and 40 uV
set level_tones {{10e6 0.1 0.7} {11e6 0.1 -1.9} {9e6 1e-5 0.3} {12e6 4e-5 1.1}}

# one level

test sweep-level-1 {a level's tones, products, spread and implied IIP3} -body {
    set figures [sweep::level_figures [synthesise level $level_tones] -36]
    lmap name {tone_dbv im3_dbv im3_lower_dbv im3_upper_dbv im3_spread_db iip3_dbm} {
        format %.2f [dict get $figures $name]
    }
} -result {-20.00 -93.98 -100.00 -87.96 -12.04 0.02}

test sweep-level-2 {the products in the other order swap the spread's sign only} -body {
    set figures [sweep::level_figures [synthesise swapped \
        {{10e6 0.1 0.7} {11e6 0.1 -1.9} {9e6 4e-5 0.3} {12e6 1e-5 1.1}}] -36]
    lmap name {im3_dbv im3_spread_db iip3_dbm} {format %.2f [dict get $figures $name]}
} -result {-93.98 12.04 0.02}

test sweep-level-3 {an IF common mode 80 mV from vcm gives no figure} -body {
    sweep::level_figures [synthesise latched $level_tones 0.58] -36
} -returnCodes error -match glob -result {two-tone at -36 dBm: IF common mode is 80 mV from vcm*}

test sweep-level-4 {a garbled waveform fails} -body {
    sweep::level_figures [file join $cases twotone_garbled.txt] -36
} -returnCodes error -match glob -result {*is not a number}

test sweep-level-5 {a bench without its level fails} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env [list SIGNOFF_NETLIST cells.spice SIGNOFF_HEADER header.spice SIGNOFF_DIR $scratch]
    sweep::level
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -match glob -result {SIGNOFF_LEVEL_DBM is not set*}

# signoff's output

test sweep-results-1 {a level's figures as signoff printed them} -body {
    set result [lindex $results 2]
    list [dict get $result status] [dict get $result figures im3_upper_dbv] [dict get $result figures cpu_s]
} -result {ok -92.704 101.61}

test sweep-results-2 {a failed level keeps signoff's reason} -body {
    set result [lindex $results 3]
    list [dict get $result status] [string match "*exited with 1: sweep: two-tone at -33 dBm: IF common mode*" \
        [dict get $result reason]]
} -result {failed 1}

test sweep-results-3 {a level that signoff never reported is failed, not dropped} -body {
    list [llength $results] [dict get [lindex $results 5] status] [dict get [lindex $results 5] reason]
} -result {7 failed {no line from signoff for this level (exit 1): Not a sign-off. Schematic of hm_bleed, hm_tia, hm_bias; runs in build/twotone/tt/spec}}

test sweep-results-4 {a line without every figure is failed} -body {
    set text "twotone tt level_dbm=-36.0: level_dbm=-36, tone_dbv=-17.558, cpu_s=101.61"
    dict get [lindex [sweep::results tt $text 0 {-36}] 0] reason
} -result {no im3_dbv, im3_lower_dbv, im3_upper_dbv, im3_spread_db, iip3_dbm in: level_dbm=-36, tone_dbv=-17.558, cpu_s=101.61}

test sweep-results-5 {another corner's line is not taken for this one} -body {
    dict get [lindex [sweep::results slow [read_case sweep_tt.txt] 1 {-36}] 0] status
} -result failed

test sweep-results-6 {signoff that printed nothing fails every level} -body {
    lmap result [sweep::results tt "" 2 {-42 -39}] {dict get $result reason}
} -result {{no line from signoff for this level (exit 2): } {no line from signoff for this level (exit 2): }}

# the gate

test sweep-gate-1 {products that grow by 18 dB over 6 dB hold the gate} -body {
    lassign [sweep::gate [lindex $results 0] [lindex $results 2]] outcome growth
    list $outcome [format %.2f $growth]
} -result {holds 18.01}

test sweep-gate-2 {products that grow by 35 dB over 6 dB fail it} -body {
    sweep::gate [lindex $results 4] [lindex $results 6]
} -result {fails {the lower product grows by 34.57 dB from -30 to -24 dBm, not 18 +/- 3 dB}}

test sweep-gate-3 {products 4 dB apart fail it} -body {
    set high [lindex $results 2]
    dict set high figures im3_upper_dbv -96.7
    sweep::gate [lindex $results 0] $high
} -result {fails {at -36 dBm the products differ by 4.03 dB}}

# document

test sweep-document-1 {the document names its target, its runs and their dates} -body {
    set runs [list [dict create corner tt folder build/twotone/tt finished 1798012800 results $results]]
    set lines [split [sweep::document $corners $runs] \n]
    list [string match "*``make twotone``*" [lindex $lines 3]] \
        [string match "*build/twotone/tt (ended 2026-12-23 08:00 UTC).*" [lindex $lines 4]]
} -result {1 1}

test sweep-document-2 {the gate's range, the cells and every failed level are recorded} -body {
    set runs [list [dict create corner tt folder build/twotone/tt finished 1798012800 \
        netlists "Schematic of hm_bleed, hm_tia, hm_bias" results $results]]
    set text [sweep::document $corners $runs]
    list [string match "*The gate holds for the 6 dB steps that end at -36 and -30 dBm.*" $text] \
        [string match "*The run at -33 dBm failed: ``the command of bench twotone exited with 1*" $text] \
        [string match "*The run at -27 dBm failed: ``no line from signoff*" $text] \
        [string match "*tt (tt, 1.8 V, 27 C)*" $text] [regexp -line {^   \* - -24$} $text] \
        [string match "*signoff noted: Schematic of hm_bleed, hm_tia, hm_bias.*" $text]
} -result {1 1 1 1 1 1}

test sweep-document-3 {a row gives the steps from the level 3 dB below} -body {
    set runs [list [dict create corner tt folder build/twotone/tt finished 1798012800 results $results]]
    set text [sweep::document $corners $runs]
    set start [string first "   * - -36\n" $text]
    lrange [split [string range $text $start end] \n] 0 8
} -result {{   * - -36} {     - -17.56} {     - -92.69} {     - 3.00} {     - 9.00} {     - 0.03} {     - holds, 18.01 dB} {     - 1.57} {     - 102}}

test sweep-document-4 {a corner that is not defined fails} -body {
    sweep::document $corners [list [dict create corner nokit folder build/twotone/nokit finished "" results {}]]
} -returnCodes error -result {corner nokit is not defined}

# runs

test sweep-finished-1 {the latest end of the level runs} -body {
    set folder [file join $scratch runs]
    foreach level {-42.0 -39.0} seconds {1798012800 1798013400} {
        file mkdir [file join $folder spec twotone tt_level_dbm_$level]
        set log [file join $folder spec twotone tt_level_dbm_$level command.log]
        post::write_file $log "cpu_s = 100\n"
        file mtime $log $seconds
    }
    sweep::finished $folder
} -result 1798013400

test sweep-finished-2 {a folder without runs fails} -body {
    sweep::finished [file join $scratch empty]
} -returnCodes error -match glob -result {*: no command.log of any run}

test sweep-arguments-1 {an unknown argument fails before anything runs} -body {
    sweep::main {--corner tt}
} -returnCodes error -result {unknown arguments '--corner tt' (only --level is taken, by the bench)}

file delete -force $scratch
cleanupTests
