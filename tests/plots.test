package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 tests
source [file join $root scripts plots.tcl]
set cases [file join $root tests cases plots_runs]
set plots::out $cases
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots-test-[pid]]
file mkdir $scratch_root

customMatch near {apply {{expected actual} {
    foreach value $expected number $actual {
        if {![string is double -strict $number] || abs($number - $value) > 0.01} {
            return 0
        }
    }
    expr {[llength $expected] == [llength $actual]}
}}}

# conv runs written as wrdata, a tone of known amplitude at each frequency
proc write_conv_run {folder corner amplitudes} {
    set directory [file join $folder conv_$corner spec conv $corner]
    file mkdir $directory [file join $folder conv_$corner netlists]
    close [open [file join $folder conv_$corner netlists hm_core.spice] w]
    foreach frequency {433 674 915} amplitude $amplitudes {
        set channel [open [file join $directory conv_$frequency.txt] w]
        for {set k 0} {$k <= 1000} {incr k} {
            set t [expr {$k * 1e-9}]
            set value [expr {$amplitude * sin(2 * acos(-1) * 10e6 * $t)}]
            puts $channel "$t $value $t 0.45 $t 0.45"
        }
        close $channel
    }
}

# gain against frequency

test gain-rows-order {one row a frequency, one column a corner, tt slow fast} -setup {
    set folder [file join $scratch_root gain]
    set a [expr {$post::rf_available * 10.0}]
    write_conv_run $folder tt [list $a [expr {$a * 2}] [expr {$a * 4}]]
    write_conv_run $folder slow [list [expr {$a * 4}] $a [expr {$a * 2}]]
    write_conv_run $folder fast [list [expr {$a * 2}] [expr {$a * 4}] $a]
    set plots::out $folder
} -body {
    set rows [plots::gain_rows]
    lmap row $rows {lindex $row 0}
} -cleanup {
    set plots::out $cases
} -result {433 674 915}

test gain-rows-values {20, 26 and 32 dB land on their own corner and frequency} -setup {
    set plots::out [file join $scratch_root gain]
} -body {
    set values {}
    foreach row [plots::gain_rows] {
        lappend values {*}[lrange $row 1 end]
    }
    set values
} -cleanup {
    set plots::out $cases
} -match near -result {20 32.0412 26.0206 26.0206 20 32.0412 32.0412 26.0206 20}

test gain-rows-missing {a missing frequency fails} -setup {
    set folder [file join $scratch_root gain_missing]
    set a [expr {$post::rf_available * 10.0}]
    foreach corner {tt slow fast} {
        write_conv_run $folder $corner [list $a $a $a]
    }
    file delete [file join $folder conv_slow spec conv slow conv_674.txt]
    set plots::out $folder
} -body {
    plots::gain_rows
} -cleanup {
    set plots::out $cases
} -returnCodes error -match glob -result {*missing*conv_674.txt}

# s11

test s11-worse-state {the worse state at each frequency, lo_n high at 400 MHz} -body {
    lindex [plots::s11_curve tt] 1
} -match near -result {-18 -15 -12}

test s11-worse-state-other-order {lo_n high worse at the peak} -body {
    lindex [plots::s11_curve slow] 1
} -match near -result {-21 -17 -14}

test s11-rows {frequency in MHz, then tt and slow} -setup {
    set plots::corners {tt slow}
} -body {
    plots::s11_rows
} -cleanup {
    set plots::corners {tt slow fast}
} -result {{400.0 -18.0000 -21.0000} {500.0 -15.0000 -17.0000} {600.0 -12.0000 -14.0000}}

test s11-schematic-refused {a run of the schematic is not drawn as extracted} -body {
    plots::s11_curve fast
} -returnCodes error -match glob -result {*simulated from its schematic}

test s11-peak-disagrees {curves that miss the measured peak fail} -body {
    plots::s11_curve mismatch
} -returnCodes error -match glob -result {*peak at -12*measured -10*}

