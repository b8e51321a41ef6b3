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
    # the verdict's figures beyond those, which the datasheet reads alone
    variable verdict_figures {floor_lower_dbv floor_upper_dbv tone_1_dbv tone_2_dbv
        tone_1_phase_rad tone_2_phase_rad im3_lower_phase_rad im3_upper_phase_rad}
    # names in twotone's products and in the printed figures
    variable products {tone_1 tone_1 tone_2 tone_2 lower im3_lower upper im3_upper}
}

# the model bench's rules

# One level's figures under twotone::level: verdict cleared (with iip3_dbm
# and sign), withheld, or fails (with the message), beside the level's tones,
# products, floor, clearance and spread, and twotone's own result as level.
proc sweep::judge {figures} {
    variable products
    set floor [lmap name {floor_lower_dbv floor_upper_dbv} {volts [dict get $figures $name]}]
    set measured {}
    foreach {name label} $products {
        dict set measured $name [list [volts [dict get $figures ${label}_dbv]] [dict get $figures ${label}_phase_rad]]
    }
    set dbm [format %g [dict get $figures level_dbm]]
    lassign [twotone::output_dbv $measured] tone im3
    set result [dict create tone_dbv $tone im3_dbv $im3 \
        floor_dbv [twotone::db [tcl::mathfunc::max {*}$floor]] \
        floor_lower_dbv [dict get $figures floor_lower_dbv] floor_upper_dbv [dict get $figures floor_upper_dbv] \
        clearance_db [twotone::clearance $measured $floor] spread_db [twotone::spread $measured]]

    # a3 is not recorded here, so the available amplitude stands in for the pin's
    set pin [expr {[blocks::emf $dbm] / 2.0}]
    if {[catch {twotone::level [list $measured $dbm $pin] $floor} level]} {
        return [dict merge $result [dict create verdict fails message $level]]
    }
    dict set result level $level
    if {[dict exists $level withheld]} {
        return [dict merge $result [dict create verdict withheld message [dict get $level withheld]]]
    }
    return [dict merge $result [dict create verdict cleared iip3_dbm [dict get $level iip3_dbm] \
        sign [dict get $level sign]]]
}

proc sweep::volts {dbv} {
    return [expr {10.0 ** ($dbv / 20.0)}]
}

# Each level that ran, with its judgement beside its figures.
proc sweep::verdicts {results} {
    return [lmap result $results {
        if {[dict get $result status] eq "ok"} {
            dict set result judgement [judge [dict get $result figures]]
        }
        set result
    }]
}

# The level that the model bench would take a3 from, by twotone::choose over
# the levels judged, as {result ""}, or {"" reason} where it would give none.
proc sweep::chosen {results} {
    set judged {}
    set levels {}
    foreach result $results {
        if {[dict get $result status] eq "ok" && [dict exists $result judgement level]} {
            lappend judged $result
            lappend levels [dict get $result judgement level]
        }
    }
    if {![llength $levels]} {
        return [list "" "no level was judged"]
    }
    if {[catch {twotone::choose $levels} level]} {
        return [list "" $level]
    }
    return [list [lindex $judged [lsearch -exact $levels $level]] ""]
}

# reading signoff's output

