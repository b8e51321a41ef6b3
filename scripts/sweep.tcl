#!/usr/bin/env tclsh
set script_directory [file dirname [file normalize [info script]]]
source [file join $script_directory twotone.tcl]
source [file join $script_directory crossings.tcl]

namespace eval sweep {
    variable config twotone/twotone.toml
    variable limits signoff/hurdle_mixer.limits.toml
    variable document doc/twotone.rst
    variable out build/twotone
    variable bench twotone
    variable corners {tt slow fast}
    variable levels {-42 -39 -36 -33 -30 -27 -24}
    variable jobs 2
    variable required {level_dbm tone_dbv im3_dbv im3_lower_dbv im3_upper_dbv im3_spread_db iip3_dbm cpu_s}
}

# one level, as the twotone bench

proc sweep::level_figures {path dbm} {
    set products [lindex [twotone::windows $path [list $dbm]] 0]
    lassign [twotone::output_dbv $products] tone im3
    set figures [list level_dbm $dbm tone_dbv $tone im3_dbv $im3]
    foreach name {tone_1 tone_2 lower upper} label {tone_1 tone_2 im3_lower im3_upper} {
        lappend figures ${label}_dbv [twotone::db [twotone::amplitude $products $name]]
    }
    lappend figures im3_spread_db [twotone::spread $products]
    lappend figures iip3_dbm [twotone::implied_iip3 $products $dbm]
    return $figures
}

proc sweep::level {} {
    global env
    set inputs [post::command_inputs]
    if {![info exists env(SIGNOFF_LEVEL_DBM)] || $env(SIGNOFF_LEVEL_DBM) eq ""} {
        error "SIGNOFF_LEVEL_DBM is not set (signoff sim ... --at level_dbm=LEVELS)"
    }
    set dbm [hm::number $env(SIGNOFF_LEVEL_DBM)]
    lassign [twotone::simulate $inputs [dict get $inputs directory] [list $dbm]] path seconds steps
    set figures [level_figures $path $dbm]
    lappend figures cpu_s $seconds steps $steps
    post::print $figures
}

# reading signoff's output

# One dict a level with status ok and its figures, or status failed and the
# reason that signoff gave.
proc sweep::results {corner text status levels} {
    variable bench
    variable required
    set lines {}
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner level_dbm=(\\S+): (.*)$" $line -> level rest]
                && [string is double -strict $level]} {
            dict set lines [format %g $level] $rest
        }
    }
    set last [lindex [lsearch -all -inline -not -exact [split [string trim $text] \n] ""] end]

    set result {}
    foreach level $levels {
        set key [format %g $level]
        if {![dict exists $lines $key]} {
            lappend result [dict create level $level status failed \
                reason "no line from signoff for this level (exit $status): $last"]
            continue
        }
        set rest [dict get $lines $key]
        set figures {}
        foreach item [split $rest ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] || ![hm::is_finite $value]} {
                set figures {}
                break
            }
            dict set figures $name $value
        }
        set missing {}
        foreach name $required {
            if {![dict exists $figures $name]} {
                lappend missing $name
            }
        }
        if {![dict size $figures]} {
            lappend result [dict create level $level status failed reason $rest]
        } elseif {[llength $missing]} {
            lappend result [dict create level $level status failed reason "no [join $missing {, }] in: $rest"]
        } else {
            lappend result [dict create level $level status ok figures $figures]
        }
    }
    return $result
}

# The latest end of the level runs in a corner's folder, in seconds.
proc sweep::finished {folder} {
    set logs [glob -nocomplain -directory $folder -type f spec/*/*/command.log]
    if {![llength $logs]} {
        error "$folder: no command.log of any run"
    }
    return [tcl::mathfunc::max {*}[lmap log $logs {file mtime $log}]]
}

# the gate between levels

