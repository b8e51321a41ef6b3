package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test corners-1 {corners are read from their tables only} -body {
    crossings::corners [file join $cases crossings_corners.toml]
} -result {{name ss_cold_1v9 process ss vdd 1.9 temp -40 res high cap high} {name ff_rc_high process ff vdd 1.9 temp 85 res high cap high}}

test corners-missing-1 {a corner without a supply fails} -body {
    set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] corners-[pid].toml]
    set channel [open $path w]
    puts $channel [string map {"vdd = 1.9\ntemp = -40" "temp = -40"} [read_case crossings_corners.toml]]
    close $channel
    set status [catch {crossings::corners $path} message]
    file delete $path
    list $status [string match "*a corner has no vdd" $message]
} -result {1 1}

test corners-missing-2 {a missing configuration fails} -body {
    crossings::corners [file join $cases crossings_absent.toml]
} -returnCodes error -match glob -result {*no such file}

test summary-1 {figures, rows with their verdicts, and the netlists} -body {
    set summary [crossings::summary headroom ss_hot_1v7 [read_case crossings_headroom.txt] 0]
    list [dict get $summary figures] [lindex [dict get $summary rows] 1] [dict get $summary netlists]
} -result {{margin_cg_v=0.20949, margin_cs_v=0.75997, margin_bleed_cg_v=0.16589, margin_bleed_cs_v=0.094437, margin_servo_v=0.12361} {headroom_bleed_cs {missed on the schematic} {0.0944369 V (at least 0.15) at ss_hot_1v7}} {Schematic of hm_bleed, hm_tia, hm_bias}}

test summary-2 {another corner's line is not taken for this one} -body {
    dict get [crossings::summary headroom ff_hot_1v7 [read_case crossings_headroom.txt] 0] figures
} -result {no figure printed}

test summary-crash-1 {a run that printed nothing signoff-like is recorded as failed} -body {
    dict get [crossings::summary s11 ss_rc_low "Traceback (most recent call last):\nKeyError: 'corner'\n" 1] figures
} -result {no output from signoff (exit 1): KeyError: 'corner'}

test document-1 {the document names its make target and lists a missed row under failures} -body {
    set corners [crossings::corners [file join $cases crossings_corners.toml]]
    set summary [crossings::summary headroom ss_hot_1v7 [read_case crossings_headroom.txt] 0]
    set text [crossings::document $corners [list $summary] "2026-01-01 00:00" "2026-01-01 00:05"]
    set failures [string range $text [string first "Failures\n" $text] [string first "Figures\n" $text]]
    list [string match "*which ``make crossings`` runs*" $text] [regexp {headroom_bleed_cs} $failures] \
        [regexp {headroom_servo} $failures] [string match "*2026-01-01 00:00*" $text]
} -result {1 1 0 1}

test document-2 {a crashed run is listed under failures} -body {
    set corners [crossings::corners [file join $cases crossings_corners.toml]]
    set summary [crossings::summary s11 ss_rc_low "Traceback\nKeyError: 'corner'" 1]
    set text [crossings::document $corners [list $summary] "2026-01-01 00:00" "2026-01-01 00:05"]
    set failures [string range $text [string first "Failures\n" $text] [string first "Figures\n" $text]]
    string match "*ss_rc_low*no output from signoff (exit 1)*" $failures
} -result 1

test arguments-1 {an unknown argument fails before anything runs} -body {
    crossings::main {--fast}
} -returnCodes error -result {unknown argument '--fast' (only --schematic is taken)}

cleanupTests
