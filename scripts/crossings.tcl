#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval crossings {
    variable config crossings/crossings.toml
    variable document doc/crossings.rst
    variable out build/crossings
    variable jobs 3
    variable benches {
        s11 hm_core
        headroom {hm_core from its schematic, hm_bleed, hm_bias}
        stability {hm_tia and the two servos of hm_bias}
        startup hm_tia
    }
    variable fields {name process vdd temp res cap}
}

proc crossings::corners {path} {
    variable fields
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set corners {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend corners $corner }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set corner {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value] && $key in $fields} {
            dict set corner $key $value
        }
    }
    if {$inside} { lappend corners $corner }

    if {![llength $corners]} {
        error "$path: no \[\[corner\]\]"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    return $corners
}

# Rows keep signoff's own verdict and text.
proc crossings::summary {bench corner output status} {
    set figures ""
    set rows {}
    set netlists ""
    foreach line [split $output \n] {
        if {[regexp "^$bench $corner: (.*)$" $line -> text]} {
            set figures $text
        } elseif {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row verdict detail]} {
            lappend rows [list $row $verdict $detail]
        } elseif {[regexp {^Not a sign-off\. (.*?); runs in} $line -> text]} {
            set netlists $text
        }
    }
    if {$figures eq "" && ![llength $rows]} {
        set last [lindex [lsearch -all -inline -not -exact [split [string trim $output] \n] ""] end]
        set figures "no output from signoff (exit $status): $last"
    } elseif {$figures eq ""} {
        set figures "no figure printed"
    }
    return [dict create bench $bench corner $corner status $status figures $figures rows $rows netlists $netlists]
}

proc crossings::run_all {corners options} {
    variable config
    variable out
    variable jobs
    variable benches
    variable pending {}
    variable running 0
    variable outputs {}
    variable statuses {}

    foreach corner $corners {
        foreach {bench blocks} $benches {
            lappend pending [list $bench [dict get $corner name]]
        }
    }
    set order $pending
    file mkdir $out

    while {[llength $pending] || $running} {
        while {$running < $jobs && [llength $pending]} {
            set pending [lassign $pending job]
            lassign $job bench name
            set folder [file join $out $bench.$name]
            set command [list signoff sim $config $bench --corner $name --samples 0 -j 1 --out $folder {*}$options]
            puts "run: [join $command]"
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list crossings::collect $channel $bench $name]
            dict set outputs $bench.$name ""
            incr running
        }
        vwait crossings::running
    }

    set summaries {}
    foreach job $order {
        lassign $job bench name
        lappend summaries [summary $bench $name [dict get $outputs $bench.$name] \
            [dict get $statuses $bench.$name]]
    }
    return $summaries
}

proc crossings::collect {channel bench name} {
    variable outputs
    variable statuses
    variable running
    dict append outputs $bench.$name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    dict set statuses $bench.$name $status
    puts "done: $bench at $name (exit $status)"
    incr running -1
}

# rst

proc crossings::cell {text} {
    return [string map {| \\| * \\* ` \\`} $text]
}

proc crossings::table {headers rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $headers] $rows] {
        set first 1
        foreach value $row {
            set prefix [expr {$first ? "   * - " : "     - "}]
            lappend lines "$prefix[cell $value]"
            set first 0
        }
    }
    return [join $lines \n]
}

