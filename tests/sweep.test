package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sweep.tcl]
source [file join $root benches twotone.tcl]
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
set results [sweep::verdicts [sweep::results tt [read_case sweep_tt.txt] 1 $levels $sweep::verdict_figures]]
set corners [crossings::corners [file join $root signoff hurdle_mixer.limits.toml]]

# A single level's IF as wrdata writes ifd, ifcm and vcm, 1.85 us at 0.25 ns:
# the floor {frequency amplitude phase} alone until 0.6 us, then the tones.
proc synthesise {name floor tones {common 0.5}} {
    global pi scratch
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    for {set k 0} {$k <= 7400} {incr k} {
        set t [expr {$k * 0.25e-9}]
        set y 0.0
        foreach tone [expr {$t < 0.6e-6 ? $floor : $tones}] {
            lassign $tone frequency amplitude phase
            set y [expr {$y + $amplitude * cos(2.0 * $pi * $frequency * $t + $phase)}]
        }
        puts $channel [format "%.6e %.12e %.6e %.6e %.6e 0.5" $t $y $t $common $t]
    }
    close $channel
    return $path
}

# Figures of a level as the bench prints them: tones of 0.1 V at phases 0.7
# and -1.9, products of the given amplitudes in phase with a cubic of the
# given sign, and a floor {lower upper} in volts.
proc printed {dbm lower upper sign floor {shift 0.0}} {
    global pi
    set turn [expr {$sign > 0 ? 0.0 : $pi}]
    lassign $floor floor_lower floor_upper
    return [list level_dbm $dbm floor_lower_dbv [expr {20.0 * log10($floor_lower)}] \
        floor_upper_dbv [expr {20.0 * log10($floor_upper)}] \
        tone_1_dbv -20.0 tone_1_phase_rad 0.7 tone_2_dbv -20.0 tone_2_phase_rad -1.9 \
        im3_lower_dbv [expr {20.0 * log10($lower)}] im3_lower_phase_rad [expr {3.3 + $turn}] \
        im3_upper_dbv [expr {20.0 * log10($upper)}] im3_upper_phase_rad [expr {-4.5 + $turn + $shift}] cpu_s 150]
}

# A judged level at -30 dBm as sweep::judge gives it, with twotone's result
# beside the verdict; a withheld one may carry the IIP3 of its larger product.
proc judged {verdict iip3 {worst ""}} {
    set level [dict create level_dbm -30]
    if {$verdict eq "cleared"} {
        dict set level iip3_dbm $iip3
    } else {
        dict set level withheld "at -30 dBm withheld"
        if {$worst ne ""} {
            dict set level worst_iip3_dbm $worst
        }
    }
    dict create status ok judgement [dict create verdict $verdict iip3_dbm $iip3 level $level]
}

# tones of 0.1 V, products of 20 uV each in phase with a positive cubic, and
# a floor of 1 uV at 9 MHz and 2 uV at 12 MHz
set level_tones {{10e6 0.1 0.7} {11e6 0.1 -1.9} {9e6 2e-5 3.3} {12e6 2e-5 -4.5}}
set level_floor {{9e6 1e-6 0.4} {12e6 2e-6 -1.2}}

# one level

test sweep-level-1 {a level's tones, products, floor and clearance} -body {
    set figures [sweep::level_figures [synthesise level $level_floor $level_tones] -36]
    lmap name {tone_dbv im3_dbv floor_dbv floor_lower_dbv floor_upper_dbv clearance_db im3_spread_db iip3_dbm} {
        format %.2f [dict get $figures $name]
    }
} -result {-20.00 -93.98 -113.98 -120.00 -113.98 20.00 0.00 0.99}

test sweep-level-2 {a level's phases are those of its tones and products} -body {
    set figures [sweep::level_figures [synthesise phases $level_floor $level_tones] -36]
    lmap name {tone_1 tone_2 im3_lower im3_upper} {format %.3f [dict get $figures ${name}_phase_rad]}
} -result {0.700 -1.900 -2.983 1.783}

test sweep-level-3 {a floor in the other bin order gives the same floor and clearance} -body {
    set figures [sweep::level_figures [synthesise floor_swapped {{9e6 2e-6 0.4} {12e6 1e-6 -1.2}} $level_tones] -36]
    lmap name {floor_dbv floor_lower_dbv floor_upper_dbv clearance_db} {format %.2f [dict get $figures $name]}
} -result {-113.98 -113.98 -120.00 20.00}

test sweep-level-4 {an IF common mode 80 mV from vcm gives no figure} -body {
    sweep::level_figures [synthesise latched $level_floor $level_tones 0.58] -36
} -returnCodes error -match glob -result {two-tone with the tones off: IF common mode is 80 mV from vcm*}

