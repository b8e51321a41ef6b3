#!/usr/bin/env tclsh
package require Tcl 8.6
package require csv
source [file join [file dirname [file normalize [info script]]] hmmeasure.tcl]

namespace eval datasheet {
    variable corners {tt slow fast}
    variable mixer build/signoff/hurdle_mixer
    variable core build/signoff/hm_core
    variable schematic_prefix build/datasheet/schematic_
    variable schematic_benches {conv s11 noise}
    variable config signoff/hurdle_mixer.toml
    variable limits signoff/hurdle_mixer.limits.toml
    variable core_config signoff/hm_core.toml
    variable core_limits signoff/hm_core.limits.toml
    variable output doc/characteristics.rst

    # benches whose figures come from the model or the logic, not from the
    # transistors of the run's netlists
    variable bench_sources {
        model "model"
        seq   "model, with the hm_seq RTL"
        flow  "routed hm_seq"
    }
    variable extracted_label "hm_core extracted, other blocks schematic"
    variable columns {Parameter Condition tt slow fast Limit Unit Source Run}
}

# toml, the subset that the configurations use: tables, arrays of tables,
# strings, numbers, booleans, one-line arrays and inline tables

proc datasheet::read_toml {path} {
    set text [hm::read_text $path]
    set result {}
    set current {}
    set target ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $line -> name]} {
            set result [close_table $result $target $current]
            set target [list array $name]
            set current {}
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $line -> name]} {
            set result [close_table $result $target $current]
            set target [list table $name]
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key raw]} {
            error "$path:$number: not a toml line: $line"
        }
        if {[dict exists $current $key]} {
            error "$path:$number: $key is given twice"
        }
        if {[catch {value $raw} decoded]} {
            error "$path:$number: $decoded"
        }
        dict set current $key $decoded
    }
    return [close_table $result $target $current]
}

proc datasheet::close_table {result target current} {
    if {$target eq ""} {
        return [dict merge $result $current]
    }
    lassign $target kind name
    if {$kind eq "array"} {
        dict lappend result $name $current
    } else {
        if {[dict exists $result $name]} {
            error "table \[$name\] is given twice"
        }
        dict set result $name $current
    }
    return $result
}

proc datasheet::strip_comment {line} {
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $line $i]
        if {$quoted && $character eq "\\"} {
            incr i
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character eq "#"} {
            return [string range $line 0 $i-1]
        }
    }
    if {$quoted} {
        error "unterminated string: $line"
    }
    return $line
}

# Splits the inside of an array or inline table at commas outside strings
# and brackets.
proc datasheet::split_items {text} {
    set items {}
    set depth 0
    set quoted 0
    set start 0
    set length [string length $text]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $text $i]
        if {$quoted} {
            if {$character eq "\\"} {
                incr i
            } elseif {$character eq "\""} {
                set quoted 0
            }
            continue
        }
        switch -- $character {
            "\"" { set quoted 1 }
            "\[" - "\{" { incr depth }
            "\]" - "\}" { incr depth -1 }
            "," {
                if {$depth == 0} {
                    lappend items [string range $text $start $i-1]
                    set start [expr {$i + 1}]
                }
            }
        }
    }
    set last [string trim [string range $text $start end]]
    if {$last ne ""} {
        lappend items $last
    }
    return $items
}

proc datasheet::value {raw} {
    set raw [string trim $raw]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $raw -> inner]} {
        return [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $inner]
    }
    if {$raw in {true false}} {
        return [expr {$raw eq "true"}]
    }
    if {[regexp {^[-+]?[0-9][0-9_]*(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $raw]} {
        return [string map {_ ""} $raw]
    }
    if {[regexp {^\[(.*)\]$} $raw -> inner]} {
        set items {}
        foreach item [split_items $inner] {
            lappend items [value $item]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $raw -> inner]} {
        set table {}
        foreach item [split_items $inner] {
            if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.+)$} $item -> key text]} {
                error "not a key = value pair: $item"
            }
            dict set table $key [value $text]
        }
        return $table
    }
    error "unreadable value: $raw"
}

# spec/values.csv of a signoff run

proc datasheet::read_values {path} {
    set text [hm::read_text $path]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: header \"[lindex $lines 0]\" where row,where,value,unit,netlist was expected"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            error "$path:$number: empty line"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields where 5 were expected"
        }
        lassign $fields row where value unit netlist
        if {![hm::is_finite $value]} {
            error "$path:$number: \"$value\" is not a number"
        }
        if {![regexp {^[a-z0-9_]+$} $row]} {
            error "$path:$number: \"$row\" is not a row name"
        }
        dict lappend values $row [dict merge [place $where] \
            [dict create value $value unit $unit netlist $netlist]]
    }
    if {![dict size $values]} {
        error "$path: no values"
    }
    return $values
}