proc crossings::document {corners summaries started finished {options {}}} {
    variable config
    variable benches
    set lines {}
    lappend lines "Crossing corners" "================" ""
    lappend lines "This file is generated by scripts/crossings.tcl, which ``make crossings`` runs, and is not edited by hand."
    lappend lines "The run started at $started and ended at $finished (UTC)."
    lappend lines ""
    lappend lines "Each block's shortest bench is run once at each crossing of the process, supply and"
    lappend lines "temperature ranges, outside CI, from $config. Every row is judged by signoff against"
    lappend lines "the same limit as at the locked corners, and its verdict is copied here unchanged."
    lappend lines "The mismatch rows are left out."
    if {"--schematic" in $options} {
        lappend lines "This run was made with ``tclsh scripts/crossings.tcl --schematic``, which takes every block from its schematic."
    } else {
        lappend lines "hm_core is extracted from its layout in every bench but headroom, which reads its schematic,"
        lappend lines "and the other blocks are schematics. signoff calls every verdict \"on the schematic\", because"
        lappend lines "not every block of the configuration is drawn."
    }
    lappend lines "The headroom rows at 85 C and 1.7 V are judged at each crossing's process and passives with"
    lappend lines "that temperature and supply, as their \`\`at\`\` key says."
    lappend lines ""

    lappend lines "Corners" "-------" ""
    set rows {}
    foreach corner $corners {
        set passives [expr {[dict exists $corner res] ? "R [dict get $corner res], C [dict get $corner cap]" : "typical"}]
        lappend rows [list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" \
            "[dict get $corner temp] C" $passives]
    }
    lappend lines [table {corner process vdd temperature passives} $rows] ""

    lappend lines "Benches" "-------" ""
    set rows {}
    foreach {bench blocks} $benches {
        set netlists {}
        foreach summary $summaries {
            if {[dict get $summary bench] eq $bench && [dict get $summary netlists] ne ""} {
                lappend netlists [dict get $summary netlists]
            }
        }
        lappend rows [list $bench $blocks [join [lsort -unique $netlists] "; "]]
    }
    lappend lines [table {bench blocks {cells as signoff supplied them}} $rows] ""

    lappend lines "Rows" "----" ""
    set rows {}
    set failures {}
    foreach summary $summaries {
        set corner [dict get $summary corner]
        set bench [dict get $summary bench]
        if {![llength [dict get $summary rows]]} {
            lappend failures [list $corner $bench [dict get $summary figures]]
        }
        foreach row [dict get $summary rows] {
            lassign $row name verdict detail
            lappend rows [list $corner $name $verdict $detail]
            if {![string match met* $verdict]} {
                lappend failures [list $corner $name "$verdict: $detail"]
            }
        }
    }
    lappend lines [table {corner row verdict {value and limit}} $rows] ""

    lappend lines "Failures" "--------" ""
    if {[llength $failures]} {
        lappend lines [table {corner {row or bench} {what signoff printed}} $failures] ""
    } else {
        lappend lines "Every row was met at every crossing." ""
    }

    lappend lines "Figures" "-------" ""
    set rows {}
    foreach summary $summaries {
        lappend rows [list [dict get $summary corner] [dict get $summary bench] [dict get $summary figures]]
    }
    lappend lines [table {corner bench {figures as printed}} $rows]
    return [join $lines \n]\n
}

proc crossings::main {arguments} {
    variable config
    variable document
    set options {}
    foreach argument $arguments {
        if {$argument ne "--schematic"} {
            error "unknown argument '$argument' (only --schematic is taken)"
        }
        lappend options $argument
    }
    # an error inside a pipe's handler would otherwise leave vwait waiting
    interp bgerror {} [list apply {{message options} {
        puts stderr "crossings: $message"
        exit 1
    }}]

    set corners [corners $config]
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -timezone :UTC]
    set summaries [run_all $corners $options]
    set finished [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -timezone :UTC]

    set channel [open $document w]
    puts -nonewline $channel [document $corners $summaries $started $finished $options]
    close $channel
    puts "wrote $document"

    # a crossing that fails or could not be run makes the target fail
    set failed 0
    foreach summary $summaries {
        if {[dict get $summary status] != 0 || ![llength [dict get $summary rows]]} {
            incr failed
        }
        foreach row [dict get $summary rows] {
            if {![string match met* [lindex $row 1]]} {
                incr failed
            }
        }
    }
    if {$failed} {
        error "$failed rows or runs failed at the crossings, see $document"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