test s11-garbled {a garbled curve fails} -body {
    plots::s11_curve garbled
} -returnCodes error -match glob -result {*"abc" is not a number}

test s11-missing-state {a missing lo state fails} -body {
    plots::s11_curve missing
} -returnCodes error -match glob -result {*missing*s11_lo_0.txt}

test s11-no-run {a corner that was not run fails} -body {
    plots::s11_curve nowhere
} -returnCodes error -match glob -result {*no extracted hm_core*}

# noise

test noise-shares {contributions in order, with F - 1 and the noise figure} -body {
    plots::log_shares [plots::data_file noise tt command.log]
} -result {{1.0 0.02 0.01 0.1 0.05 0.12 0.15 0.001 0.002 0.1 0.3} 1.853 5.0}

test noise-sum-disagrees {parts that do not add up to F - 1 fail} -body {
    plots::log_shares [plots::data_file noise wrong command.log]
} -returnCodes error -match glob -result {*add up to 1.853*F - 1 = 2.153}

test noise-part-missing {a missing contribution fails} -body {
    plots::log_shares [plots::data_file noise missing command.log]
} -returnCodes error -match glob -result {*no f1_bleed}

test noise-run-logs {make plots' own run of each corner, hm_core extracted} -body {
    set plots::corners {tt wrong}
    set logs [plots::run_noise_logs]
    list [dict keys $logs] [string match */noise_wrong/spec/noise/wrong/command.log [dict get $logs wrong]]
} -cleanup {
    set plots::corners {tt slow fast}
} -result {{tt wrong} 1}

test noise-run-logs-missing {a corner that was not run fails} -body {
    set plots::corners {tt nowhere}
    plots::run_noise_logs
} -cleanup {
    set plots::corners {tt slow fast}
} -returnCodes error -match glob -result {*nowhere*no extracted hm_core*}

# the datasheet's fixture of a signoff run, whose F - 1 is 2.71616 at tt
set tables_logs {}
foreach corner {tt slow fast} {
    dict set tables_logs $corner [file join $root tests cases datasheet_tables spec noise $corner command.log]
}

test noise-rows-order {one column a corner in the order tt, slow, fast, whatever the order of the logs} -body {
    set reversed [dict create fast [dict get $tables_logs fast] slow [dict get $tables_logs slow] \
        tt [dict get $tables_logs tt]]
    lassign [plots::noise_rows $reversed] rows totals
    lassign [plots::noise_rows $tables_logs] same
    list [expr {$rows eq $same}] [lindex $rows 0 0] [lindex $rows 0 1] [dict keys $totals] \
        [string match "tt, F - 1 = 2.72, NF 5.70 dB" [dict get $totals tt]] \
        [expr {[lindex $rows 0 2] != [lindex $rows 0 1] && [lindex $rows 0 3] != [lindex $rows 0 1]}]
} -result {1 {"CS channel"} 1.77810 {tt slow fast} 1 1}

test noise-rows-missing {logs without the fast corner fail} -body {
    plots::noise_rows [dict remove $tables_logs fast]
} -returnCodes error -result {no noise log at fast}

# the last signoff run of the mixer as the datasheet reads it
proc mixer_fixture {{report 1}} {
    set folder [file join $::scratch_root mixer[incr ::mixer_fixtures]]
    file copy [file join $::cases .. datasheet_tables] $folder
    if {$report} {
        file mtime [file join $folder report.json] [clock scan "2026-12-25 09:00 UTC" -format "%Y-%m-%d %H:%M %Z"]
    } else {
        file delete [file join $folder report.json]
    }
    set datasheet::mixer $folder
    set datasheet::config tests/cases/datasheet_config.toml
    return $folder
}

