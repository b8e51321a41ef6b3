package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 tests
source [file join $root scripts conv_post.tcl]
source [file join $root scripts wake_post.tcl]
set cases [file join $root tests cases]
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] post-test-[pid]]
file mkdir $scratch_root

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

# synthetic run folders

proc scratch {} {
    set folder [file join $::scratch_root run[incr ::scratch_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# wrdata layout: a time column before every vector
proc write_wrdata {path stop step functions} {
    set channel [open $path w]
    for {set k 0} {$k * $step <= $stop * (1 + 1e-12)} {incr k} {
        set t [expr {$k * $step}]
        set fields {}
        foreach function $functions {
            lappend fields $t [apply [list t $function] $t]
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

proc tone {amplitude {cm 0.5}} {
    return "expr {$cm + $amplitude * sin(2.0 * acos(-1.0) * 10e6 * \$t + 0.3)}"
}

proc conv_folder {amplitudes {cm 0.5}} {
    set folder [scratch]
    foreach frequency {433 674 915} amplitude $amplitudes {
        write_wrdata [file join $folder conv_$frequency.txt] 1e-6 1e-9 \
            [list [tone $amplitude 0] [list expr $cm] {expr 0.5}]
    }
    return $folder
}

proc figure {figures name} {
    dict get $figures $name
}

# conv

test conv-gain-1 {gain of a known tone against the 3.1623 mV available amplitude} -body {
    figure [conv::figures [conv_folder {0.1 0.1 0.1}]] gain_433_db
} -match near -result {30.0 0.01}

test conv-worst-1 {lowest gain and spread, lowest at 433 MHz} -body {
    set figures [conv::figures [conv_folder {0.05 0.1 0.2}]]
    list [format %.2f [figure $figures gain_min_db]] [format %.2f [figure $figures gain_flat_db]]
} -result {23.98 12.04}

test conv-worst-2 {lowest gain and spread, lowest at 915 MHz} -body {
    set figures [conv::figures [conv_folder {0.2 0.1 0.05}]]
    list [format %.2f [figure $figures gain_min_db]] [format %.2f [figure $figures gain_flat_db]]
} -result {23.98 12.04}

test conv-cm-1 {an IF common mode 60 mV above vcm gives no figure} -body {
    conv::figures [conv_folder {0.1 0.1 0.1} 0.56]
} -returnCodes error -match glob -result {*common mode is 60 mV from vcm*}

test conv-cm-2 {40 mV below vcm still gives figures} -body {
    figure [conv::figures [conv_folder {0.1 0.1 0.1} 0.46]] gain_915_db
} -match near -result {30.0 0.01}

test conv-missing-1 {a missing run fails} -body {
    set folder [conv_folder {0.1 0.1 0.1}]
    file delete [file join $folder conv_674.txt]
    conv::figures $folder
} -returnCodes error -match glob -result {*no such file*}

# wake

# The request rises at 100 ns and the IF grows to its full 0.1 V by 700 ns.
proc wake_folder {ready_edge {growth_end 0.7e-6} {reference 0.1} {idle {0 0}}} {
    set folder [scratch]
    set channel [open [file join $folder wake_op.txt] w]
    puts $channel $idle
    close $channel
    set growth "expr {min(1.0, max(0.0, (\$t - 0.2e-6) / ($growth_end - 0.2e-6)))}"
    write_wrdata [file join $folder wake_if.txt] 2.5e-6 0.5e-9 [list \
        "expr {0.1 * \[apply {t {$growth}} \$t\] * sin(2.0 * acos(-1.0) * 10e6 * \$t)}" \
        {expr 0.5} {expr 0.5} \
        "expr {$reference * sin(2.0 * acos(-1.0) * 10e6 * \$t)}" {expr 0.5} {expr 0.5}]
    if {$ready_edge eq "rise"} {
        set ready {expr {$t < 1.05e-6 ? 0.0 : 1.8}}
    } else {
        set ready {expr {$t < 1.05e-6 ? 1.8 : 0.0}}
    }
    write_wrdata [file join $folder wake_logic.txt] 2.5e-6 0.5e-9 [list \
        {expr {$t < 0.1e-6 ? 0.0 : 1.8}} {expr 0.0} {expr 0.0} $ready]
    return $folder
}

test wake-ready-1 {ready 950 ns after the request sets the wake-up time} -body {
    figure [wake::figures [wake_folder rise] 1.8] wake_us
} -match near -result {0.95 0.002}

test wake-gain-1 {the IF still growing after ready sets the wake-up time} -body {
    figure [wake::figures [wake_folder rise 1.5e-6] 1.8] wake_us
} -match near -result {1.3 0.1}

test wake-gain-2 {final gain of the sequenced instance} -body {
    figure [wake::figures [wake_folder rise] 1.8] if_gain_db
} -match near -result {29.999 0.01}

test wake-edge-1 {a ready that only falls is no wake-up} -body {
    wake::figures [wake_folder fall] 1.8
} -returnCodes error -match glob -result {*never crosses*}

test wake-reference-1 {a final gain 1 dB off the powered-up instance fails} -body {
    wake::figures [wake_folder rise 0.7e-6 0.1122] 1.8
} -returnCodes error -match glob -result {*not settled*}

test wake-idle-5 {bridges that start high withhold every wake figure} -body {
    wake::figures [wake_folder rise 0.7e-6 0.1 {1.8 1.8}] 1.8
} -returnCodes error -match glob -result {wake: en is 1.8 V at the operating point*}

test wake-missing-1 {a missing logic trace fails} -body {
    set folder [wake_folder rise]
    file delete [file join $folder wake_logic.txt]
    wake::figures $folder 1.8
} -returnCodes error -match glob -result {*no such file*}

# cpu time

test cpu-1 {self and children from a known stat line, its command name holding parentheses} -body {
    list [expr {[post::cpu_seconds all [file join $cases stat_known.txt]] * [post::clock_ticks]}] \
        [expr {[post::cpu_seconds children [file join $cases stat_known.txt]] * [post::clock_ticks]}]
} -result {600.0 400.0}

test cpu-2 {a child that has been waited for is counted, and self adds to it} -body {
    set before [post::cpu_seconds children]
    exec [info nameofexecutable] << {set end [expr {[clock milliseconds] + 300}]; while {[clock milliseconds] < $end} {}}
    set children [expr {[post::cpu_seconds children] - $before}]
    list [expr {$children > 0.2 && $children < 2.0}] [expr {[post::cpu_seconds] >= [post::cpu_seconds children]}]
} -result {1 1}

test cpu-short-1 {a stat line cut before the children's times fails} -body {
    post::cpu_seconds all [file join $cases stat_short.txt]
} -returnCodes error -match glob -result {*stat_short.txt: 12 fields after the command name}

test cpu-garbled-1 {a time that is no count of ticks fails} -body {
    post::cpu_seconds children [file join $cases stat_garbled.txt]
} -returnCodes error -match glob -result {*"3.5" is not a count of clock ticks}

test cpu-missing-1 {a missing stat file fails} -body {
    post::cpu_seconds all [file join $cases stat_absent.txt]
} -returnCodes error -match glob -result {*no such file}

test cpu-whose-1 {only all or children are counted} -body {
    post::cpu_seconds self
} -returnCodes error -result {cpu_seconds counts all or children, not "self"}

cleanupTests
file delete -force $scratch_root
