package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 tests
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases]
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet-test-[pid]]
file mkdir $scratch_root

# 2026-12-23 07:53:00 UTC and 09:10:00 UTC
set run_time 1798012380
set sim_time 1798017000

# The run folders are copied so that their times can be set.
proc use_cases {} {
    global cases scratch_root run_time sim_time
    set folder [file join $scratch_root runs]
    file delete -force $folder
    file mkdir $folder
    foreach name {datasheet_mixer datasheet_core datasheet_schematic_tt datasheet_schematic_slow datasheet_schematic_fast} {
        file copy [file join $cases $name] $folder
    }
    file mtime [file join $folder datasheet_mixer report.json] $run_time
    file mtime [file join $folder datasheet_core report.json] $run_time
    foreach corner {tt slow fast} {
        file mtime [file join $folder datasheet_schematic_$corner spec values.csv] $sim_time
    }
    set datasheet::mixer [file join $folder datasheet_mixer]
    set datasheet::core [file join $folder datasheet_core]
    set datasheet::schematic_prefix [file join $folder datasheet_schematic_]
    set datasheet::config tests/cases/datasheet_config.toml
    set datasheet::limits tests/cases/datasheet_limits.toml
    set datasheet::core_config tests/cases/datasheet_core_config.toml
    set datasheet::core_limits tests/cases/datasheet_core_limits.toml
    return $folder
}