# One dict a level with status ok and its figures, or status failed and the
# reason that signoff gave. A level without every figure of required and
# wanted is failed.
proc sweep::results {corner text status levels {wanted {}}} {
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
        foreach name [concat $required $wanted] {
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
    set failures {}
    foreach result $results {
        set dbm [dict get $result level]
        if {[dict get $result status] ne "ok"} {
            lappend rows [list [format %g $dbm] failed {*}[lrepeat 10 ""]]
            lappend failures "The run at [format %g $dbm] dBm failed: [literal [dict get $result reason]]."
            continue
        }
        set judgement [dict get $result judgement]
        set steps [list "" ""]
        set previous [find $results [expr {$dbm - 3.0}]]
        if {$previous ne "" && [dict get $previous status] eq "ok"} {
            set before [dict get $previous judgement]
            set steps [list \
                [number [expr {[dict get $judgement tone_dbv] - [dict get $before tone_dbv]}]] \
                [number [expr {[dict get $judgement im3_dbv] - [dict get $before im3_dbv]}]]]
        }
        set row [list [format %g $dbm]]
        foreach name {tone_dbv im3_dbv floor_dbv floor_lower_dbv floor_upper_dbv clearance_db} {
            lappend row [number [dict get $judgement $name]]
        }
        lappend rows [list {*}$row {*}$steps [number [dict get $judgement spread_db]] [verdict $judgement] \
            [number [dict get $result figures cpu_s] 0]]
    }

    set cleared {}
    foreach result $results {
        if {[dict get $result status] eq "ok" && [dict get $result judgement verdict] eq "cleared"} {
            lappend cleared [dict get $result level]
        }
    }
    set floors [lsort -unique [lmap result $results {
        if {[dict get $result status] ne "ok"} continue
        number [dict get $result judgement floor_dbv]
    }]]
    set summary {}
    if {[llength $floors] == 1} {
        lappend summary "The tones-off floor is [lindex $floors 0] dBV at every level that ran."
    } elseif {[llength $floors] > 1} {
        set floors [lsort -real $floors]
        lappend summary "The tones-off floor lies between [lindex $floors 0] and [lindex $floors end] dBV."
    }
    lassign [chosen $results] chosen reason
    if {$chosen eq ""} {
        lappend summary "The model bench would give no figure here, since $reason."
    } else {
        set verb [expr {[llength $cleared] == 1 ? "clears the floor and passes" : "clear the floor and pass"}]
        lappend summary "[expr {[llength $cleared] == 1 ? "The level at" : "The levels at"}]\
            [levels_text $cleared] $verb both checks. Under the model bench's rule a3 would come from\
            [format %g [dict get $chosen level]] dBm, whose implied IIP3 of\
            [number [dict get $chosen judgement iip3_dbm]] dBm is the lowest."
    }
    lappend lines {*}[wrap [join $summary]] ""
    lappend lines [crossings::table {{level (dBm)} {tone (dBV)} {IM3 (dBV)} {floor (dBV)} {floor at 9 MHz (dBV)} \
        {floor at 12 MHz (dBV)} {clearance (dB)} {tone step (dB)} {IM3 step (dB)} {IM3 spread (dB)} \
        {verdict} {CPU (s)}} $rows] ""
    foreach failure $failures {
        lappend lines $failure ""
    }
    return $lines
}

proc sweep::verdict {judgement} {
    switch [dict get $judgement verdict] {
        cleared {
            set kind [expr {[dict get $judgement sign] > 0 ? "expansive" : "compressive"}]
            return "cleared, IIP3 [number [dict get $judgement iip3_dbm]] dBm, $kind"
        }
        withheld {
            if {[dict get $judgement clearance_db] < $twotone::floor_margin_db} {
                return "withheld, [number [dict get $judgement clearance_db]] dB above the floor"
            }
            return "withheld, [regsub {^at \S+ dBm:? } [dict get $judgement message] {}]"
        }
        default {
            return [dict get $judgement message]
        }
    }
}

# A paragraph as lines of at most 100 characters.
proc sweep::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

proc sweep::microseconds {seconds} {
    return [format %.4g [expr {$seconds * 1e6}]]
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
    lassign $twotone::floor_window floor_from floor_to
    lappend lines {*}[wrap "Two tones at 915 and 916 MHz drive the whole transistor mixer from a 50 ohm source, with\
        the cells that signoff supplies (hm_core extracted from its layout), the LO at 905 MHz and the IF loaded\
        with 10 kohm and 2 pF. Each level is the available power of one tone, and each is a transient of its\
        own, [microseconds [twotone::stop 1]] us long with reltol 1e-4 and a maximum step of 1/(40 f_rf).\
        The tones stay off until [microseconds [twotone::step_time 0]] us, and the window from\
        [microseconds $floor_from] to [microseconds $floor_to] us gives the numerical floor in the 9 and\
        12 MHz bins; the level then holds for [microseconds $twotone::level_time] us and is read over its last\
        microsecond. The tone column is the mean in dB of the outputs at 10 and 11 MHz, and the IM3 column the\
        mean of the products at 9 and 12 MHz, each in dBV of the differential peak amplitude. The floor is the\
        larger of its two bins."] ""
    lappend lines {*}[wrap "The verdict applies the model bench's rules to each level. A level whose smaller product\
        lies less than [format %g $twotone::floor_margin_db] dB above the floor is withheld, and so is one whose\
        products differ by more than [format %g $twotone::spread_limit] dB or do not agree on the sign of a cubic.\
        Any other gives the IIP3 that it implies, P + (tone - IM3)/2, from the mean ratio of each product to the\
        tone beside it. The model bench runs [levels_text $twotone::levels] after one tones-off window and takes a3\
        from the cleared level with the lowest implied IIP3, so the model is never more linear than the\
        transistors at a swept level. It fails where a level withheld for its spread or sign has a larger\
        product that implies a lower IIP3 still."] ""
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
    # the log starts with the command, from which the plots read the levels
    set text "run: [join $command]\n"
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
    return [read_run $corner $folder $text $status]
}

# One corner's levels, judged, from signoff's text and its run folder.
proc sweep::read_run {corner folder text status} {
    variable levels
    variable verdict_figures
    set results [verdicts [results $corner $text $status $levels $verdict_figures]]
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
    if {[llength $arguments]} {
        error "unknown arguments '$arguments' (the sweep takes none)"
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