test sweep-level-5 {a garbled waveform fails} -body {
    sweep::level_figures [file join $cases twotone_garbled.txt] -36
} -returnCodes error -match glob -result {*is not a number}

test sweep-level-6 {a missing waveform fails} -body {
    sweep::level_figures [file join $scratch nothing.txt] -36
} -returnCodes error -match glob -result {*: no such file}

test sweep-level-7 {a run that stops before the end of its level fails} -body {
    set path [synthesise short $level_floor $level_tones]
    set lines [lrange [split [hm::read_text $path] \n] 0 6000]
    post::write_file $path [join $lines \n]\n
    sweep::level_figures $path -36
} -returnCodes error -match glob -result {window * lies outside the trace*}

test sweep-level-8 {a bench without its level fails} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env [list SIGNOFF_NETLIST cells.spice SIGNOFF_HEADER header.spice SIGNOFF_DIR $scratch]
    sweep::level
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -match glob -result {SIGNOFF_LEVEL_DBM is not set*}

# the model bench's rules

# 20 uV products on 0.1 V tones are a ratio of 2e-4, -73.98 dB, so -36 dBm
# implies 0.99 dBm.
test sweep-judge-1 {a level that the bench measured is cleared with its IIP3 and sign} -body {
    set figures [sweep::level_figures [synthesise judged $level_floor $level_tones] -36]
    set judgement [sweep::judge $figures]
    list [dict get $judgement verdict] [format %.2f [dict get $judgement iip3_dbm]] [dict get $judgement sign]
} -result {cleared 0.99 1}

test sweep-judge-2 {products of a negative cubic give the same IIP3 and the other sign} -body {
    set judgement [sweep::judge [printed -36 2e-5 2e-5 -1 {1e-6 2e-6}]]
    list [dict get $judgement verdict] [format %.2f [dict get $judgement iip3_dbm]] [dict get $judgement sign]
} -result {cleared 0.99 -1}

test sweep-judge-3 {products twice as large imply an IIP3 3 dB lower} -body {
    dict get [sweep::judge [printed -36 4e-5 4e-5 1 {1e-6 2e-6}]] iip3_dbm
} -match near -result {-2.02 0.01}

test sweep-judge-4 {products under 10 dB above the floor are withheld with their clearance} -body {
    set judgement [sweep::judge [printed -36 2e-5 2e-5 1 {1e-6 8e-6}]]
    list [dict get $judgement verdict] [format %.2f [dict get $judgement clearance_db]] \
        [dict exists $judgement iip3_dbm] [dict get $judgement message]
} -result {withheld 7.96 0 {at -36 dBm the products lie 8.0 dB above the tones-off floor, under 10 dB}}

test sweep-judge-5 {the smaller product sets the clearance, in either order} -body {
    lmap products {{2e-5 2.4e-5} {2.4e-5 2e-5}} {
        format %.2f [dict get [sweep::judge [printed -36 {*}$products 1 {1e-6 2e-6}]] clearance_db]
    }
} -result {20.00 20.00}

test sweep-judge-6 {products 12 dB apart are withheld by the spread check, with its message} -body {
    lmap products {{1e-5 4e-5} {4e-5 1e-5}} {
        set judgement [sweep::judge [printed -36 {*}$products 1 {1e-7 1e-7}]]
        list [dict get $judgement verdict] [dict get $judgement message]
    }
} -result {{withheld {at -36 dBm the products differ by -12.04 dB}} {withheld {at -36 dBm the products differ by 12.04 dB}}}

test sweep-judge-7 {products of opposite signs are withheld by the sign check} -body {
    set judgement [sweep::judge [printed -36 2e-5 2e-5 1 {1e-6 2e-6} [expr {acos(-1.0)}]]]
    list [dict get $judgement verdict] [dict get $judgement message]
} -result {withheld {at -36 dBm: the two products give opposite signs}}

test sweep-judge-8 {a figure that is missing fails} -body {
    sweep::judge [dict remove [printed -36 2e-5 2e-5 1 {1e-6 2e-6}] im3_upper_phase_rad]
} -returnCodes error -result {key "im3_upper_phase_rad" not known in dictionary}

test sweep-chosen-1 {the lowest implied IIP3 among cleared levels, in either order} -body {
    set low [judged cleared -2.5]
    set high [judged cleared 1.5]
    list [dict get [lindex [sweep::chosen [list $low $high]] 0] judgement iip3_dbm] \
        [dict get [lindex [sweep::chosen [list $high $low]] 0] judgement iip3_dbm]
} -result {-2.5 -2.5}

