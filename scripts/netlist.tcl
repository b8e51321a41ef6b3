package require Tcl 8.6

# Benches find devices by the nets they sit on, because an extracted cell keeps
# its labelled net names while its devices are renumbered.
namespace eval netlist {}

proc netlist::joined {text} {
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation line with nothing to continue: $line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $trimmed 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc netlist::clean {line} {
    regsub {\s\$.*$} $line "" line
    set line [string trim $line]
    if {[string index $line 0] eq "*"} {
        return ""
    }
    return $line
}

proc netlist::lines {text} {
    set result {}
    foreach line [joined $text] {
        set line [clean $line]
        if {$line ne ""} {
            lappend result [string tolower $line]
        }
    }
    return $result
}

# {name kind nodes model}, the kind being mos, resistor, capacitor, instance
# or source
proc netlist::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend positional $word
    }
    switch -- [string index $name 0] {
        x {
            if {[llength $positional] < 2} {
                error "instance with no nodes: $line"
            }
            set model [lindex $positional end]
            set nodes [lrange $positional 0 end-1]
            if {[string match *fet* $model]} {
                set kind mos
            } elseif {[string match *__res_* $model]} {
                set kind resistor
            } elseif {[string match *__cap_* $model]} {
                set kind capacitor
            } else {
                set kind instance
            }
        }
        m {
            if {[llength $positional] < 5} {
                error "mosfet with fewer than four nodes: $line"
            }
            set nodes [lrange $positional 0 3]
            set model [lindex $positional 4]
            set kind mos
        }
        r - c - v - i {
            if {[llength $positional] < 2} {
                error "two-terminal element with fewer than two nodes: $line"
            }
            set nodes [lrange $positional 0 1]
            set model [lindex $positional 2]
            set kind [dict get {r resistor c capacitor v source i source} [string index $name 0]]
        }
        default {
            error "element type of '$name' is not known: $line"
        }
    }
    if {$kind eq "mos" && [llength $nodes] != 4} {
        error "mosfet '$name' has [llength $nodes] nodes where four were expected"
    }
    return [list $name $kind $nodes $model]
}

proc netlist::cells {text} {
    set cells {}
    set cell ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                error "subcircuit [lindex $words 1] opens inside $cell"
            }
            set cell [lindex $words 1]
            if {[dict exists $cells $cell]} {
                error "$cell is defined twice"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} { break }
                lappend ports $word
            }
            set devices {}
            continue
        }
        if {$first eq ".ends"} {
            if {$cell eq ""} {
                error ".ends outside a subcircuit"
            }
            dict set cells $cell [dict create ports $ports devices $devices]
            set cell ""
            continue
        }
        if {$cell eq "" || [string index $first 0] eq "."} {
            continue
        }
        lappend devices [device $line]
    }
    if {$cell ne ""} {
        error "$cell has no .ends"
    }
    return $cells
}

proc netlist::cell {cells name} {
    set name [string tolower $name]
    if {![dict exists $cells $name]} {
        error "no .subckt $name in the netlist"
    }
    return [dict get $cells $name]
}

proc netlist::instances {cells parent} {
    set result {}
    foreach device [dict get [cell $cells $parent] devices] {
        lassign $device name kind nodes model
        if {$kind eq "instance"} {
            dict set result $name $model
        }
    }
    return $result
}

# The name, in lower case, of the one instance of cell in parent.
proc netlist::instance {cells parent cell} {
    set found {}
    dict for {instance model} [instances $cells $parent] {
        if {[string tolower $model] eq [string tolower $cell]} {
            lappend found [string tolower $instance]
        }
    }
    if {[llength $found] != 1} {
        error "$parent has [llength $found] instances of $cell where one was expected"
    }
    return [lindex $found 0]
}

proc netlist::diffusion {nodes} {
    return [list [lindex $nodes 0] [lindex $nodes 2]]
}

# Units in series meet at nets that touch two resistor ends and nothing else,
# and each unit of such a chain is given the chain's two outer nets, so a load
# drawn in units is still found between vdd and its drain.
proc netlist::resistor_ends {cell_dict} {
    set ports [dict get $cell_dict ports]
    set devices [dict get $cell_dict devices]

    set touches {}
    set resistors {}
    foreach device $devices {
        lassign $device name kind nodes model
        switch -- $kind {
            capacitor { continue }
            resistor {
                set ends [lrange $nodes 0 1]
                dict set resistors $name $ends
                foreach net $ends { dict lappend touches $net r }
            }
            default {
                foreach net $nodes { dict lappend touches $net d }
            }
        }
    }

    set inner {}
    dict for {net list} $touches {
        if {$net ni $ports && $list eq {r r}} {
            dict set inner $net 1
        }
    }

    # union of resistors across inner nets
    set group {}
    dict for {name ends} $resistors {
        dict set group $name $name
    }
    set root [list apply {{group name} {
        while {[dict get $group $name] ne $name} {
            set name [dict get $group $name]
        }
        return $name
    }}]
    set at {}
    dict for {name ends} $resistors {
        foreach net $ends {
            if {[dict exists $inner $net]} {
                dict lappend at $net $name
            }
        }
    }
    dict for {net names} $at {
        lassign $names first second
        set a [{*}$root $group $first]
        set b [{*}$root $group $second]
        if {$a ne $b} {
            dict set group $a $b
        }
    }

    set outer {}
    dict for {name ends} $resistors {
        set key [{*}$root $group $name]
        foreach net $ends {
            if {![dict exists $inner $net]} {
                dict lappend outer $key $net
            }
        }
    }
    set result {}
    dict for {name ends} $resistors {
        set key [{*}$root $group $name]
        set nets [expr {[dict exists $outer $key] ? [lsort [dict get $outer $key]] : {}}]
        dict set result $name $nets
    }
    return $result
}

# source and drain may come either way round from extraction
proc netlist::mosfets {cell_dict gate diffusion {model_pattern *}} {
    set found {}
    foreach device [dict get $cell_dict devices] {
        lassign $device name kind nodes model
        if {$kind ne "mos" || ![string match $model_pattern $model]} {
            continue
        }
        if {[lindex $nodes 1] ne $gate} {
            continue
        }
        set sides [diffusion $nodes]
        set matched 1
        foreach net $diffusion {
            set index [lsearch -exact $sides $net]
            if {$index < 0} {
                set matched 0
                break
            }
            set sides [lreplace $sides $index $index]
        }
        if {$matched} {
            lappend found $name
        }
    }
    return $found
}