# "tt", "tt sample 3" or "slow temp=85 vdd=1.7"
proc datasheet::place {where} {
    if {[regexp {^(\w+) sample ([0-9]+)$} $where -> corner sample]} {
        return [dict create corner $corner sample $sample at ""]
    }
    if {[regexp {^(\w+)((?: [a-z_]+=\S+)*)$} $where -> corner at]} {
        return [dict create corner $corner sample "" at [string trim $at]]
    }
    error "unreadable place \"$where\""
}

# runs and their dates

proc datasheet::file_date {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    return [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

# A signoff run leaves report.json, which signoff sim does not.
proc datasheet::run_date {folder} {
    set report [file join $folder report.json]
    if {![file isfile $report]} {
        error "$folder holds no report.json, so it is not a signoff run"
    }
    return [file_date $report]
}

proc datasheet::sim_date {folder} {
    return [file_date [file join $folder spec values.csv]]
}

proc datasheet::day {date} {
    return [lindex $date 0]
}

proc datasheet::hm_core_extracted {folder} {
    set netlists [file join $folder netlists]
    if {[file exists [file join $netlists hm_core.schematic.spice]]} {
        return 0
    }
    if {[file isfile [file join $netlists hm_core.spice]]} {
        return 1
    }
    error "$netlists holds no hm_core"
}

# The source of a row's figures: the model, the schematic, or the run's
# extracted core. A command bench that leaves hm_core out of its cells reads
# the core's schematic itself.
proc datasheet::figure_source {bench benches extracted} {
    variable bench_sources
    variable extracted_label
    if {[dict exists $bench_sources $bench]} {
        return [dict get $bench_sources $bench]
    }
    if {!$extracted} {
        return schematic
    }
    if {![dict exists $benches $bench]} {
        error "no \[\[bench\]\] named $bench"
    }
    set entry [dict get $benches $bench]
    if {[dict exists $entry command] && [dict exists $entry cell] && "hm_core" ni [dict get $entry cell]} {
        return schematic
    }
    return $extracted_label
}

proc datasheet::bench_table {config} {
    set benches {}
    if {[dict exists $config bench]} {
        foreach entry [dict get $config bench] {
            dict set benches [dict get $entry name] $entry
        }
    }
    return $benches
}

# cells

proc datasheet::number {value} {
    if {$value == 0} {
        return 0
    }
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    set size [expr {abs($value)}]
    if {$size >= 100} {
        return [format %.1f $value]
    }
    if {$size >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

proc datasheet::limit {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts ">= [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "<= [dict get $spec max]"
    }
    if {![llength $parts]} {
        error "row [dict get $spec name] has no min or max"
    }
    return [join $parts ", "]
}

# Rows with samples run at the typical corner only, the first of the file.
proc datasheet::row_corners {spec file_corners} {
    if {[dict exists $spec corners]} {
        return [dict get $spec corners]
    }
    if {[dict exists $spec samples]} {
        return [lrange $file_corners 0 0]
    }
    return $file_corners
}

# The worst entry is the lowest for a lower limit and the highest otherwise.
proc datasheet::worst {spec entries} {
    if {[dict exists $spec statistic]} {
        error "row [dict get $spec name]: statistic [dict get $spec statistic] has no worst sample"
    }
    set lower [expr {[dict exists $spec min] && ![dict exists $spec max]}]
    set best ""
    foreach entry $entries {
        set value [dict get $entry value]
        if {$best eq "" || ($lower ? $value < [dict get $best value] : $value > [dict get $best value])} {
            set best $entry
        }
    }
    return $best
}

proc datasheet::cell {spec entries corner file_corners} {
    set name [dict get $spec name]
    if {$corner ni [row_corners $spec $file_corners]} {
        return "not specified"
    }
    set found {}
    foreach entry $entries {
        if {[dict get $entry corner] eq $corner} {
            lappend found $entry
        }
    }
    if {![llength $found]} {
        return "not measured"
    }
    if {[dict exists $spec unit]} {
        foreach entry $found {
            if {[dict get $entry unit] ne [dict get $spec unit]} {
                error "row $name: unit [dict get $entry unit] where [dict get $spec unit] was expected"
            }
        }
    }
    if {[dict exists $spec samples]} {
        foreach entry $found {
            if {[dict get $entry sample] eq ""} {
                error "row $name: a value at $corner without a sample number"
            }
        }
        set worst [worst $spec $found]
        set count [llength $found]
        set expected [dict get $spec samples]
        set counted [expr {$count == $expected ? "$count samples" : "$count of $expected samples"}]
        return "[number [dict get $worst value]], worst of $counted (sample [dict get $worst sample])"
    }
    if {[llength $found] != 1} {
        error "row $name: [llength $found] values at $corner"
    }
    return [number [dict get [lindex $found 0] value]]
}

proc datasheet::parameter {spec} {
    set name [dict get $spec name]
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append name " (stretch)"
    }
    return $name
}

proc datasheet::condition {spec} {
    set text [dict get $spec about]
    if {[dict exists $spec at]} {
        set settings {}
        dict for {key value} [dict get $spec at] {
            lappend settings "$key = [join $value { and }]"
        }
        append text " (at [join $settings {, }])"
    }
    return $text
}

proc datasheet::bench_of {spec} {
    set figure [dict get $spec figure]
    if {![regexp {^([a-z0-9_]+)\.[a-z0-9_]+$} $figure -> bench]} {
        error "row [dict get $spec name]: figure \"$figure\" names no bench"
    }
    return $bench
}

proc datasheet::line {spec values file_corners source run} {
    variable corners
    set name [dict get $spec name]
    set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
    set fields [list [parameter $spec] [condition $spec]]
    foreach corner $corners {
        lappend fields [cell $spec $entries $corner $file_corners]
    }
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : "-"}]
    lappend fields [limit $spec] $unit $source $run
    return [csv_line $fields]
}

