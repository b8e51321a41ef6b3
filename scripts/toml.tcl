source [file join [file dirname [file normalize [info script]]] hmmeasure.tcl]

# The subset of toml that the configurations use: tables, arrays of tables,
# strings, numbers, booleans, one-line arrays and inline tables.
namespace eval toml {}

proc toml::read {path} {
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

proc toml::close_table {result target current} {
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

proc toml::strip_comment {line} {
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
proc toml::split_items {text} {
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

proc toml::value {raw} {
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
