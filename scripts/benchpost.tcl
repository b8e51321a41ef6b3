package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] hmmeasure.tcl]

namespace eval post {
    variable if_frequency 10e6
    # available amplitude of the -40 dBm source, half its 6.3246 mV EMF
    variable rf_available 3.1623e-3
    variable cm_limit 0.05
}

proc post::mean {trace from to} {
    lassign $trace times
    set count [expr {max(256, [lsearch -bisect -real -sorted $times $to] - [lsearch -bisect -real -sorted $times $from])}]
    set step [expr {($to - $from) / double($count - 1)}]
    set samples [hm::resample $trace $from $step $count]
    return [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
}

# A bench whose IF common mode sits far from vcm has linearised a latched or
# dead amplifier, so it gives no figure at all.
proc post::check_common_mode {cm_trace vcm_trace from to what} {
    variable cm_limit
    set offset [expr {[mean $cm_trace $from $to] - [mean $vcm_trace $from $to]}]
    if {abs($offset) > $cm_limit} {
        error [format "%s: IF common mode is %.0f mV from vcm, so no figure is given" $what [expr {$offset * 1e3}]]
    }
    return $offset
}

# The same guard for an operating point printed as if_cm and vcm.
proc post::check_operating_point {entries what} {
    variable cm_limit
    foreach name {if_cm vcm} {
        if {![dict exists $entries $name]} {
            error "$what: no $name"
        }
    }
    set offset [expr {[dict get $entries if_cm] - [dict get $entries vcm]}]
    if {abs($offset) > $cm_limit} {
        error [format "%s: IF common mode is %.0f mV from vcm, so no figure is given" $what [expr {$offset * 1e3}]]
    }
    return $offset
}

proc post::directory {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc post::print {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# cpu time

# CPU seconds of this process and of the children that it has waited for, or
# of those children alone when whose is children. A child that is still
# running counts nothing until it has been reaped.
proc post::cpu_seconds {{whose all} {path /proc/self/stat}} {
    if {$whose ni {all children}} {
        error "cpu_seconds counts all or children, not \"$whose\""
    }
    set text [read_file $path]
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    if {[string first ")" $text] < 0 || [llength $fields] < 15} {
        error "$path: [llength $fields] fields after the command name"
    }
    set counted [expr {$whose eq "all" ? [lrange $fields 11 14] : [lrange $fields 13 14]}]
    foreach field $counted {
        if {![string is integer -strict $field] || $field < 0} {
            error "$path: \"$field\" is not a count of clock ticks"
        }
    }
    return [expr {[tcl::mathop::+ {*}$counted] / double([clock_ticks])}]
}

proc post::clock_ticks {} {
    variable ticks
    if {![info exists ticks]} {
        set ticks [exec getconf CLK_TCK]
        if {![string is integer -strict $ticks] || $ticks <= 0} {
            error "getconf CLK_TCK gave \"$ticks\""
        }
    }
    return $ticks
}

proc post::run {script body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
}

# command benches

proc post::read_file {path} {
    return [hm::read_text $path]
}

proc post::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The run folder, header and cells that signoff hands a command bench.
proc post::command_inputs {} {
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    return [dict create \
        directory [file normalize $env(SIGNOFF_DIR)] \
        header [file normalize $env(SIGNOFF_HEADER)] \
        netlist [file normalize $env(SIGNOFF_NETLIST)]]
}

# The project's simulation top, with the wiring between the blocks, or "" when
# the cells already hold the top level.
proc post::top_level {text root {top hurdle_mixer}} {
    if {[regexp -nocase -line "^\\s*\\.subckt\\s+$top\\s" $text]} {
        return ""
    }
    set path [file join $root spice ${top}_sim.spice]
    if {![file isfile $path]} {
        error "missing $path"
    }
    return $path
}

proc post::spiceinit {directory} {
    set path [file join $directory .spiceinit]
    if {![file exists $path]} {
        write_file $path "set ngbehavior=hsa\nset num_threads=1\n"
    }
}

# Runs one deck in the current folder and returns its log. Any error line
# voids the run, as it does for signoff's own decks.
proc post::ngspice {deck log} {
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [read_file $log]
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    if {[regexp -line -nocase {^\s*error\M.*$} $text line]} {
        error "ngspice on $deck: $line"
    }
    return $text
}