proc datasheet::csv_line {fields} {
    set quoted {}
    foreach field $fields {
        lappend quoted "\"[string map {\" \"\"} $field]\""
    }
    return "   [join $quoted ,]"
}

# nulled noise figure, printed by the noise bench beside its row figure

proc datasheet::nulled_cells {folders} {
    variable corners
    set cells {}
    foreach corner $corners folder $folders {
        set path [file join $folder spec noise $corner command.log]
        if {![file exists $path]} {
            lappend cells "not measured"
            continue
        }
        set figures [hm::read_assignments $path]
        if {![dict exists $figures nf_dsb_915_nulled_db]} {
            error "$path: no nf_dsb_915_nulled_db"
        }
        lappend cells [number [dict get $figures nf_dsb_915_nulled_db]]
    }
    return $cells
}

proc datasheet::nulled_line {folders source run} {
    set fields [list "nf_dsb, CS path nulled" \
        "the same estimate with the CS gate at AC ground, which also takes away the CS path's signal; not a row"]
    lappend fields {*}[nulled_cells $folders] "none" dB $source $run
    return [csv_line $fields]
}

# document

# the locked rows first, then the configuration's own
proc datasheet::specs {limits config} {
    set result {}
    foreach table [list $limits $config] {
        if {[dict exists $table spec]} {
            lappend result {*}[dict get $table spec]
        }
    }
    return $result
}

proc datasheet::check_rows {folder values specs} {
    set names [lmap spec $specs {dict get $spec name}]
    foreach row [dict keys $values] {
        if {$row ni $names} {
            error "$folder: values of $row, which the limits do not hold"
        }
    }
}