test noise-mixer-run {the logs and label of the mixer's signoff run} -body {
    set folder [mixer_fixture]
    cd $root
    lassign [plots::mixer_noise] logs label
    list [expr {[dict get $logs slow] eq [file join $folder spec noise slow command.log]}] [dict keys $logs] $label
} -cleanup {
    set datasheet::mixer build/signoff/hurdle_mixer
    set datasheet::config signoff/hurdle_mixer.toml
} -result {1 {tt slow fast} {hm_core extracted, other blocks schematic, signoff run of 2026-12-25 09:00 UTC}}

test noise-mixer-no-report {a folder that signoff run did not leave fails} -body {
    mixer_fixture 0
    cd $root
    plots::mixer_noise
} -cleanup {
    set datasheet::mixer build/signoff/hurdle_mixer
    set datasheet::config signoff/hurdle_mixer.toml
} -returnCodes error -match glob -result {*holds no report.json, so it is not a signoff run}

# wake-up

test wake-marks {en_req at 100 ns, ready at 1.05 us, wake_us as printed} -body {
    lassign [plots::wake_marks tt] request ready wake
    list [expr {$request * 1e6}] [expr {$ready * 1e6}] $wake
} -match near -result {0.1 1.05 0.95}

test wake-never-ready {ready that never rises fails} -body {
    plots::wake_marks never
} -returnCodes error -match glob -result {*never crosses*}

# two-tone against level

set twotone_cases [file join $root tests cases plots_twotone]

# The model bench's runs and the sweep are copied so that they can be changed.
proc use_twotone {} {
    global twotone_cases scratch_root
    set folder [file join $scratch_root twotone]
    file delete -force $folder
    file copy $twotone_cases $folder
    set plots::model_runs {}
    foreach corner {tt slow fast} {
        dict set plots::model_runs $corner [file join $folder model_$corner]
    }
    set datasheet::sweep_folder [file join $folder sweep]
    return $folder
}

proc model_log {folder corner} {
    return [file join $folder model_$corner spec model $corner command.log]
}

proc drop_lines {path pattern} {
    set kept [lsearch -all -inline -not -glob [split [string trim [hm::read_text $path]] \n] $pattern]
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
}

proc add_line {path line} {
    set channel [open $path a]
    puts $channel $line
    close $channel
}

test twotone-model-levels {the transistors at each swept level, the model there and at -24 dBm} -setup {
    set folder [use_twotone]
} -body {
    plots::model_levels [model_log $folder tt]
} -result {{{-36 -17.2167 -92.0439 0} {-33 -14.2218 -82.5424 0} {-30 -11.2331 -72.7658 0}} {{-36 -17.5154 -90.9945} {-33 -14.5209 -82.0076} {-30 -11.5319 -73.0142} {-24 -5.61906 -50.5066}}}

test twotone-model-order {the levels run upwards whatever the order of the log} -setup {
    set folder [use_twotone]
    set path [model_log $folder fast]
    set lines [split [string trim [hm::read_text $path]] \n]
    set channel [open $path w]
    puts $channel [join [lreverse $lines] \n]
    close $channel
} -body {
    lmap level [lindex [plots::model_levels $path] 0] {lrange $level 0 2}
} -result {{-36 -19.0279 -82.1932} {-33 -16.0407 -75.1613} {-30 -13.0646 -67.2213}}

test twotone-model-withheld {a level that the bench withheld is marked, the others not} -setup {
    set folder [use_twotone]
    set path [model_log $folder slow]
    drop_lines $path transistor_iip3_m36_dbm*
    add_line $path "note: two-tone withheld: at -36 dBm the products lie 7.2 dB above the tones-off floor, under 10 dB"
} -body {
    lmap level [lindex [plots::model_levels $path] 0] {lindex $level 3}
} -result {1 0 0}

test twotone-model-no-iip3 {a level without its IIP3 or a note fails} -setup {
    set folder [use_twotone]
    set path [model_log $folder slow]
    drop_lines $path transistor_iip3_m33_dbm*
} -body {
    plots::model_levels $path
} -returnCodes error -match glob -result {*command.log: no transistor_iip3_m33_dbm, and no note withholds -33 dBm}