test sweep-chosen-2 {a withheld or failed level is never taken} -body {
    sweep::chosen [list [judged withheld -9.0] [dict create status ok judgement {verdict fails}] [dict create status failed]]
} -result {{} {no level clears the tones-off floor and its checks: at -30 dBm withheld}}

test sweep-chosen-3 {a level withheld for its spread whose larger product is less linear gives no level} -body {
    lindex [sweep::chosen [list [judged cleared 1.5] [judged withheld -9.0 -2.0]]] 1
} -result {at -30 dBm withheld, and its larger product implies -2.00 dBm, under the 1.50 dBm of the fit at -30 dBm}

# signoff's output

test sweep-results-1 {a level's figures as signoff printed them} -body {
    set result [lindex $results 2]
    list [dict get $result status] [dict get $result figures im3_upper_dbv] [dict get $result figures cpu_s]
} -result {ok -92.731 154.1}

test sweep-results-2 {each level's verdict from signoff's figures} -body {
    lmap result $results {
        expr {[dict get $result status] eq "ok" ? [dict get $result judgement verdict] : "-"}
    }
} -result {withheld cleared cleared - withheld - cleared}

test sweep-results-3 {the implied IIP3 and sign of the cleared levels} -body {
    lmap index {1 2 6} {
        set judgement [dict get [lindex $results $index] judgement]
        list [format %.2f [dict get $judgement iip3_dbm]] [dict get $judgement sign]
    }
} -result {{1.62 -1} {1.57 -1} {-7.29 1}}

test sweep-results-4 {a failed level keeps signoff's reason} -body {
    set result [lindex $results 3]
    list [dict get $result status] [string match "*exited with 1: sweep: two-tone at -33 dBm: IF common mode*" \
        [dict get $result reason]]
} -result {failed 1}

test sweep-results-5 {a level that signoff never reported is failed, not dropped} -body {
    list [llength $results] [dict get [lindex $results 5] status] [dict get [lindex $results 5] reason]
} -result {7 failed {no line from signoff for this level (exit 1): Not a sign-off. Schematic of hm_bleed, hm_tia, hm_bias; runs in build/twotone/tt/spec}}

test sweep-results-6 {a line without every figure is failed} -body {
    set text "twotone tt level_dbm=-36.0: level_dbm=-36, tone_dbv=-17.558, cpu_s=101.61"
    dict get [lindex [sweep::results tt $text 0 {-36}] 0] reason
} -result {no im3_dbv, im3_lower_dbv, im3_upper_dbv, im3_spread_db, iip3_dbm in: level_dbm=-36, tone_dbv=-17.558, cpu_s=101.61}

# a level as the bench printed it before the floor was read
set unfloored "twotone tt level_dbm=-36.0: level_dbm=-36, tone_dbv=-17.558, im3_dbv=-92.689, tone_1_dbv=-17.538,\
    tone_2_dbv=-17.576, im3_lower_dbv=-92.674, im3_upper_dbv=-92.704, im3_spread_db=0.030299,\
    iip3_dbm=1.5658, cpu_s=101.61"

test sweep-results-7 {a line without the floor or the phases is failed for the verdict} -body {
    set reason [dict get [lindex [sweep::results tt $unfloored 0 {-36} $sweep::verdict_figures] 0] reason]
    string range $reason 0 [string first " in:" $reason]
} -result {no floor_lower_dbv, floor_upper_dbv, tone_1_phase_rad, tone_2_phase_rad, im3_lower_phase_rad, im3_upper_phase_rad }

test sweep-results-8 {the same line still gives its figures to a reader that wants no verdict} -body {
    set result [lindex [sweep::results tt $unfloored 0 {-36}] 0]
    list [dict get $result status] [dict get $result figures iip3_dbm]
} -result {ok 1.5658}

test sweep-results-9 {a line with a figure that is not a number is failed} -body {
    set line [lindex [split [read_case sweep_tt.txt] \n] 3]
    set text [string map {im3_lower_dbv=-92.663 im3_lower_dbv=-inf} $line]
    set result [lindex [sweep::results tt $text 0 {-36}] 0]
    list [dict get $result status] [string match "*im3_lower_dbv=-inf*" [dict get $result reason]]
} -result {failed 1}

test sweep-results-10 {another corner's line is not taken for this one} -body {
    dict get [lindex [sweep::results slow [read_case sweep_tt.txt] 1 {-36}] 0] status
} -result failed

test sweep-results-11 {signoff that printed nothing fails every level} -body {
    lmap result [sweep::results tt "" 2 {-42 -39}] {dict get $result reason}
} -result {{no line from signoff for this level (exit 2): } {no line from signoff for this level (exit 2): }}

