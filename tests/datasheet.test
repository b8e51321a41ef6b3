package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 tests
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases]
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet-test-[pid]]
file mkdir $scratch_root

# 2026-12-23 07:53:00 UTC, 09:10:00 UTC and 06:00:00 UTC
set run_time 1798012380
set sim_time 1798017000
set leaf_time 1798005600

# The run folders are copied so that their times can be set.
proc use_cases {} {
    global cases scratch_root run_time sim_time leaf_time
    set folder [file join $scratch_root runs]
    file delete -force $folder
    file mkdir $folder
    foreach name {datasheet_mixer datasheet_core datasheet_bleed datasheet_tia datasheet_bias
            datasheet_schematic_tt datasheet_schematic_slow datasheet_schematic_fast} {
        file copy [file join $cases $name] $folder
    }
    file mtime [file join $folder datasheet_mixer report.json] $run_time
    file mtime [file join $folder datasheet_core report.json] $run_time
    foreach leaf {bleed tia bias} {
        file mtime [file join $folder datasheet_$leaf report.json] $leaf_time
    }
    foreach corner {tt slow fast} {
        file mtime [file join $folder datasheet_schematic_$corner spec values.csv] $sim_time
    }
    set datasheet::mixer [file join $folder datasheet_mixer]
    set datasheet::schematic_prefix [file join $folder datasheet_schematic_]
    set datasheet::config tests/cases/datasheet_config.toml
    set datasheet::limits tests/cases/datasheet_limits.toml
    set datasheet::leaves [list \
        hm_core tests/cases/datasheet_core_config.toml tests/cases/datasheet_core_limits.toml \
            [file join $folder datasheet_core] \
        hm_bleed tests/cases/datasheet_bleed_config.toml tests/cases/datasheet_leaf_limits.toml \
            [file join $folder datasheet_bleed] \
        hm_tia tests/cases/datasheet_tia_config.toml tests/cases/datasheet_leaf_limits.toml \
            [file join $folder datasheet_tia] \
        hm_bias tests/cases/datasheet_bias_config.toml tests/cases/datasheet_leaf_limits.toml \
            [file join $folder datasheet_bias]]
    return $folder
}

# named cells of a run folder made extracted
proc extract {folder args} {
    foreach cell $args {
        file rename [file join $folder netlists $cell.schematic.spice] [file join $folder netlists $cell.spice]
    }
}