proc datasheet::table {title columns lines} {
    set header [lmap column $columns {string cat \" $column \"}]
    return [join [list \
        ".. csv-table:: $title" \
        "   :header: [join $header {, }]" \
        "" \
        {*}$lines ""] \n]
}

proc datasheet::corner_table {limits} {
    set lines {}
    foreach entry [dict get $limits corner] {
        set rc [expr {[dict exists $entry res] ? "R [dict get $entry res], C [dict get $entry cap]" : "typical"}]
        lappend lines [csv_line [list [dict get $entry name] [dict get $entry process] \
            "[dict get $entry vdd] V" "[dict get $entry temp] C" $rc]]
    }
    return [table Corners {Corner Process Supply Temperature "Resistors and capacitors"} $lines]
}

proc datasheet::runs_table {runs} {
    set lines [lmap {command date} $runs {csv_line [list $command $date]}]
    return [table "Schematic runs, one a corner" {Command Finished} $lines]
}

proc datasheet::document {} {
    variable corners
    variable columns
    variable mixer
    variable core
    variable schematic_prefix
    variable schematic_benches
    variable config
    variable limits
    variable core_config
    variable core_limits

    set mixer_limits [read_toml $limits]
    set mixer_config [read_toml $config]
    set mixer_benches [bench_table $mixer_config]
    set mixer_specs [specs $mixer_limits $mixer_config]
    set core_table [read_toml $core_limits]
    set core_config_table [read_toml $core_config]
    set core_benches [bench_table $core_config_table]
    set core_specs [specs $core_table $core_config_table]

    set mixer_values [read_values [file join $mixer spec values.csv]]
    set core_values [read_values [file join $core spec values.csv]]
    set mixer_date [run_date $mixer]
    set core_date [run_date $core]
    set mixer_run "signoff run $config, $mixer_date"
    set core_run "signoff run $core_config, $core_date"
    set mixer_corners [lmap entry [dict get $mixer_limits corner] {dict get $entry name}]
    set core_corners [lmap entry [dict get $core_table corner] {dict get $entry name}]
    foreach file_corners [list $mixer_corners $core_corners] path [list $limits $core_limits] {
        if {[lsort $file_corners] ne [lsort $corners]} {
            error "$path: corners [join $file_corners {, }] where [join $corners {, }] were expected"
        }
    }
    set mixer_extracted [hm_core_extracted $mixer]
    set core_extracted [hm_core_extracted $core]

    # schematic runs, one a corner
    set schematic_values {}
    set schematic_folders {}
    set schematic_days {}
    set runs {}
    foreach corner $corners {
        set folder $schematic_prefix$corner
        lappend schematic_folders $folder
        if {[hm_core_extracted $folder]} {
            error "$folder: hm_core was simulated extracted, not from its schematic"
        }
        foreach {row entries} [read_values [file join $folder spec values.csv]] {
            foreach entry $entries {
                if {[dict get $entry corner] ne $corner} {
                    error "$folder: a value of $row at [dict get $entry corner]"
                }
                dict lappend schematic_values $row $entry
            }
        }
        set date [sim_date $folder]
        lappend schematic_days [day $date]
        lappend runs "signoff sim $config [join $schematic_benches { }] --schematic --corner $corner --samples 0" $date
    }
    set days [lsort -unique $schematic_days]
    set schematic_run "signoff sim $config [join $schematic_benches { }] --schematic, one run a corner, [join [lsort -unique [list [lindex $days 0] [lindex $days end]]] { to }]"

    set lines {}
    foreach spec $mixer_specs {
        set bench [bench_of $spec]
        set name [dict get $spec name]
        lappend lines [line $spec $mixer_values $mixer_corners [figure_source $bench $mixer_benches $mixer_extracted] $mixer_run]
        if {$bench in $schematic_benches && ![dict exists $spec samples]} {
            lappend lines [line $spec $schematic_values $mixer_corners schematic $schematic_run]
        }
        if {$name eq "nf_dsb"} {
            set folders [lrepeat [llength $corners] $mixer]
            lappend lines [nulled_line $folders [figure_source noise $mixer_benches $mixer_extracted] $mixer_run]
            lappend lines [nulled_line $schematic_folders schematic $schematic_run]
        }
    }
    check_rows $mixer $mixer_values $mixer_specs
    check_rows $core $core_values $core_specs

    set core_lines {}
    foreach spec $core_specs {
        set bench [bench_of $spec]
        set source [figure_source $bench $core_benches $core_extracted]
        if {$bench eq "nodecap" && $core_extracted} {
            set source "hm_core extracted"
        }
        lappend core_lines [line $spec $core_values $core_corners $source $core_run]
    }

    set generated [list "$mixer ($mixer_date)" "$core ($core_date)"]
    foreach corner $corners folder $schematic_folders {
        lappend generated $folder
    }
    return [join [list \
        ".. Generated by make datasheet from the runs in [join $generated {, }]. Do not edit; run make datasheet again." \
        "" \
        [corner_table $mixer_limits] \
        [table "Electrical characteristics of hurdle_mixer" $columns $lines] \
        [table "hm_core alone, with the other blocks as schematics" $columns $core_lines] \
        [runs_table $runs]] \n]
}

# schematic runs

proc datasheet::simulate {} {
    variable corners
    variable config
    variable schematic_prefix
    variable schematic_benches
    foreach corner $corners {
        set folder $schematic_prefix$corner
        file mkdir [file dirname $folder]
        set command [list signoff sim $config {*}$schematic_benches --schematic --corner $corner --samples 0 \
            --out $folder -j 2]
        puts [join $command " "]
        set status [catch {exec {*}$command >& $folder.log} message]
        puts -nonewline [hm::read_text $folder.log]
        if {$status} {
            error "schematic run at $corner failed: $message"
        }
    }
}

proc datasheet::write {} {
    variable output
    set text [document]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set steps [expr {[llength $argv] ? $argv : {run write}}]
    if {[catch {
        foreach step $steps {
            switch -- $step {
                run { datasheet::simulate }
                write { datasheet::write }
                default { error "unknown step \"$step\", expected run or write" }
            }
        }
    } message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