# document

test sweep-document-1 {the document names its target, its runs and their dates} -body {
    set runs [list [dict create corner tt folder build/twotone/tt finished 1798012800 results $results]]
    set lines [split [sweep::document $corners $runs] \n]
    list [string match "*``make twotone``*" [lindex $lines 3]] \
        [string match "*build/twotone/tt (ended 2026-12-23 08:00 UTC).*" [lindex $lines 4]]
} -result {1 1}

test sweep-document-2 {the run's timing and the rule come from the bench} -body {
    set text [sweep::document $corners {}]
    regsub -all {\s+} $text " " text
    list [string match "*each is a transient of its own, 1.85 us long*" $text] \
        [string match "*window from 0.25 to 0.5833 us gives the numerical floor*" $text] \
        [string match "*holds for 1.25 us and is read over its last microsecond*" $text] \
        [string match "*less than 10 dB above the floor is withheld, and so is one whose products differ by more than 3 dB*" $text] \
        [string match "*runs -36, -33 and -30 dBm after one tones-off window*" $text]
} -result {1 1 1 1 1}

test sweep-document-3 {the cleared levels, the one a3 would come from, the cells and every failed level} -body {
    set runs [list [dict create corner tt folder build/twotone/tt finished 1798012800 \
        netlists "Schematic of hm_bleed, hm_tia, hm_bias" results $results]]
    set text [sweep::document $corners $runs]
    regsub -all {\s+} $text " " flat
    list [string match "*The levels at -39, -36 and -24 dBm clear the floor and pass both checks.*" $flat] \
        [string match "*a3 would come from -24 dBm, whose implied IIP3 of -7.29 dBm is the lowest.*" $flat] \
        [string match "*The run at -33 dBm failed: ``the command of bench twotone exited with 1*" $text] \
        [string match "*The run at -27 dBm failed: ``no line from signoff*" $text] \
        [string match "*tt (tt, 1.8 V, 27 C)*" $text] [regexp -line {^   \* - -24$} $text] \
        [string match "*signoff noted: Schematic of hm_bleed, hm_tia, hm_bias.*" $text]
} -result {1 1 1 1 1 1 1}

test sweep-document-4 {a cleared row gives the floor, the steps from 3 dB below and the IIP3} -body {
    set runs [list [dict create corner tt folder build/twotone/tt finished 1798012800 results $results]]
    set text [sweep::document $corners $runs]
    set start [string first "   * - -36\n" $text]
    lrange [split [string range $text $start end] \n] 0 11
} -result {{   * - -36} {     - -17.56} {     - -92.70} {     - -117.80} {     - -118.39} {     - -117.80} {     - 25.07} {     - 3.00} {     - 9.10} {     - 0.07} {     - cleared, IIP3 1.57 dBm, compressive} {     - 154}}

test sweep-document-5 {withheld, failing and failed rows} -body {
    set runs [list [dict create corner tt folder build/twotone/tt finished 1798012800 results $results]]
    set text [sweep::document $corners $runs]
    lmap level {-42 -33 -30} {
        set start [string first "   * - $level\n" $text]
        lindex [split [string range $text $start end] \n] 10
    }
} -result {{     - withheld, 6.45 dB above the floor} {     -} {     - withheld, the products differ by 3.56 dB}}

test sweep-document-6 {the floor's range over the levels, or its one value} -body {
    set runs [list [dict create corner tt folder build/twotone/tt finished 1798012800 results $results]]
    set same [lmap result $results {
        if {[dict get $result status] eq "ok"} {
            dict set result judgement floor_dbv -115.42
        }
        set result
    }]
    set runs_same [list [dict create corner tt folder build/twotone/tt finished 1798012800 results $same]]
    set texts [lmap these [list $runs $runs_same] {regsub -all {\s+} [sweep::document $corners $these] " "}]
    list [string match "*The tones-off floor lies between -117.80 and -117.58 dBV.*" [lindex $texts 0]] \
        [string match "*The tones-off floor is -115.42 dBV at every level that ran.*" [lindex $texts 1]]
} -result {1 1}

test sweep-document-7 {a corner where no level clears says so} -body {
    set withheld [lrange $results 0 0]
    set runs [list [dict create corner tt folder build/twotone/tt finished 1798012800 results $withheld]]
    string match "*The model bench would give no figure here, since no level clears the tones-off floor and its checks: at -42 dBm *" [regsub -all {\s+} [sweep::document $corners $runs] " "]
} -result 1

test sweep-document-8 {a corner that is not defined fails} -body {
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
} -returnCodes error -result {unknown arguments '--corner tt' (the sweep takes none)}

file delete -force $scratch
cleanupTests