# The model bench's gate on the products that a level and the one 6 dB
# below it printed, which returns {holds growth_db} or {fails message}.
proc sweep::gate {low high} {
    set pairs {}
    foreach result [list $low $high] {
        set figures [dict get $result figures]
        set products [dict create \
            lower [list [expr {10.0 ** ([dict get $figures im3_lower_dbv] / 20.0)}] 0.0] \
            upper [list [expr {10.0 ** ([dict get $figures im3_upper_dbv] / 20.0)}] 0.0]]
        lappend pairs [list $products [dict get $figures level_dbm]]
    }
    if {[catch {twotone::gate {*}$pairs} figures]} {
        return [list fails $figures]
    }
    return [list holds [dict get $figures im3_growth_db]]
}

# The result at one level, or "" where the sweep has none.
proc sweep::find {results dbm} {
    foreach result $results {
        if {abs([dict get $result level] - $dbm) < 1e-6} {
            return $result
        }
    }
    return {}
}

# rst

# signoff's text as an inline literal, since it holds paths such as
# tt_level_dbm_-33.0 that rst would read as references
proc sweep::literal {text} {
    set text [string trim [string map {`` "` `"} $text]]
    return [expr {$text eq "" ? "(none)" : "``$text``"}]
}

proc sweep::number {value {digits 2}} {
    return [format "%.${digits}f" $value]
}

proc sweep::levels_text {levels} {
    set words [lmap level $levels {format %g $level}]
    if {[llength $words] == 1} {
        return "[lindex $words 0] dBm"
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end] dBm"
}

proc sweep::corner_section {corner run} {
    set results [dict get $run results]
    set name [dict get $corner name]
    set passives [expr {[dict exists $corner res] ? ", R [dict get $corner res] and C [dict get $corner cap]" : ""}]
    set title "$name ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C$passives)"
    set lines [list $title [string repeat - [string length $title]] ""]
    if {[dict exists $run netlists] && [dict get $run netlists] ne ""} {
        lappend lines "For these runs signoff noted: [dict get $run netlists]." ""
    }

    set rows {}
    set holding {}
    set failures {}
    foreach result $results {
        set dbm [dict get $result level]
        if {[dict get $result status] ne "ok"} {
            lappend rows [list [format %g $dbm] failed "" "" "" "" "" "" ""]
            lappend failures "The run at [format %g $dbm] dBm failed: [literal [dict get $result reason]]."
            continue
        }
        set figures [dict get $result figures]
        set steps [list "" ""]
        set previous [find $results [expr {$dbm - 3.0}]]
        if {$previous ne "" && [dict get $previous status] eq "ok"} {
            set before [dict get $previous figures]
            set steps [list \
                [number [expr {[dict get $figures tone_dbv] - [dict get $before tone_dbv]}]] \
                [number [expr {[dict get $figures im3_dbv] - [dict get $before im3_dbv]}]]]
        }
        set verdict ""
        set below [find $results [expr {$dbm - 6.0}]]
        if {$below ne "" && [dict get $below status] eq "ok"} {
            lassign [gate $below $result] outcome detail
            if {$outcome eq "holds"} {
                set verdict "holds, [number $detail] dB"
                lappend holding $dbm
            } else {
                set verdict $detail
            }
        } elseif {$below ne ""} {
            set verdict "no run at [format %g [expr {$dbm - 6.0}]] dBm"
        }
        lappend rows [list [format %g $dbm] [number [dict get $figures tone_dbv]] \
            [number [dict get $figures im3_dbv]] {*}$steps [number [dict get $figures im3_spread_db]] \
            $verdict [number [dict get $figures iip3_dbm]] [number [dict get $figures cpu_s] 0]]
    }

    if {[llength $holding]} {
        lappend lines "The gate holds for the 6 dB steps that end at [levels_text $holding]."
    } else {
        lappend lines "The gate holds for no 6 dB step."
    }
    lappend lines ""
    lappend lines [crossings::table {{level (dBm)} {tone (dBV)} {IM3 (dBV)} {tone step (dB)} \
        {IM3 step (dB)} {IM3 spread (dB)} {gate from 6 dB below} {IIP3 (dBm)} {CPU (s)}} $rows] ""
    foreach failure $failures {
        lappend lines $failure ""
    }
    return $lines
}

