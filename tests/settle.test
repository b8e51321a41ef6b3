package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts settle.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hm_settle_[pid]]
file mkdir $scratch

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

# run folder written as a startup testbench would

proc write_exponential {path from to tau start stop} {
    set channel [open $path w]
    set time 0.0
    set k 0
    while {$time <= $stop} {
        set value [expr {$time < $start ? $from : $to + ($from - $to) * exp(-($time - $start) / $tau)}]
        puts $channel [format " %.10e  %.10e " $time $value]
        set time [expr {$time + 2e-9 * (1.0 + 0.6 * sin(0.7 * $k))}]
        incr k
    }
    close $channel
}

proc write_run {directory vdd_tau gnd_tau step_tau {target 0.5}} {
    file delete -force $directory
    file mkdir $directory
    write_exponential [file join $directory startup_vdd.txt] 1.8 $target $vdd_tau 0.1e-6 2e-6
    write_exponential [file join $directory startup_gnd.txt] 0.0 $target $gnd_tau 0.1e-6 2e-6
    write_exponential [file join $directory startup_step.txt] [expr {$target + 0.3}] $target $step_tau 1.0e-6 2e-6
    set channel [open [file join $directory cm_op.txt] w]
    puts $channel [format " %.10e  %.10e " 0.5 $target]
    close $channel
}

# Runs the script as a bench would and returns its exit status, standard
# output and standard error.
proc run_settle {directory args} {
    set saved [array get ::env SIGNOFF_DIR]
    if {$directory eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $directory
    }
    set output_file [file join $::scratch stdout.txt]
    set error_file [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $::script {*}$args > $output_file 2> $error_file}]
    array set ::env $saved
    foreach name {output message} path [list $output_file $error_file] {
        set channel [open $path]
        set $name [string trim [read $channel]]
        close $channel
        file delete $path
    }
    list $status $output $message
}

proc figure {result} {
    lassign $result status output
    if {$status != 0 || ![regexp {^settle_us = (\S+)$} $output -> value]} {
        return "no figure: $result"
    }
    return $value
}

set run [file join $scratch run]

# A start of V0 from the target with time constant tau enters the 20 mV band
# after tau * ln(V0 / 20 mV): 0.4174 us for 1.3 V and 100 ns, 0.6438 us for
# 0.5 V and 200 ns, 0.1354 us for the 0.3 V step and 50 ns.
test settle-script-1.1 {worst case is the start from ground} -setup {
    write_run $run 100e-9 200e-9 50e-9
} -body {
    figure [run_settle $run -en 100n -step 1u]
} -match near -result {0.6438 0.002}

test settle-script-1.2 {worst case is the start from vdd} -setup {
    write_run $run 200e-9 100e-9 50e-9
} -body {
    figure [run_settle $run -en 100n -step 1u]
} -match near -result {0.8349 0.002}

test settle-script-1.3 {worst case is the step} -setup {
    write_run $run 100e-9 100e-9 250e-9
} -body {
    figure [run_settle $run -en 100n -step 1u]
} -match near -result {0.6770 0.002}

test settle-script-1.4 {latched at vdd reads the whole run} -setup {
    write_run $run 100e-9 100e-9 50e-9
    write_exponential [file join $run startup_vdd.txt] 1.8 1.8 100e-9 0.1e-6 2e-6
} -body {
    figure [run_settle $run -en 100n -step 1u]
} -match near -result {1.9 0.005}

test settle-script-1.5 {target given on the command line} -setup {
    write_run $run 100e-9 100e-9 50e-9 0.45
    file delete [file join $run cm_op.txt]
} -body {
    figure [run_settle $run -en 100n -step 1u -target 0.45]
} -match near -result {0.4212 0.002}

test settle-script-1.6 {missing trace} -setup {
    write_run $run 100e-9 100e-9 50e-9
    file delete [file join $run startup_step.txt]
} -body {
    run_settle $run -en 100n -step 1u
} -match glob -result {1 {} {settle: *startup_step.txt: no such file}}

test settle-script-1.7 {garbled operating point} -setup {
    write_run $run 100e-9 100e-9 50e-9
    set channel [open [file join $run cm_op.txt] w]
    puts $channel " 5.0e-01  4.9e-0l "
    close $channel
} -body {
    run_settle $run -en 100n -step 1u
} -match glob -result {1 {} {settle: *is not a number}}

test settle-script-1.8 {run folder not given} -body {
    run_settle "" -en 100n
} -match glob -result {1 {} {settle: SIGNOFF_DIR is not set}}

test settle-script-1.9 {enable time missing} -setup {
    write_run $run 100e-9 100e-9 50e-9
} -body {
    run_settle $run -step 1u
} -match glob -result {1 {} {settle: usage:*}}

file delete -force $scratch
cleanupTests