proc spec_of {name} {
    foreach spec [dict get [toml::read [file join $::cases datasheet_limits.toml]] spec] {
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

proc append_line {path line} {
    set channel [open $path a]
    puts $channel $line
    close $channel
}

proc sample {value number} {
    return [dict create corner tt sample $number at "" value $value unit dB netlist schematic]
}

# toml

test toml-tables {arrays of tables, a table, comments and inline tables} -body {
    set limits [toml::read [file join $cases datasheet_limits.toml]]
    list [dict get $limits kind] [llength [dict get $limits corner]] [llength [dict get $limits spec]] \
        [dict get $limits models no_liberty] [dict get [lindex [dict get $limits corner] 1] params]
} -result {models 3 9 {a note with # inside, and a comma} {dvdd 1.7}}

test toml-values {strings with quotes, arrays, booleans and inline tables} -body {
    list [dict get [spec_of s11] about] [dict get [spec_of power] corners] \
        [dict get [spec_of nf_typical] stretch] [dict get [spec_of headroom_hot] at] [dict get [spec_of s11] max]
} -result {{highest input reflection, "core extracted"} tt 1 {temp 85 vdd 1.7} -10}

test toml-string-cell {a cell given as one string} -body {
    set config [toml::read [file join $cases datasheet_core_config.toml]]
    dict get [dict get [datasheet::bench_table $config] nodecap] cell
} -result hm_core

test toml-garbled {a key without a value fails} -body {
    toml::read [file join $cases datasheet_garbled.toml]
} -returnCodes error -match glob -result {*datasheet_garbled.toml:2: not a toml line*}

test toml-unterminated {an unterminated string fails} -body {
    toml::read [file join $cases datasheet_unterminated.toml]
} -returnCodes error -match glob -result {*unterminated string*}

test toml-missing {a missing file fails} -body {
    toml::read [file join $cases datasheet_nowhere.toml]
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

# netlists of a run

set blocks [datasheet::library_cells [toml::read [file join $cases datasheet_config.toml]] datasheet_config.toml]

# a run folder holding only netlists, each cell extracted or schematic
proc netlist_folder {states} {
    set folder [file join $::scratch_root netlists_run]
    file delete -force $folder
    file mkdir [file join $folder netlists]
    foreach {cell state} $states {
        set name [expr {$state eq "extracted" ? "$cell.spice" : "$cell.schematic.spice"}]
        close [open [file join $folder netlists $name] w]
    }
    return $folder
}

proc folder_label {states {cells ""}} {
    set folder [netlist_folder $states]
    datasheet::netlist_label [datasheet::netlist_states $folder [expr {$cells eq "" ? $::blocks : $cells}]]
}

test netlists-library-order {the cells are read in the order of the mixer's library} -body {
    set blocks
} -result {hm_core hm_bleed hm_tia hm_bias}

test netlists-every-block {every block extracted} -body {
    folder_label {hm_bias extracted hm_bleed extracted hm_core extracted hm_tia extracted}
} -result {every block extracted}

test netlists-core-alone {the core alone extracted keeps the label of the older runs} -body {
    folder_label {hm_bias schematic hm_bleed schematic hm_core extracted hm_tia schematic}
} -result {hm_core extracted, other blocks schematic}

test netlists-two-blocks {two blocks extracted are named in library order, then the rest} -body {
    set states {hm_bias extracted hm_bleed schematic hm_core schematic hm_tia extracted}
    list [folder_label $states] [folder_label $states {hm_bias hm_tia hm_bleed hm_core}]
} -result {{hm_tia, hm_bias extracted, hm_core, hm_bleed schematic} {hm_bias, hm_tia extracted, hm_bleed, hm_core schematic}}

test netlists-three-blocks {every block but hm_tia extracted} -body {
    folder_label {hm_bias extracted hm_bleed extracted hm_core extracted hm_tia schematic}
} -result {hm_core, hm_bleed, hm_bias extracted, hm_tia schematic}

test netlists-no-block {no block extracted reads schematic} -body {
    folder_label {hm_bias schematic hm_bleed schematic hm_core schematic hm_tia schematic}
} -result schematic

test netlists-neither {a cell with neither netlist fails, naming the folder and the cell} -body {
    folder_label {hm_bias extracted hm_bleed extracted hm_core extracted}
} -returnCodes error -match glob -result {*/netlists_run: netlists holds neither hm_tia.spice nor hm_tia.schematic.spice}

test netlists-both {a cell with both netlists fails, naming the folder and the cell} -setup {
    set folder [netlist_folder {hm_bias schematic hm_bleed extracted hm_core extracted hm_tia schematic}]
    close [open [file join $folder netlists hm_bleed.schematic.spice] w]
} -body {
    datasheet::netlist_states $folder $blocks
} -returnCodes error -match glob -result {*/netlists_run: netlists holds both hm_bleed.spice and hm_bleed.schematic.spice}

test netlists-outside-library {blocks outside a leaf's library are schematics} -body {
    set folder [netlist_folder {hm_tia extracted}]
    datasheet::netlist_label [datasheet::block_states [datasheet::netlist_states $folder hm_tia] $blocks]
} -result {hm_tia extracted, hm_core, hm_bleed, hm_bias schematic}

test netlists-no-library {a configuration without library cells fails} -body {
    datasheet::library_cells [toml::read [file join $cases datasheet_limits.toml]] datasheet_limits.toml
} -returnCodes error -result {datasheet_limits.toml: no [library] cells}

test netlists-core-for-plots {hm_core alone, in a run holding no other block} -body {
    list [datasheet::hm_core_extracted [netlist_folder {hm_core extracted}]] \
        [datasheet::hm_core_extracted [netlist_folder {hm_core schematic}]]
} -result {1 0}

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

test line-every-block {every block extracted, headroom and the model as before} -setup {
    set folder [use_cases]
    extract [file join $folder datasheet_mixer] hm_bleed hm_tia hm_bias
} -body {
    set lines [document_lines]
    lmap name {conv_gain "nf_dsb, CS path nulled" headroom_hot iip3} {
        lindex [csv::split [string trim [lsearch -inline -glob $lines "   \"$name\",*"]]] 7
    }
} -result {{every block extracted} {every block extracted} schematic model}

test line-named-blocks {the mixer's drawn blocks named, hm_tia as schematic} -setup {
    set folder [use_cases]
    extract [file join $folder datasheet_mixer] hm_bleed hm_bias
} -body {
    lsearch -inline -glob [document_lines] {   "power",*}
} -result {   "power","active supply power","19.19","not specified","not specified","<= 25","mW","hm_core, hm_bleed, hm_bias extracted, hm_tia schematic","signoff run tests/cases/datasheet_config.toml, 2026-12-23 07:53 UTC"}

test line-mixer-neither {a mixer run without one block's netlist fails} -setup {
    set folder [use_cases]
    file delete [file join $folder datasheet_mixer netlists hm_bias.schematic.spice]
} -body {
    document_lines
} -returnCodes error -match glob -result {*datasheet_mixer: netlists holds neither hm_bias.spice nor hm_bias.schematic.spice}

test document-leaf-tables {one table a leaf, in the order of the leaves, between the mixer's and the runs} -setup {
    use_cases
} -body {
    lmap line [lsearch -all -inline -glob [document_lines] {.. csv-table:: *}] {string range $line 15 end}
} -result {Corners {Electrical characteristics of hurdle_mixer} {hm_core alone, with the other blocks as schematics} {hm_bleed alone, with the other blocks as schematics} {hm_tia alone, with the other blocks as schematics} {hm_bias alone, with the other blocks as schematics} {Schematic runs, one a corner}}

test line-leaves {each leaf's row, its own block named extracted, from its own run} -setup {
    use_cases
} -body {
    lsearch -all -inline -glob [document_lines] {*"signoff run tests/cases/datasheet_b*_config.toml,*}
} -result [list \
    {   "bleed_match","CS bleed over 24 replica fingers, hm_bleed extracted","1.00","0.992","1.01",">= 0.97, <= 1.03","-","hm_bleed extracted, hm_core, hm_tia, hm_bias schematic","signoff run tests/cases/datasheet_bleed_config.toml, 2026-12-23 06:00 UTC"} \
    {   "vcm","common-mode reference, hm_bias extracted","0.502","0.496","0.507",">= 0.45, <= 0.55","V","hm_bias extracted, hm_core, hm_bleed, hm_tia schematic","signoff run tests/cases/datasheet_bias_config.toml, 2026-12-23 06:00 UTC"}]

test line-leaf-schematic {a leaf run of the block's schematic says so, and the other leaves keep theirs} -setup {
    set folder [use_cases]
    set netlists [file join $folder datasheet_tia netlists]
    file rename [file join $netlists hm_tia.spice] [file join $netlists hm_tia.schematic.spice]
} -body {
    lmap line [lsearch -all -inline -glob [document_lines] {   "*","signoff run tests/cases/datasheet_*_config.toml,*}] {
        lindex [csv::split [string trim $line]] 7
    }
} -result {{hm_core extracted, other blocks schematic} {hm_core extracted} {hm_bleed extracted, hm_core, hm_tia, hm_bias schematic} schematic {hm_bias extracted, hm_core, hm_bleed, hm_tia schematic}}

test line-leaf-core-schematic {the core's run of its schematic reads schematic, nodecap too} -setup {
    set folder [use_cases]
    set netlists [file join $folder datasheet_core netlists]
    file rename [file join $netlists hm_core.spice] [file join $netlists hm_core.schematic.spice]
} -body {
    lmap line [lsearch -all -inline -glob [document_lines] {*"signoff run tests/cases/datasheet_core_config.toml,*}] {
        lindex [csv::split [string trim $line]] 7
    }
} -result {schematic schematic}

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

test document-every-run {the first line names every run folder, the signoff runs with their dates} -setup {
    set folder [use_cases]
} -body {
    lindex [document_lines] 0
} -result ".. Generated by make datasheet from the runs in [file join $scratch_root runs datasheet_mixer] (2026-12-23 07:53 UTC),\
 [file join $scratch_root runs datasheet_core] (2026-12-23 07:53 UTC),\
 [file join $scratch_root runs datasheet_bleed] (2026-12-23 06:00 UTC),\
 [file join $scratch_root runs datasheet_tia] (2026-12-23 06:00 UTC),\
 [file join $scratch_root runs datasheet_bias] (2026-12-23 06:00 UTC),\
 [file join $scratch_root runs datasheet_schematic_tt], [file join $scratch_root runs datasheet_schematic_slow],\
 [file join $scratch_root runs datasheet_schematic_fast]. Do not edit; run make datasheet again."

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

test document-schematic-leaf-extracted {a schematic run with a leaf extracted fails} -setup {
    set folder [use_cases]
    extract [file join $folder datasheet_schematic_slow] hm_tia
} -body {
    document_lines
} -returnCodes error -match glob -result {*datasheet_schematic_slow: hm_tia was simulated extracted, not from its schematic}

test document-leaf-missing {a leaf's run folder that is missing fails} -setup {
    set folder [use_cases]
    file delete -force [file join $folder datasheet_tia]
} -body {
    document_lines
} -returnCodes error -match glob -result {*datasheet_tia: no such folder, where the signoff run of tests/cases/datasheet_tia_config.toml was expected}

test document-leaf-no-values {a leaf's run without its values fails} -setup {
    set folder [use_cases]
    file delete [file join $folder datasheet_bleed spec values.csv]
} -body {
    document_lines
} -returnCodes error -match glob -result {*datasheet_bleed/spec/values.csv: no such file}

test document-leaf-garbled {a leaf's garbled values fail} -setup {
    set folder [use_cases]
    append_line [file join $folder datasheet_bias spec values.csv] "vcm,fast,0.50712"
} -body {
    document_lines
} -returnCodes error -match glob -result {*datasheet_bias/spec/values.csv:5: 3 fields where 5 were expected}

test document-leaf-other-row {a leaf's run holding another leaf's row fails} -setup {
    set folder [use_cases]
    append_line [file join $folder datasheet_tia spec values.csv] "vcm,tt,0.50174,V,layout"
} -body {
    document_lines
} -returnCodes error -match glob -result {*datasheet_tia: values of vcm, which the limits do not hold}

test document-leaf-no-report {a leaf's folder that signoff run did not leave fails} -setup {
    set folder [use_cases]
    file delete [file join $folder datasheet_bias report.json]
} -body {
    document_lines
} -returnCodes error -match glob -result {*datasheet_bias holds no report.json*}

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

# tables of the benches' own figures

proc use_tables {} {
    global cases scratch_root run_time
    set folder [file join $scratch_root tables]
    file delete -force $folder
    file copy [file join $cases datasheet_tables] $folder
    file mtime [file join $folder report.json] $run_time
    set datasheet::mixer $folder
    set datasheet::config tests/cases/datasheet_config.toml
    set sweep [file join $scratch_root sweep]
    file delete -force $sweep
    file copy [file join $cases datasheet_sweep] $sweep
    set datasheet::sweep_folder $sweep
    return $folder
}

proc text_of {name} {
    set saved [pwd]
    cd $::root
    try {
        return [dict get [datasheet::tables] [file join $datasheet::tables_folder ${name}_table.rst]]
    } finally {
        cd $saved
    }
}

proc text_lines {name pattern} {
    return [lsearch -all -inline -glob [split [text_of $name] \n] $pattern]
}

proc fields {lines first last} {
    return [lmap line $lines {lrange [csv::split [string trim $line]] $first $last}]
}

set extracted {hm_core extracted, other blocks schematic}

test tables-noise {the three noise figures at every corner, the null labelled} -setup {
    use_tables
} -body {
    text_lines noise {   "Noise figure*}
} -result [list \
    "   \"Noise figure at 915 MHz\",\"noise.nf_dsb_915_db\",\"5.70\",\"4.91\",\"6.42\",\"dB\",\"$extracted\"" \
    "   \"Noise figure at 915 MHz, CS path nulled\",\"noise.nf_dsb_915_nulled_db\",\"11.85\",\"10.91\",\"12.75\",\"dB\",\"$extracted\"" \
    "   \"Noise figure at 433 MHz\",\"noise.nf_dsb_433_db\",\"6.18\",\"5.40\",\"6.91\",\"dB\",\"$extracted\""]

test tables-contributions {every contribution to F - 1 and their sum, in the bench's order} -setup {
    use_tables
} -body {
    fields [text_lines noise {   "*","noise.f*}] 0 4
} -result {{{CS channel} noise.f1_cs_channel 1.78 1.46 2.11} {{CG residue} noise.f1_cg 0.0248 0.00891 0.0502} {Quad noise.f1_quad 0.0156 0.0101 0.0215} {R_B noise.f1_r_b 0.131 0.0919 0.179} {R_G noise.f1_r_g 0.0504 0.0324 0.079} {R_L noise.f1_r_l 0.123 0.0751 0.181} {{Bleed sources} noise.f1_bleed 0.146 0.1 0.155} {Bias noise.f1_bias 0.000776 0.000424 0.00155} {{Other front end} noise.f1_other 0.00221 0.00168 0.00255} {R_F noise.f1_tia_feedback 0.115 0.0706 0.172} {{TIA amplifier} noise.f1_tia_amplifier 0.329 0.248 0.441} {{Sum, F - 1} noise.f_minus_1 2.72 2.10 3.39}}

test tables-noise-labels {the run, the frozen quad and the null's lost signal are named} -setup {
    use_tables
} -body {
    set text [text_of noise]
    list [string match "*\nFrom signoff run tests/cases/datasheet_config.toml, 2026-12-23 07:53 UTC.\n*" $text] \
        [regexp -all {\.\. csv-table:: [^\n]*\.noise with the quad frozen} $text] \
        [string match "*CS path nulled*about 7 dB*" $text] \
        [string match ".. Generated by make datasheet from the run in *tables (2026-12-23 07:53 UTC). Do not edit;*" $text]
} -result {1 2 1 1}

test tables-noise-schematic {a run with the core's schematic says so} -setup {
    set folder [use_tables]
    file rename [file join $folder netlists hm_core.spice] [file join $folder netlists hm_core.schematic.spice]
} -body {
    lsort -unique [lmap line [text_lines noise {   "*}] {lindex [csv::split [string trim $line]] end}]
} -result schematic

test tables-every-block {a run with every block extracted says so} -setup {
    extract [use_tables] hm_bleed hm_tia hm_bias
} -body {
    lsort -unique [lmap line [text_lines noise {   "*}] {lindex [csv::split [string trim $line]] end}]
} -result {{every block extracted}}

test tables-contributions-sum {contributions that miss the printed F - 1 fail} -setup {
    set folder [use_tables]
    append_line [file join $folder spec noise slow command.log] "f1_bleed = 0.200379"
} -body {
    text_of noise
} -returnCodes error -match glob -result {*noise/slow/command.log: the contributions add up to 2.19715, and f_minus_1 is 2.09715}

test tables-model {parameters with the fit level, the floor and the levels cleared, and a figure that a run lacks} -setup {
    use_tables
} -body {
    text_lines model {   "*}
} -result [list \
    "   \"g_m eta, signal current into the quad per input volt\",\"model.gm_eta_ms\",\"18.79\",\"20.84\",\"17.55\",\"mS\",\"$extracted\"" \
    "   \"R_F, transimpedance below the IF pole\",\"model.r_f_ohm\",\"1235.3\",\"1366.2\",\"1082.4\",\"ohm\",\"$extracted\"" \
    "   \"IF pole\",\"model.f_pole_mhz\",\"42.22\",\"36.52\",\"47.05\",\"MHz\",\"$extracted\"" \
    "   \"Input-referred noise density at rf_in\",\"model.en_nv_rthz\",\"0.725\",\"0.621\",\"not measured\",\"nV/rtHz\",\"$extracted\"" \
    "   \"t_wake, en to output\",\"model.t_wake_ns\",\"300\",\"300\",\"300\",\"ns\",\"$extracted\"" \
    "   \"a3, input-referred cubic term\",\"model.a3\",\"-10.97\",\"-12.01\",\"-34.48\",\"1/V^2\",\"$extracted\"" \
    "   \"Fit level, the swept level of lowest implied IIP3\",\"model.fit_level_dbm\",\"-30\",\"-30\",\"-36\",\"dBm\",\"$extracted\"" \
    "   \"Swept levels clear of the floor and both checks\",\"model.levels_cleared\",\"3\",\"3\",\"3\",\"-\",\"$extracted\"" \
    "   \"Tones-off floor, larger of the 9 and 12 MHz bins\",\"model.floor_dbv\",\"-110.6\",\"-152.0\",\"-109.3\",\"dBV\",\"$extracted\"" \
    "   \"rf_in amplitude per available volt\",\"model.pin_factor\",\"1.01\",\"0.979\",\"1.03\",\"-\",\"$extracted\"" \
    "   \"Quad gain, LO running, against an ideal square wave\",\"model.quad_gain_db\",\"-0.755\",\"not measured\",\"-1.07\",\"dB\",\"$extracted\"" \
    "   \"V_CLIP, differential clip level\",\"model.v_clip_v\",\"1.00\",\"not measured\",\"0.973\",\"V\",\"$extracted\"" \
    "   \"TIA output at 1 dB compression, differential peak\",\"model.tia_p1db_v\",\"1.13\",\"not measured\",\"1.09\",\"V\",\"$extracted\"" \
    "   \"V_CLIP above the largest output at the fit level\",\"model.fit_clip_margin_db\",\"5.43\",\"not measured\",\"12.95\",\"dB\",\"model\"" \
    "   \"IIP3 at the fit level, model\",\"model.iip3_dbm\",\"0.741\",\"0.623\",\"-4.43\",\"dBm\",\"model\"" \
    "   \"IIP3 implied at the fit level, transistors\",\"model.transistor_iip3_dbm\",\"0.753\",\"0.635\",\"-4.42\",\"dBm\",\"$extracted\"" \
    "   \"Conversion gain at 915 MHz, model\",\"model.gain_db\",\"28.51\",\"30.08\",\"26.69\",\"dB\",\"model\"" \
    "   \"Conversion gain at 915 MHz, transistors\",\"model.transistor_gain_db\",\"28.76\",\"30.31\",\"26.96\",\"dB\",\"$extracted\"" \
    "   \"Conversion gain, model less transistors\",\"model.gain_difference_db\",\"-0.253\",\"-0.238\",\"-0.27\",\"dB\",\"model and $extracted\"" \
    "   \"CPU time of the bench\",\"model.cpu_s\",\"525.2\",\"542.5\",\"541.3\",\"s\",\"whole bench\""]

test tables-model-note {the fit at the swept level of lowest implied IIP3 is described} -setup {
    use_tables
} -body {
    string match "*swept level of lowest implied IIP3, among the levels whose products lie\n10 dB or more above*agree within 3 dB and give one\nsign of a cubic.*" \
        [text_of model]
} -result 1

test tables-twotone {every swept level, transistors beside the model, in the bench's order} -setup {
    use_tables
} -body {
    fields [text_lines twotone {   "*}] 0 6
} -result [list \
    [list {IF tone at -36 dBm, transistors} model.transistor_tone_m36_dbv -17.22 -15.69 -19.03 dBV $extracted] \
    {{IF tone at -36 dBm, model} model.model_tone_m36_dbv -17.52 -15.96 -19.34 dBV model} \
    [list {IM3 product at -36 dBm, transistors} model.transistor_im3_m36_dbv -92.04 -93.89 -82.19 dBV $extracted] \
    {{IM3 product at -36 dBm, model} model.model_im3_m36_dbv -90.99 -89.20 -82.48 dBV model} \
    [list {Products above the tones-off floor at -36 dBm} model.transistor_clearance_m36_db 17.87 57.14 27.04 dB $extracted] \
    [list {IIP3 implied at -36 dBm, transistors} model.transistor_iip3_m36_dbm 1.40 3.07 -4.42 dBm $extracted] \
    [list {IF tone at -33 dBm, transistors} model.transistor_tone_m33_dbv -14.22 -12.70 -16.04 dBV $extracted] \
    {{IF tone at -33 dBm, model} model.model_tone_m33_dbv -14.52 -12.97 -16.36 dBV model} \
    [list {IM3 product at -33 dBm, transistors} model.transistor_im3_m33_dbv -82.54 -83.45 -75.16 dBV $extracted] \
    {{IM3 product at -33 dBm, model} model.model_im3_m33_dbv -82.01 -80.22 -73.49 dBV model} \
    [list {Products above the tones-off floor at -33 dBm} model.transistor_clearance_m33_db 26.67 67.50 34.03 dB $extracted] \
    [list {IIP3 implied at -33 dBm, transistors} model.transistor_iip3_m33_dbm 1.11 2.35 -3.44 dBm $extracted] \
    [list {IF tone at -30 dBm, transistors} model.transistor_tone_m30_dbv -11.23 -9.71 -13.06 dBV $extracted] \
    {{IF tone at -30 dBm, model} model.model_tone_m30_dbv -11.53 -9.98 -13.39 dBV model} \
    [list {IM3 product at -30 dBm, transistors} model.transistor_im3_m30_dbv -72.77 -70.98 -67.22 dBV $extracted] \
    {{IM3 product at -30 dBm, model} model.model_im3_m30_dbv -73.01 -71.22 -64.49 dBV model} \
    [list {Products above the tones-off floor at -30 dBm} model.transistor_clearance_m30_db 37.14 80.79 41.94 dB $extracted] \
    [list {IIP3 implied at -30 dBm, transistors} model.transistor_iip3_m30_dbm 0.753 0.635 -2.92 dBm $extracted]]

# The fast log loses its IIP3 at the given level and gains the bench's note
# that withholds the level.
proc withhold {folder dbm {reason " the products lie 7.2 dB above the tones-off floor, under 10 dB"}} {
    set tag [twotone::tag $dbm]
    set path [file join $folder spec model fast command.log]
    set kept [lsearch -all -inline -not -glob [split [string trim [hm::read_text $path]] \n] transistor_iip3_${tag}_dbm*]
    set channel [open $path w]
    puts $channel "note: two-tone withheld: at $dbm dBm$reason"
    puts $channel [join $kept \n]
    close $channel
    return $path
}

test tables-twotone-withheld {a withheld level reads withheld, and the reason is given} -setup {
    withhold [use_tables] -33
} -body {
    set text [text_of twotone]
    list [fields [text_lines twotone {   "IIP3 implied at*}] 2 4] \
        [string match "*\nAt fast the level of -33 dBm is withheld, since the products lie 7.2 dB above the tones-off floor, under 10 dB.\n*" $text]
} -result {{{1.40 3.07 -4.42} {1.11 2.35 withheld} {0.753 0.635 -2.92}} 1}

test tables-twotone-withheld-sign {a level withheld by the sign check, whose note has a colon, reads withheld} -setup {
    withhold [use_tables] -33 ": the lower product is 62 degrees off both signs of a cubic"
} -body {
    set text [text_of twotone]
    list [fields [text_lines twotone {   "IIP3 implied at*}] 2 4] \
        [string match "*\nAt fast the level of -33 dBm is withheld, since the lower product is 62 degrees off both signs of a cubic.\n*" $text]
} -result {{{1.40 3.07 -4.42} {1.11 2.35 withheld} {0.753 0.635 -2.92}} 1}

test tables-twotone-no-iip3 {a level run without its IIP3 or a note that withholds it fails} -setup {
    set path [withhold [use_tables] -30]
    set text [hm::read_text $path]
    set channel [open $path w]
    puts -nonewline $channel [join [lrange [split $text \n] 1 end] \n]
    close $channel
} -body {
    text_of twotone
} -returnCodes error -match glob -result {*spec/model/fast/command.log: no transistor_iip3_m30_dbm, and no note withholds -30 dBm}

test tables-twotone-both {a level with its IIP3 and a note that withholds it fails} -setup {
    set folder [use_tables]
    append_line [file join $folder spec model tt command.log] \
        "note: two-tone withheld: at -36 dBm the products lie 7.2 dB above the tones-off floor, under 10 dB"
} -body {
    text_of twotone
} -returnCodes error -match glob -result {*spec/model/tt/command.log: transistor_iip3_m36_dbm is printed, and a note withholds -36 dBm}

test tables-twotone-garbled-note {a withholding note that names no level fails} -setup {
    set folder [use_tables]
    append_line [file join $folder spec model slow command.log] "note: two-tone withheld: the products lie under the floor"
} -body {
    text_of twotone
} -returnCodes error -match glob -result {*spec/model/slow/command.log: unreadable note "two-tone withheld: the products lie under the floor"}

test tables-twotone-other-note {another note of the bench is quoted, not dropped} -setup {
    set folder [use_tables]
    append_line [file join $folder spec model slow command.log] "note: the quad run took a smaller step"
} -body {
    string match "*\nThe model bench noted at slow ``the quad run took a smaller step``.\n*" [text_of twotone]
} -result 1

test tables-twotone-lacking {a level that a run lacks reads not measured} -setup {
    set folder [use_tables]
    set path [file join $folder spec model slow command.log]
    set kept [lsearch -all -inline -not -glob [split [string trim [hm::read_text $path]] \n] *_m30_*]
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
} -body {
    lsort -unique [lmap line [text_lines twotone {   "*at -30 dBm*}] {lindex [csv::split [string trim $line]] 3}]
} -result {{not measured}}

test tables-model-noise {the model's noise figure beside the estimate at every corner} -setup {
    use_tables
} -body {
    fields [text_lines model_noise {   "*}] 0 6
} -result [list \
    {{DSB noise figure at 915 MHz, model} modelnoise.nf_dsb_db 5.43 4.63 6.16 dB model} \
    [list {DSB noise figure at 915 MHz, estimate} modelnoise.nf_estimate_db 5.70 4.91 6.42 dB $extracted] \
    [list {Noise figure, model less estimate} modelnoise.nf_difference_db -0.272 -0.281 -0.264 dB "model and $extracted"] \
    {{Standard error of the model's noise density} modelnoise.nf_standard_error_db 0.134 0.134 0.134 dB model} \
    {{IF bins averaged, 5 to 15 MHz} modelnoise.noise_bins 1022 1022 1022 - {bench setting}} \
    [list {Input-referred noise density at rf_in} modelnoise.en_nv_rthz 0.745 0.634 0.851 nV/rtHz $extracted] \
    {{CPU time of the bench} modelnoise.cpu_s 77.02 76.68 90.32 s {whole bench}}]

test tables-strong {the sweep at -24 dBm beside the model, a failed level and a corner without a sweep} -setup {
    use_tables
} -body {
    fields [text_lines twotone_strong {   "*}] 0 6
} -result [list \
    {{Input level per tone} model.level_strong_dbm -24 {not measured} -24 dBm {bench setting}} \
    {{IF tone, transistors} twotone.tone_dbv -5.87 failed {not measured} dBV {transistors, make twotone}} \
    {{IF tone, model} model.model_tone_strong_dbv -5.62 {not measured} -7.61 dBV model} \
    {{IM3 product, transistors} twotone.im3_dbv -39.29 failed {not measured} dBV {transistors, make twotone}} \
    {{IM3 product, model} model.model_im3_strong_dbv -50.51 {not measured} -46.49 dBV model} \
    {{IIP3 implied by the level, transistors} twotone.iip3_dbm -7.29 failed {not measured} dBm {transistors, make twotone}} \
    {{IIP3 implied by the level, model} model.model_iip3_strong_dbm -1.56 {not measured} -4.56 dBm model} \
    [list {V_CLIP, the model's clip} model.v_clip_v 1.00 {not measured} 0.973 V $extracted]]

test tables-strong-labels {the sweep's folder, its dates and a failed level's reason are given} -setup {
    use_tables
    file mtime [file join $datasheet::sweep_folder tt.log] $run_time
} -body {
    set text [text_of twotone_strong]
    list [string match "*The sweep's level runs are those of *sweep (tt 2026-12-23 07:53 UTC).*" $text] \
        [string match "*The sweep's run at slow failed: ``*IF common mode is 64 mV from vcm*``.*" $text] \
        [string match "*-24 dBm per tone*V_CLIP*" $text]
} -result {1 1 1}

test tables-strong-no-sweep {a sweep folder without logs reads not measured, and says so} -setup {
    use_tables
    set datasheet::sweep_folder [file join $scratch_root no_sweep]
} -body {
    set text [text_of twotone_strong]
    set line [lindex [text_lines twotone_strong {   "IF tone, transistors*}] 0]
    list [lsort -unique [lrange [csv::split [string trim $line]] 2 4]] \
        [string match "*no_sweep holds no level run of the sweep.*" $text]
} -result {{{not measured}} 1}

test tables-sequencer {the sequencer bench at tt, and the flow's slacks at its own corners} -setup {
    use_tables
} -body {
    fields [text_lines sequencer {   "*}] 1 5
} -result {{seq.failures tt 0 - {model, with the hm_seq RTL}} {seq.unknown_outputs tt 2 - {hm_seq RTL in Icarus}} {flow.setup_slack_ns {slow and fast} 38.22 ns {routed hm_seq}} {flow.hold_slack_ns {slow and fast} 0.204 ns {routed hm_seq}} {flow.setup_slack_slow_ns slow 38.22 ns {routed hm_seq}} {flow.hold_slack_slow_ns slow 0.685 ns {routed hm_seq}} {flow.setup_slack_fast_ns fast 39.43 ns {routed hm_seq}} {flow.hold_slack_fast_ns fast 0.204 ns {routed hm_seq}} {flow.route_violations - 0 - {routed hm_seq}}}

test tables-sequencer-lacking {a slack that the flow did not print reads not measured} -setup {
    set folder [use_tables]
    set path [file join $folder spec flow tt command.log]
    set kept [lsearch -all -inline -not -glob [split [string trim [hm::read_text $path]] \n] hold_slack_fast_ns*]
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
} -body {
    fields [text_lines sequencer {   "Hold slack*}] 2 3
} -result {{{slow and fast} 0.204} {slow 0.685} {fast {not measured}}}

test tables-missing-log {a bench's log missing at one corner fails} -setup {
    set folder [use_tables]
    file delete [file join $folder spec model slow command.log]
} -body {
    text_of model
} -returnCodes error -match glob -result {*spec/model/slow/command.log: no such file}

test tables-garbled-line {a line that is not a figure fails, a bench's error among them} -setup {
    set folder [use_tables]
    append_line [file join $folder spec noise fast command.log] "noise: ngspice failed on the nulled run"
} -body {
    text_of noise
} -returnCodes error -match glob -result {*spec/noise/fast/command.log:18: not a 'name = value' line: noise: ngspice failed*}

test tables-garbled-value {a figure that is not a number fails} -setup {
    set folder [use_tables]
    append_line [file join $folder spec seq tt command.log] "failures = nan"
} -body {
    text_of sequencer
} -returnCodes error -match glob -result {*spec/seq/tt/command.log:5: not a 'name = value' line: failures = nan}

test tables-no-report {a folder that signoff run did not leave fails} -setup {
    set folder [use_tables]
    file delete [file join $folder report.json]
} -body {
    text_of twotone
} -returnCodes error -match glob -result {*tables holds no report.json*}

test write-files {characteristics and every table, each into its own file} -setup {
    set folder [use_cases]
    foreach bench {noise model modelnoise seq flow} {
        file delete -force [file join $folder datasheet_mixer spec $bench]
        file copy [file join $cases datasheet_tables spec $bench] [file join $folder datasheet_mixer spec]
    }
    set written [file join $scratch_root written]
    file delete -force $written
    file mkdir $written
    set saved_output $datasheet::output
    set datasheet::output [file join $written characteristics.rst]
    set datasheet::tables_folder $written
    set datasheet::sweep_folder [file join $cases datasheet_sweep]
} -body {
    set saved [pwd]
    cd $root
    try {
        set paths [datasheet::write]
    } finally {
        cd $saved
    }
    list [lmap path $paths {file tail $path}] [lsort [glob -tails -directory $written *]] \
        [lindex [csv::split [string trim [lsearch -inline -glob [split [hm::read_text [file join $written model_table.rst]] \n] *model.iip3_dbm*]]] 2]
} -cleanup {
    set datasheet::output $saved_output
    set datasheet::tables_folder doc
} -result {{characteristics.rst noise_table.rst model_table.rst model_noise_table.rst twotone_table.rst twotone_strong_table.rst sequencer_table.rst} {characteristics.rst model_noise_table.rst model_table.rst noise_table.rst sequencer_table.rst twotone_strong_table.rst twotone_table.rst} 0.741}

test write-nothing-on-failure {a table that fails leaves no file written} -setup {
    set folder [use_cases]
    foreach bench {noise model modelnoise seq} {
        file delete -force [file join $folder datasheet_mixer spec $bench]
        file copy [file join $cases datasheet_tables spec $bench] [file join $folder datasheet_mixer spec]
    }
    set written [file join $scratch_root written]
    file delete -force $written
    file mkdir $written
    set saved_output $datasheet::output
    set datasheet::output [file join $written characteristics.rst]
    set datasheet::tables_folder $written
} -body {
    set saved [pwd]
    cd $root
    try {
        list [catch datasheet::write message] $message [glob -nocomplain -tails -directory $written *]
    } finally {
        cd $saved
    }
} -cleanup {
    set datasheet::output $saved_output
    set datasheet::tables_folder doc
} -match glob -result {1 {*spec/flow/tt/command.log: no such file} {}}

file delete -force $scratch_root
cleanupTests