proc sweep::document {corners runs} {
    variable levels
    set sources {}
    foreach run $runs {
        if {[dict get $run finished] eq ""} {
            lappend sources "[dict get $run folder] (no run)"
        } else {
            lappend sources "[dict get $run folder] (ended [clock format [dict get $run finished] \
                -format {%Y-%m-%d %H:%M} -timezone :UTC] UTC)"
        }
    }
    if {[llength $sources] > 1} {
        set sources [list "[join [lrange $sources 0 end-1] {, }] and [lindex $sources end]"]
    }
    set lines {}
    lappend lines "Transistor two-tone sweep" "=========================" ""
    lappend lines "This file is generated by ``make twotone`` (scripts/sweep.tcl) and is not edited by hand."
    lappend lines "It was written from the level runs in [lindex $sources 0]."
    lappend lines ""
    lappend lines "Two tones at 915 and 916 MHz drive the whole transistor mixer from a 50 ohm source, with"
    lappend lines "the cells that signoff supplies (hm_core extracted from its layout), the LO at 905 MHz and"
    lappend lines "the IF loaded with 10 kohm and 2 pF. Each level is the available power of one tone, and"
    lappend lines "each is a transient of its own, 1.25 us long with reltol 1e-4 and a maximum step of"
    lappend lines "1/(40 f_rf), read over its last microsecond. The tone column is the mean in dB of the"
    lappend lines "outputs at 10 and 11 MHz, and the IM3 column the mean of the products at 9 and 12 MHz,"
    lappend lines "each in dBV of the differential peak amplitude. A cubic's products grow by 9 dB for each"
    lappend lines "3 dB step while its tones grow by 3 dB."
    lappend lines ""
    lappend lines "The gate column applies the model bench's fit gate to a level and the level 6 dB below it."
    lappend lines "Both products must grow by 18 +/- 3 dB and agree within 3 dB at both levels, and where they"
    lappend lines "do the mean growth is given. The IIP3 is the one that each level implies,"
    lappend lines "P + (tone - IM3)/2, taken from the mean ratio of each product to the tone beside it."
    lappend lines ""
    foreach run $runs {
        set found {}
        foreach corner $corners {
            if {[dict get $corner name] eq [dict get $run corner]} {
                set found $corner
            }
        }
        if {$found eq ""} {
            error "corner [dict get $run corner] is not defined"
        }
        lappend lines {*}[corner_section $found $run]
    }
    set text [join $lines \n]
    regsub -all -line { +$} $text {} text
    return [string trimright $text \n]\n
}

# make twotone

proc sweep::run_corner {corner} {
    variable config
    variable bench
    variable out
    variable jobs
    variable levels
    set folder [file join $out $corner]
    set log [file join $out $corner.log]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $folder \
        -j $jobs --at level_dbm=[join $levels ,]]
    puts "run: [join $command]"
    file mkdir $out
    set channel [open "|$command 2>@1" r]
    set text ""
    while {[gets $channel line] >= 0} {
        puts $line
        append text $line \n
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    post::write_file $log $text
    set results [results $corner $text $status $levels]
    if {[catch {finished $folder} finished]} {
        set finished ""
    }
    set netlists ""
    regexp -line {^Not a sign-off\. (.*?); runs in} $text -> netlists
    return [dict create corner $corner folder $folder finished $finished netlists $netlists results $results]
}

proc sweep::main {arguments} {
    variable corners
    variable limits
    variable document
    if {$arguments eq "--level"} {
        level
        return
    }
    if {[llength $arguments]} {
        error "unknown arguments '$arguments' (only --level is taken, by the bench)"
    }

    set defined [crossings::corners $limits]
    set runs [lmap corner $corners {run_corner $corner}]
    post::write_file $document [sweep::document $defined $runs]
    puts "wrote $document"

    set failed {}
    foreach run $runs {
        foreach result [dict get $run results] {
            if {[dict get $result status] ne "ok"} {
                lappend failed "[format %g [dict get $result level]] dBm at [dict get $run corner]"
            }
        }
    }
    if {[llength $failed]} {
        error "the runs at [join $failed {, }] failed, see $document"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    post::run sweep {sweep::main $argv}
}
