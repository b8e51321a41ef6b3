#!/usr/bin/env tclsh
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here hmmeasure.tcl]

# Magic extracts every finger as a device of its own, which made the benches
# five times slower than one device for each group of equal fingers. Fingers
# join only where gate, body, model, l and w agree and drain and source are the
# same two nets in either order, and the joined device takes m, which ngspice
# applies to the kit's subcircuits like as many copies. Joining them into one
# wide device with nf would not do, because the kit's corner shift of the
# threshold scales with the instance's w. The group draws its mismatch once,
# so mult, which the kit's mismatch term divides by, makes that one draw as
# wide as the mean of that many fingers.
namespace eval fingers {
    variable areas {ad as pd ps}
}

proc fingers::parameters {words line} {
    set result {}
    foreach word $words {
        set pair [split $word =]
        if {[llength $pair] != 2 || [lindex $pair 1] eq ""} {
            error "parameter '$word' is not name=value: $line"
        }
        dict set result [string tolower [lindex $pair 0]] [lindex $pair 1]
    }
    foreach name {w l} {
        if {![dict exists $result $name]} {
            error "mosfet has no $name: $line"
        }
    }
    foreach name {ad as pd ps} {
        if {![dict exists $result $name]} {
            dict set result $name 0
        }
    }

    # magic writes large areas with a suffix (1.97342k)
    foreach name {w l ad as pd ps} {
        if {[catch {hm::number [dict get $result $name]} value]} {
            error "$name is not a number: $line"
        }
        dict set result $name [format %.6g $value]
    }
    return $result
}

proc fingers::merge {lines} {
    variable areas
    set result {}
    set groups {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [netlist::clean $line]]
        if {![string match {[xX]*} [lindex $words 0]] || ![regexp {__[np]fet_} [lindex $words 5]]} {
            lappend result $line
            continue
        }
        lassign $words name drain gate source body model
        set values [parameters [lrange $words 6 end] $line]
        if {[dict exists $values m] || [dict exists $values mult]} {
            error "mosfet already has m or mult: $line"
        }
        set key [list $gate $body [lsort [list $drain $source]] $model [lsort -stride 2 [dict remove $values {*}$areas]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain source $source \
                index [llength $result] values $values count 1]
            lappend result ""
            continue
        }

        # a finger drawn the other way round brings its source areas to the drain
        if {$drain ne [dict get $groups $key drain]} {
            set values [dict merge $values [dict create ad [dict get $values as] as [dict get $values ad] \
                pd [dict get $values ps] ps [dict get $values pd]]]
        }
        set total [dict get $groups $key values]
        foreach parameter $areas {
            dict set total $parameter [expr {[dict get $total $parameter] + [dict get $values $parameter]}]
        }
        dict set groups $key values $total
        dict set groups $key count [expr {[dict get $groups $key count] + 1}]
    }

    dict for {key group} $groups {
        lassign $key gate body pair model
        set values [dict get $group values]
        set count [dict get $group count]
        set text "[dict get $group name] [dict get $group drain] $gate [dict get $group source] $body $model"
        dict for {parameter value} [dict remove $values {*}$areas] {
            append text " $parameter=$value"
        }
        foreach parameter $areas {
            append text " $parameter=[format %.6g [expr {[dict get $values $parameter] / $count}]]"
        }
        if {$count > 1} {
            append text " mult=$count m=$count"
        }
        lset result [dict get $group index] $text
    }
    return $result
}

proc fingers::ports {schematic cell} {
    set cells [netlist::cells $schematic]
    return [dict get [netlist::cell $cells $cell] ports]
}

# flat extraction with no subcircuit around it, wrapped in the schematic's ports
proc fingers::netlist {cell extracted schematic} {
    set lines {}
    set nets {}
    foreach line [netlist::joined $extracted] {
        set clean [netlist::clean $line]
        if {$clean eq "" || [string index $clean 0] eq "."} {
            continue
        }
        lappend lines $clean
        set device [netlist::device [string tolower $clean]]
        lappend nets {*}[lindex $device 2]
    }
    if {![llength $lines]} {
        error "the extraction of $cell holds no device"
    }
    set ports [ports $schematic $cell]
    foreach port $ports {
        if {[lsearch -exact $nets [string tolower $port]] < 0} {
            error "port $port of $cell is on no extracted device"
        }
    }
    # A cell with no substrate tap of its own leaves Magic's VSUBS floating. In the
    # macro the substrate is vss, and a floating VSUBS moved the transient
    # fallback's operating point of hm_bleed's bench by 1.4 %.
    if {[lsearch -exact $nets vsubs] >= 0 && [lsearch -exact [string tolower $ports] vsubs] < 0} {
        set lines [lmap line $lines {regsub -all {(\s)VSUBS(?=\s|$)} $line {\10}}]
    }
    return [join [list "* $cell, extracted by Magic with its fingers joined by scripts/fingers.tcl" \
        ".subckt $cell [join $ports]" {*}[merge $lines] ".ends $cell"] \n]
}

proc fingers::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: fingers.tcl CELL EXTRACTED SCHEMATIC"
        exit 2
    }
    lassign $argv cell extracted schematic
    if {[catch {fingers::netlist $cell [fingers::read $extracted] [fingers::read $schematic]} text]} {
        puts stderr "fingers: $text"
        exit 1
    }
    puts $text
}