test twotone-model-no-strong {a log without the model's strong level fails} -setup {
    set folder [use_twotone]
    drop_lines [model_log $folder fast] model_im3_strong_dbv*
} -body {
    plots::model_levels [model_log $folder fast]
} -returnCodes error -match glob -result {*command.log: no model_im3_strong_dbv}

test twotone-model-no-model-level {a swept level that the model did not run fails} -setup {
    set folder [use_twotone]
    drop_lines [model_log $folder tt] model_tone_m33_dbv*
} -body {
    plots::model_levels [model_log $folder tt]
} -returnCodes error -match glob -result {*command.log: no model_tone_m33_dbv}

test twotone-model-old-figures {a log of the bench before the sweep, with no tagged level, fails} -setup {
    set folder [use_twotone]
    drop_lines [model_log $folder tt] transistor_tone_m*
} -body {
    plots::model_levels [model_log $folder tt]
} -returnCodes error -match glob -result {*command.log: no transistor tone at any level}

test twotone-model-garbled {a line that is not a figure fails} -setup {
    set folder [use_twotone]
    add_line [model_log $folder tt] "model: ngspice failed on the two-tone"
} -body {
    plots::model_levels [model_log $folder tt]
} -returnCodes error -match glob -result {*command.log:64: not a 'name = value' line: model: ngspice failed*}

test twotone-model-missing {a missing log fails} -setup {
    set folder [use_twotone]
    file delete [model_log $folder slow]
} -body {
    plots::model_levels [model_log $folder slow]
} -returnCodes error -match glob -result {*spec/model/slow/command.log: no such file}

test twotone-model-schematic {a run of hm_core's schematic is not drawn as extracted} -setup {
    set folder [use_twotone]
    file rename [file join $folder model_fast netlists hm_core.spice] [file join $folder model_fast netlists hm_core.schematic.spice]
} -body {
    plots::model_path fast
} -returnCodes error -result {model at fast: hm_core was simulated from its schematic}

test twotone-sweep-levels {the sweep's levels that ran, and those that failed or gave no line} -setup {
    use_twotone
} -body {
    lrange [plots::sweep_levels tt] 0 1
} -result {{{-42 -23.56 -110.7} {-39 -20.56 -101.69} {-36 -17.558 -92.689} {-30 -11.6 -74.15} {-24 -5.8692 -39.288}} {-33 -27}}

test twotone-sweep-none {a corner without a sweep log has no sweep} -setup {
    use_twotone
} -body {
    plots::sweep_levels fast
} -result {}