proc spec_of {name} {
    foreach spec [dict get [datasheet::read_toml [file join $::cases datasheet_limits.toml]] spec] {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "no row $name"
}

proc document_lines {} {
    set saved [pwd]
    cd $::root
    try {
        return [split [datasheet::document] \n]
    } finally {
        cd $saved
    }
}

proc sample {value number} {
    return [dict create corner tt sample $number at "" value $value unit dB netlist schematic]
}

# toml

test toml-tables {arrays of tables, a table, comments and inline tables} -body {
    set limits [datasheet::read_toml [file join $cases datasheet_limits.toml]]
    list [dict get $limits kind] [llength [dict get $limits corner]] [llength [dict get $limits spec]] \
        [dict get $limits models no_liberty] [dict get [lindex [dict get $limits corner] 1] params]
} -result {models 3 9 {a note with # inside, and a comma} {dvdd 1.7}}

test toml-values {strings with quotes, arrays, booleans and inline tables} -body {
    list [dict get [spec_of s11] about] [dict get [spec_of power] corners] \
        [dict get [spec_of nf_typical] stretch] [dict get [spec_of headroom_hot] at] [dict get [spec_of s11] max]
} -result {{highest input reflection, "core extracted"} tt 1 {temp 85 vdd 1.7} -10}

test toml-string-cell {a cell given as one string} -body {
    set config [datasheet::read_toml [file join $cases datasheet_core_config.toml]]
    dict get [dict get [datasheet::bench_table $config] nodecap] cell
} -result hm_core

test toml-garbled {a key without a value fails} -body {
    datasheet::read_toml [file join $cases datasheet_garbled.toml]
} -returnCodes error -match glob -result {*datasheet_garbled.toml:2: not a toml line*}

test toml-unterminated {an unterminated string fails} -body {
    datasheet::read_toml [file join $cases datasheet_unterminated.toml]
} -returnCodes error -match glob -result {*unterminated string*}

test toml-missing {a missing file fails} -body {
    datasheet::read_toml [file join $cases datasheet_nowhere.toml]
} -returnCodes error -match glob -result {*no such file}

# values.csv

test values-read {samples and conditions keep their place} -body {
    set values [datasheet::read_values [file join $cases datasheet_mixer spec values.csv]]
    list [llength [dict get $values conv_gain]] [dict get [lindex [dict get $values gain_mismatch] 1] sample] \
        [dict get [lindex [dict get $values headroom_hot] 0] corner] [dict get [lindex [dict get $values headroom_hot] 0] at]
} -result {3 2 slow {temp=85 vdd=1.7}}

test values-missing {a missing file fails} -body {
    datasheet::read_values [file join $cases datasheet_nowhere.csv]
} -returnCodes error -match glob -result {*no such file}

test values-garbled {a line of four fields fails} -body {
    datasheet::read_values [file join $cases datasheet_garbled.csv]
} -returnCodes error -match glob -result {*datasheet_garbled.csv:2: 4 fields where 5 were expected}

test values-not-a-number {a value that is not a number fails} -body {
    datasheet::read_values [file join $cases datasheet_not_a_number.csv]
} -returnCodes error -match glob -result {*:2: "nan" is not a number}

test values-header {another header fails} -body {
    datasheet::read_values [file join $cases datasheet_header.csv]
} -returnCodes error -match glob -result {*:1: header "row,place,value,unit"*}

test values-place {an unreadable place fails} -body {
    datasheet::read_values [file join $cases datasheet_place.csv]
} -returnCodes error -match glob -result {unreadable place "tt sample"}

test values-empty {a header alone fails} -body {
    datasheet::read_values [file join $cases datasheet_empty.csv]
} -returnCodes error -match glob -result {*no values}

# worst sample

test worst-lower-limit {the lowest for a lower limit, in both orders} -body {
    set spec [spec_of gain_mismatch]
    list [dict get [datasheet::worst $spec [list [sample 28.4 1] [sample 28.0 2]]] sample] \
        [dict get [datasheet::worst $spec [list [sample 28.0 1] [sample 28.4 2]]] sample]
} -result {2 1}

test worst-upper-limit {the highest for an upper limit, in both orders} -body {
    set spec [spec_of nf_mismatch]
    list [dict get [datasheet::worst $spec [list [sample 5.6 1] [sample 5.8 2]]] sample] \
        [dict get [datasheet::worst $spec [list [sample 5.8 1] [sample 5.6 2]]] sample]
} -result {2 1}

test worst-statistic {a row judged on a statistic has no worst sample} -body {
    datasheet::worst [dict merge [spec_of nf_mismatch] {statistic mean}] [list [sample 5.6 1]]
} -returnCodes error -match glob -result {*statistic mean*}

# numbers and dates

test number-formats {two decimals from 1, one from 100, three digits below 1} -body {
    lmap value {28.4242 -14.8003 350.4 0.113996 0.0194271 0 3 -0.5} {datasheet::number $value}
} -result {28.42 -14.80 350.4 0.114 0.0194 0 3 -0.5}

test date-from-file {the date is the file's, in UTC} -setup {
    set path [file join $scratch_root stamp]
    close [open $path w]
    file mtime $path $run_time
} -body {
    datasheet::file_date $path
} -result {2026-12-23 07:53 UTC}

test date-no-report {a folder that signoff run did not leave fails} -body {
    datasheet::run_date [file join $cases datasheet_schematic_tt]
} -returnCodes error -match glob -result {*no report.json*}

# table lines

test line-rf-rows {the extracted core and the schematic, one line each} -setup {
    use_cases
} -body {
    lsearch -all -inline -glob [document_lines] {   "conv_gain",*}
} -result [list \
    {   "conv_gain","conversion gain, lowest of 433, 674 and 915 MHz RF","28.42","30.05","26.58",">= 14","dB","hm_core extracted, other blocks schematic","signoff run tests/cases/datasheet_config.toml, 2026-12-23 07:53 UTC"} \
    {   "conv_gain","conversion gain, lowest of 433, 674 and 915 MHz RF","28.90","30.50","27.10",">= 14","dB","schematic","signoff sim tests/cases/datasheet_config.toml conv s11 noise --schematic, one run a corner, 2026-12-23"}]

test line-not-measured {a corner without a value reads not measured} -setup {
    use_cases
} -body {
    lindex [lsearch -all -inline -glob [document_lines] {   "s11",*}] 0
} -result {   "s11","highest input reflection, ""core extracted""","-14.80","not measured","-14.24","<= -10","dB","hm_core extracted, other blocks schematic","signoff run tests/cases/datasheet_config.toml, 2026-12-23 07:53 UTC"}

test line-model {a model row that was not run} -setup {
    use_cases
} -body {
    lsearch -inline -glob [document_lines] {   "iip3",*}
} -result {   "iip3","IIP3 of the model","not measured","not measured","not measured",">= -10","dBm","model","signoff run tests/cases/datasheet_config.toml, 2026-12-23 07:53 UTC"}

test line-mismatch {sample count and worst sample, typical corner only} -setup {
    use_cases
} -body {
    lmap line [lsearch -all -inline -glob [document_lines] {   "*_mismatch",*}] {
        lrange [csv::split [string trim $line]] 2 4
    }
} -result {{{28.05, worst of 3 samples (sample 2)} {not specified} {not specified}} {{5.74, worst of 3 of 4 samples (sample 2)} {not specified} {not specified}}}

test line-stretch {a stretch row is marked, and its schematic line too} -setup {
    use_cases
} -body {
    lmap line [lsearch -all -inline -glob [document_lines] {   "nf_typical*}] {
        lrange [csv::split [string trim $line]] 0 2
    }
} -result {{{nf_typical (stretch)} {noise-figure estimate, typical corner} 5.70} {{nf_typical (stretch)} {noise-figure estimate, typical corner} 5.61}}

test line-headroom-schematic {a command bench without hm_core in its cells reads the schematic} -setup {
    use_cases
} -body {
    lsearch -inline -glob [document_lines] {   "headroom_hot",*}
} -result {   "headroom_hot","V_DS - V_DSsat of the common-gate device at 85 C and 1.7 V (at temp = 85, vdd = 1.7)","not specified","0.216","not specified",">= 0.15","V","schematic","signoff run tests/cases/datasheet_config.toml, 2026-12-23 07:53 UTC"}

test line-config-row {a row of the project's own configuration is read too} -setup {
    use_cases
} -body {
    set lines [lsearch -all -inline -glob [document_lines] {   "*","*}]
    lsearch -inline -glob $lines {   "headroom_cs",*}
} -result {   "headroom_cs","V_DS - V_DSsat of the common-source device","0.865","not measured","not measured",">= 0.15","V","schematic","signoff run tests/cases/datasheet_config.toml, 2026-12-23 07:53 UTC"}

test line-nulled {the nulled estimate beside nf_dsb, not measured where no log is} -setup {
    use_cases
} -body {
    lmap line [lsearch -all -inline -glob [document_lines] {   "nf_dsb, CS path nulled",*}] {
        lrange [csv::split [string trim $line]] 2 7
    }
} -result {{11.85 10.20 {not measured} none dB {hm_core extracted, other blocks schematic}} {11.70 10.10 12.50 none dB schematic}}

test line-core {the core's own rows, nodecap read from the extracted netlist} -setup {
    use_cases
} -body {
    lsearch -all -inline -glob [document_lines] {*"signoff run tests/cases/datasheet_core_config.toml,*}
} -result [list \
    {   "core_s11","S11 with hm_core extracted","-14.80","not measured","not measured","<= -10","dB","hm_core extracted, other blocks schematic","signoff run tests/cases/datasheet_core_config.toml, 2026-12-23 07:53 UTC"} \
    {   "cap_input","extracted capacitance of rf_in","350.4","not specified","not specified","<= 700","fF","hm_core extracted","signoff run tests/cases/datasheet_core_config.toml, 2026-12-23 07:53 UTC"}]

test document-first-line {a comment that names the runs and forbids editing} -setup {
    set folder [use_cases]
} -body {
    set first [lindex [document_lines] 0]
    list [string match ".. Generated by make datasheet from *" $first] [string match "*Do not edit*" $first] \
        [string match "*datasheet_mixer (2026-12-23 07:53 UTC)*" $first]
} -result {1 1 1}

test document-schematic-times {each schematic run with its file time} -setup {
    use_cases
} -body {
    lsearch -all -inline -glob [document_lines] {   "signoff sim*}
} -result [list \
    {   "signoff sim tests/cases/datasheet_config.toml conv s11 noise --schematic --corner tt --samples 0","2026-12-23 09:10 UTC"} \
    {   "signoff sim tests/cases/datasheet_config.toml conv s11 noise --schematic --corner slow --samples 0","2026-12-23 09:10 UTC"} \
    {   "signoff sim tests/cases/datasheet_config.toml conv s11 noise --schematic --corner fast --samples 0","2026-12-23 09:10 UTC"}]

test document-missing-run {a missing schematic run fails} -setup {
    set folder [use_cases]
    file delete -force [file join $folder datasheet_schematic_slow spec values.csv]
} -body {
    document_lines
} -returnCodes error -match glob -result {*datasheet_schematic_slow/spec/values.csv: no such file}

test document-extracted-as-schematic {an extracted run in place of the schematic one fails} -setup {
    set folder [use_cases]
    file rename [file join $folder datasheet_schematic_fast netlists hm_core.schematic.spice] \
        [file join $folder datasheet_schematic_fast netlists hm_core.spice]
} -body {
    document_lines
} -returnCodes error -match glob -result {*datasheet_schematic_fast: hm_core was simulated extracted*}

test document-unknown-row {a value of a row that the limits lack fails} -setup {
    set folder [use_cases]
    set channel [open [file join $folder datasheet_mixer spec values.csv] a]
    puts $channel "old_row,tt,1.0,dB,schematic"
    close $channel
} -body {
    document_lines
} -returnCodes error -match glob -result {*values of old_row, which the limits do not hold}

test document-unit {a value in another unit fails} -setup {
    set folder [use_cases]
    set channel [open [file join $folder datasheet_mixer spec values.csv] a]
    puts $channel "iip3,tt,-5,dBW,schematic"
    close $channel
} -body {
    document_lines
} -returnCodes error -result {row iip3: unit dBW where dBm was expected}

file delete -force $scratch_root
cleanupTests
