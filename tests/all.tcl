set directory [file dirname [file normalize [info script]]]

# known misses
set listed [dict create]
set misses_file [file join $directory known_misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set listed $name $reason
    }
    close $channel
}

# Each file runs in its own tclsh, so a file that dies outside a test is
# counted as one failure under its own name instead of stopping the run.
set passed 0
set failed {}
foreach test_file [lsort [glob -nocomplain -directory $directory *.test]] {
    set name [file tail $test_file]
    catch {exec [info nameofexecutable] $test_file 2>@1} output
    puts $output

    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total file_passed skipped file_failed]} {
        lappend failed $name
        continue
    }
    incr passed $file_passed
    set names [regexp -all -line -inline {^==== (\S+) FAILED$} $output]
    set failed_names {}
    foreach {line test_name} $names {
        lappend failed_names $test_name
    }
    if {[llength $failed_names] != $file_failed} {
        lappend failed_names $name
    }
    lappend failed {*}$failed_names
}

# report
set unlisted 0
foreach name $failed {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name ([dict get $listed $name])"
    } else {
        puts "failed: $name"
        incr unlisted
    }
}
puts "unit: $passed passed, [llength $failed] failed"
exit [expr {$unlisted > 0}]