test twotone-sweep-garbled {a level's figures that cannot be read fail} -setup {
    set folder [use_twotone]
    set path [file join $folder sweep tt.log]
    set text [string map {im3_dbv=-74.15 im3_dbv=abc} [hm::read_text $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    plots::sweep_levels tt
} -returnCodes error -match glob -result {*tt.log: unreadable figures at -30 dBm: level_dbm=-30, tone_dbv=-11.6, im3_dbv=abc*}

test twotone-sweep-no-run-line {a sweep log without its run line fails} -setup {
    set folder [use_twotone]
    drop_lines [file join $folder sweep tt.log] run:*
} -body {
    plots::sweep_levels tt
} -returnCodes error -match glob -result {*tt.log: no run line with the sweep's levels}

test twotone-sweep-bad-level {a run line with a level that is not a number fails} -setup {
    set folder [use_twotone]
    set path [file join $folder sweep tt.log]
    set text [string map {level_dbm=-42,-39 level_dbm=-42,x39} [hm::read_text $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    plots::sweep_levels tt
} -returnCodes error -match glob -result {*tt.log: "x39" is not a level}

test twotone-sweep-schematic {a sweep of hm_core's schematic is refused} -setup {
    set folder [use_twotone]
    file rename [file join $folder sweep tt netlists hm_core.spice] [file join $folder sweep tt netlists hm_core.schematic.spice]
} -body {
    plots::sweep_levels tt
} -returnCodes error -result {make twotone at tt: hm_core was simulated from its schematic}

# 2026-12-23 22:52 and 22:53 UTC
test twotone-data {data files a corner and run lines that name the runs} -setup {
    set folder [use_twotone]
    file mtime [model_log $folder tt] 1798066380
    file mtime [model_log $folder slow] 1798066320
    file mtime [model_log $folder fast] 1798066380
    file mtime [file join $folder sweep tt.log] 1798066320
    set data [file join $scratch_root twotone_data]
    file delete -force $data
} -body {
    set twotone [plots::twotone_data $data]
    list [dict get $twotone sweep_corners] [split [dict get $twotone run] \n] [lsort [glob -tails -directory $data *]] \
        [lindex [split [hm::read_text [file join $data twotone_fast_model.dat]] \n] end-1]
} -result {tt {{transistors and model: model bench by signoff sim at tt, slow and fast, 2026-12-23 22:52 to 22:53 UTC} {transistors: make twotone, tt 2026-12-23 22:52 UTC, failed at -33, -27 dBm} {hm_core extracted, other blocks schematic, written by plots.tcl twotone}} {twotone_fast_model.dat twotone_fast_transistors.dat twotone_slow_model.dat twotone_slow_transistors.dat twotone_tt_model.dat twotone_tt_sweep.dat twotone_tt_transistors.dat} {-24 -7.61326 -46.4896}}

test twotone-data-signoff-run {the last signoff run by default, named with its date} -setup {
    use_twotone
    set plots::model_runs {}
    set saved_mixer $datasheet::mixer
    set saved_config $datasheet::config
    set datasheet::mixer [file join $scratch_root twotone model_tt]
    set datasheet::config signoff/hurdle_mixer.toml
    set channel [open [file join $datasheet::mixer report.json] w]
    puts $channel {{"verdict": "PASS"}}
    close $channel
    file mtime [file join $datasheet::mixer report.json] 1798066380
} -body {
    list [plots::model_run] [plots::model_path tt]
} -cleanup {
    set datasheet::mixer $saved_mixer
    set datasheet::config $saved_config
} -match glob -result {{of signoff run signoff/hurdle_mixer.toml, 2026-12-23 22:53 UTC} */model_tt/spec/model/tt/command.log}

test twotone-data-some-corners {signoff sim runs given at only some corners fail} -setup {
    use_twotone
    dict unset plots::model_runs slow
} -body {
    plots::model_run
} -returnCodes error -result {signoff sim runs of the model bench given at tt, fast, not at every corner}

test twotone-day-span {one time, one day and two days} -body {
    list [plots::day_span {{2026-12-23 22:52 UTC} {2026-12-23 22:52 UTC}}] \
        [plots::day_span {{2026-12-23 22:53 UTC} {2026-12-23 22:52 UTC}}] \
        [plots::day_span {{2026-12-24 00:10 UTC} {2026-12-23 22:52 UTC}}]
} -result {{2026-12-23 22:52 UTC} {2026-12-23 22:52 to 22:53 UTC} {2026-12-23 22:52 UTC to 2026-12-24 00:10 UTC}}

test steps-model-corner {a run given at an unknown corner fails} -body {
    exec [info nameofexecutable] [file join $root scripts plots.tcl] twotone --model typical=build/x
} -returnCodes error -match glob -result {*--model takes CORNER=FOLDER with a corner of tt, slow, fast, not "typical=build/x"*}

test steps-unknown {an unknown step fails} -body {
    exec [info nameofexecutable] [file join $root scripts plots.tcl] print
} -returnCodes error -match glob -result {*unknown step "print"*}

file delete -force $scratch_root
cleanupTests
