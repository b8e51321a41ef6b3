package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 tests
source [file join $root scripts s11_post.tcl]
source [file join $root scripts wake_post.tcl]
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] guards-test-[pid]]
file mkdir $scratch_root

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

proc folder_with {name text} {
    set folder [file join $::scratch_root run[incr ::scratch_count]]
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# s11

test s11-worst-1 {the higher s11 of the two lo states, listed first} -body {
    s11::figures [folder_with s11_states.txt "1 12.0 -11.5\n0 -8.0 -14.2\n"]
} -result {s11_max_db -11.5}

test s11-worst-2 {the higher s11 of the two lo states, listed second} -body {
    s11::figures [folder_with s11_states.txt "1 12.0 -14.2\n0 -8.0 -11.5\n"]
} -result {s11_max_db -11.5}

test s11-guard-1 {an IF common mode 60 mV above vcm gives no figure} -body {
    s11::figures [folder_with s11_states.txt "1 60.0 -14.2\n0 10.0 -14.0\n"]
} -returnCodes error -match glob -result {*60 mV from vcm, so no figure*}

test s11-guard-2 {an IF common mode 55 mV below vcm in the second state gives no figure} -body {
    s11::figures [folder_with s11_states.txt "1 5.0 -14.2\n0 -55.0 -14.0\n"]
} -returnCodes error -match glob -result {*lo state 0*-55 mV from vcm*}

test s11-states-1 {one lo state missing fails} -body {
    s11::figures [folder_with s11_states.txt "1 5.0 -14.2\n"]
} -returnCodes error -match glob -result {*lo states 1 where 1, 0 were expected}

test s11-garbled-1 {a garbled line fails} -body {
    s11::figures [folder_with s11_states.txt "1 5.0 -14.2\n0 &cm_error_mv -14.0\n"]
} -returnCodes error -match glob -result {*is not a number}

test s11-missing-1 {a missing file fails} -body {
    s11::figures [file join $scratch_root nowhere]
} -returnCodes error -match glob -result {*no such file}

# s11 in the I/Q quarter states

test s11-quarter-1 {the highest s11 of the four quarter states, listed first} -body {
    s11::quarter_figures [folder_with s11_quarters.txt "1 2.0 -3.0 -10.8\n2 1.0 4.0 -13.1\n3 0.0 0.0 -12.9\n4 -1.0 2.0 -13.0\n"]
} -result {s11_iq_max_db -10.8}

test s11-quarter-2 {the highest s11 of the four quarter states, listed last} -body {
    s11::quarter_figures [folder_with s11_quarters.txt "1 2.0 -3.0 -13.1\n2 1.0 4.0 -12.9\n3 0.0 0.0 -13.0\n4 -1.0 2.0 -10.8\n"]
} -result {s11_iq_max_db -10.8}

test s11-quarter-3 {a Q common mode 60 mV above vcm in quarter state 2 gives no figure} -body {
    s11::quarter_figures [folder_with s11_quarters.txt "1 2.0 -3.0 -13.1\n2 1.0 60.0 -12.9\n3 0.0 0.0 -13.0\n4 -1.0 2.0 -10.8\n"]
} -returnCodes error -match glob -result {s11 in quarter state 2: Q common mode is 60 mV from vcm*}

test s11-quarter-4 {an I common mode 55 mV below vcm in quarter state 4 gives no figure} -body {
    s11::quarter_figures [folder_with s11_quarters.txt "1 2.0 -3.0 -13.1\n2 1.0 4.0 -12.9\n3 0.0 0.0 -13.0\n4 -55.0 2.0 -10.8\n"]
} -returnCodes error -match glob -result {s11 in quarter state 4: I common mode is -55 mV from vcm*}

test s11-quarter-5 {a quarter state missing fails} -body {
    s11::quarter_figures [folder_with s11_quarters.txt "1 2.0 -3.0 -13.1\n2 1.0 4.0 -12.9\n4 -1.0 2.0 -10.8\n"]
} -returnCodes error -match glob -result {*quarter states 1, 2, 4 where 1, 2, 3, 4 were expected}

test s11-quarter-6 {the IF mode's three columns fail} -body {
    s11::quarter_figures [folder_with s11_quarters.txt "1 5.0 -14.2\n0 -8.0 -14.0\n"]
} -returnCodes error -match glob -result {*3 columns where quarter, two common-mode errors and s11 were expected}

test s11-quarter-7 {a garbled line fails} -body {
    s11::quarter_figures [folder_with s11_quarters.txt "1 2.0 -3.0 -13.1\n2 1.0 &cm_q -12.9\n3 0.0 0.0 -13.0\n4 -1.0 2.0 -10.8\n"]
} -returnCodes error -match glob -result {*is not a number}

test s11-quarter-8 {a missing file fails} -body {
    s11::quarter_figures [folder_with s11_states.txt "1 12.0 -11.5\n0 -8.0 -14.2\n"]
} -returnCodes error -match glob -result {*s11_quarters.txt: no such file}

# wake idle guard

test wake-idle-1 {en and pre low at the operating point pass} -body {
    wake::check_idle [file join [folder_with wake_op.txt "0.0 1e-4\n"] wake_op.txt]
} -result {}

test wake-idle-2 {en high at the operating point gives no figure} -body {
    wake::check_idle [file join [folder_with wake_op.txt "1.8 0.0\n"] wake_op.txt]
} -returnCodes error -match glob -result {wake: en is 1.8 V at the operating point*}

test wake-idle-3 {pre high at the operating point gives no figure} -body {
    wake::check_idle [file join [folder_with wake_op.txt "0.0 0.9\n"] wake_op.txt]
} -returnCodes error -match glob -result {wake: pre is 0.9 V at the operating point*}

test wake-idle-4 {a missing operating-point file fails} -body {
    wake::check_idle [file join $scratch_root nowhere wake_op.txt]
} -returnCodes error -match glob -result {*no such file}

# operating-point guard of the command benches

test op-guard-1 {an IF common mode 30 mV above vcm passes and returns the offset} -body {
    post::check_operating_point {if_cm 0.53 vcm 0.50} headroom
} -match near -result {0.03 1e-9}

test op-guard-2 {60 mV above vcm gives no figure} -body {
    post::check_operating_point {if_cm 0.56 vcm 0.50} headroom
} -returnCodes error -match glob -result {headroom: IF common mode is 60 mV from vcm, so no figure is given}

test op-guard-3 {60 mV below vcm gives no figure} -body {
    post::check_operating_point {if_cm 0.44 vcm 0.50} noise
} -returnCodes error -match glob -result {noise: IF common mode is -60 mV from vcm*}

test op-guard-4 {a missing vcm fails} -body {
    post::check_operating_point {if_cm 0.50} noise
} -returnCodes error -result {noise: no vcm}

file delete -force $scratch_root
cleanupTests
