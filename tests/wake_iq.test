package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 tests
source [file join $root scripts wake_post.tcl]
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wake-iq-test-[pid]]
file mkdir $scratch_root

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

proc scratch {} {
    set folder [file join $::scratch_root run[incr ::scratch_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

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

# piecewise linear through {time value ...}, flat outside
proc envelope {t points} {
    set previous_time -Inf
    set previous_value [lindex $points 1]
    foreach {time value} $points {
        if {$t < $time} {
            if {$previous_time == -Inf} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($t - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $previous_value
}

proc figure {figures name} {
    dict get $figures $name
}

# The request rises at 100 ns in I/Q mode, iq_req falls at 2 us and rises at
# 3.2 us. Each output is 0.1 V once settled in I/Q mode, the I output 0.14 V
# in IF mode, and both are muted by the precharge after the change until
# 3.6 us. Each end gives the time at which an output reaches 0.1 V.
proc wake_iq_folder {args} {
    array set option {i_end 0.7e-6 q_end 0.7e-6 i_change_end 3.8e-6 q_change_end 3.8e-6 reference 0.1
        ready {0 0 1.05e-6 1.8 2.1e-6 0 2.95e-6 1.8 3.3e-6 0 4.15e-6 1.8} idle {0 0 0} q_cm 0.5}
    array set option $args
    set folder [scratch]
    set channel [open [file join $folder wake_iq_op.txt] w]
    puts $channel $option(idle)
    close $channel

    set i_points [list 0.2e-6 0.0 $option(i_end) 0.1 2.0e-6 0.1 2.0001e-6 0.14 3.2e-6 0.14 3.2001e-6 0.0 \
        3.6e-6 0.0 $option(i_change_end) 0.1]
    set q_points [list 0.2e-6 0.0 $option(q_end) 0.1 2.0e-6 0.1 2.0001e-6 0.0 3.6e-6 0.0 $option(q_change_end) 0.1]
    set sine {sin(2.0 * acos(-1.0) * 10e6 * $t)}
    set cosine {cos(2.0 * acos(-1.0) * 10e6 * $t)}
    write_wrdata [file join $folder wake_iq_if.txt] 4.8e-6 0.5e-9 [list \
        "expr {\[envelope \$t {$i_points}\] * $cosine}" {expr 0.5} \
        "expr {\[envelope \$t {$q_points}\] * $sine}" {expr 0.5} {expr 0.5} \
        "expr {$option(reference) * $cosine}" {expr 0.5} \
        "expr {0.1 * $sine}" "expr $option(q_cm)" {expr 0.5}]

    set step 0.1e-9
    set request "envelope \$t {0.1e-6 0.0 [expr {0.1e-6 + $step}] 1.8}"
    set mode "envelope \$t {2.0e-6 1.8 [expr {2.0e-6 + $step}] 0.0 3.2e-6 0.0 [expr {3.2e-6 + $step}] 1.8}"
    set ready_points {}
    set level 0
    foreach {time value} $option(ready) {
        lappend ready_points $time $level [expr {$time + $step}] $value
        set level $value
    }
    write_wrdata [file join $folder wake_iq_logic.txt] 4.8e-6 0.5e-9 [list \
        "expr {\[$request\]}" "expr {\[$mode\]}" {expr 0.0} {expr 0.0} \
        "expr {\[envelope \$t {$ready_points}\]}" {expr 0.0}]
    return $folder
}

set plain [wake::iq_figures [wake_iq_folder] 1.8]

test wake-iq-1 {ready 950 ns after the request sets the I/Q wake-up time} -body {
    figure $plain wake_iq_us
} -match near -result {0.95 0.002}

test wake-iq-2 {ready 950 ns after the change of mode sets its wake-up time} -body {
    figure $plain wake_mode_change_us
} -match near -result {0.95 0.002}

test wake-iq-3 {the ready delays} -body {
    list [format %.4f [figure $plain ready_iq_us]] [format %.4f [figure $plain ready_mode_change_us]]
} -result {0.9500 0.9500}

test wake-iq-4 {final gains of both outputs of both instances} -body {
    lmap name {if_gain_iq_db if_q_gain_db reference_gain_iq_db reference_q_gain_db} {
        expr {abs([figure $plain $name] - 30.0) < 0.01}
    }
} -result {1 1 1 1}

# the later output sets the figure, whichever it is
test wake-iq-5 {a slow Q output sets the I/Q wake-up time} -body {
    figure [wake::iq_figures [wake_iq_folder q_end 1.5e-6] 1.8] wake_iq_us
} -match near -result {1.35 0.1}

test wake-iq-6 {a slow I output sets the I/Q wake-up time} -body {
    figure [wake::iq_figures [wake_iq_folder i_end 1.5e-6] 1.8] wake_iq_us
} -match near -result {1.35 0.1}

test wake-iq-7 {a slow Q output after the change sets its wake-up time} -body {
    figure [wake::iq_figures [wake_iq_folder q_change_end 4.25e-6] 1.8] wake_mode_change_us
} -match near -result {1.0 0.02}

test wake-iq-8 {a slow I output after the change sets its wake-up time} -body {
    figure [wake::iq_figures [wake_iq_folder i_change_end 4.25e-6] 1.8] wake_mode_change_us
} -match near -result {1.0 0.02}

# failures

test wake-iq-9 {a change of mode that leaves ready high gives no figure} -body {
    wake::iq_figures [wake_iq_folder ready {0 0 1.05e-6 1.8 2.1e-6 0 2.95e-6 1.8}] 1.8
} -returnCodes error -match glob -result {*never crosses*}

test wake-iq-10 {ready that rises only after the change to IF mode gives no figure} -body {
    wake::iq_figures [wake_iq_folder ready {0 0 2.95e-6 1.8 3.3e-6 0 4.15e-6 1.8}] 1.8
} -returnCodes error -result {ready did not rise in I/Q mode before the change to IF mode}

test wake-iq-11 {a final Q gain 1 dB off the powered-up instance fails} -body {
    wake::iq_figures [wake_iq_folder q_change_end 3.8e-6 reference 0.1122] 1.8
} -returnCodes error -match glob -result {*not settled*}

test wake-iq-12 {en_q high at the operating point withholds every figure} -body {
    wake::iq_figures [wake_iq_folder idle {0 0 1.8}] 1.8
} -returnCodes error -match glob -result {wake: en_q is 1.8 V at the operating point*}

test wake-iq-13 {a reference Q output far from vcm gives no figure} -body {
    wake::iq_figures [wake_iq_folder q_cm 0.3] 1.8
} -returnCodes error -match glob -result {wake_iq, powered-up instance, Q output: IF common mode is -200 mV*}

test wake-iq-14 {a missing logic trace fails} -body {
    set folder [wake_iq_folder]
    file delete [file join $folder wake_iq_logic.txt]
    wake::iq_figures $folder 1.8
} -returnCodes error -match glob -result {*no such file*}

test wake-iq-15 {an operating point without en_q fails} -body {
    wake::iq_figures [wake_iq_folder idle {0 0}] 1.8
} -returnCodes error -match glob -result {*one row of en, pre, en_q expected}

file delete -force $scratch_root
cleanupTests
