package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 tests
source [file join $root scripts iq_post.tcl]
set cases [file join $root tests cases]
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] iq-test-[pid]]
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

# An IF tone with a residue at 905 MHz, which the DFT must not see.
proc tone {amplitude phase_deg} {
    set phase [expr {$phase_deg * acos(-1.0) / 180.0}]
    return "expr {$amplitude * cos(2.0 * acos(-1.0) * 10e6 * \$t + $phase)
        + 0.2 * $amplitude * cos(2.0 * acos(-1.0) * 905e6 * \$t)}"
}

# Both frequencies get the same pair, I at 0.1 V and 20 deg.
proc iq_folder {q_amplitude q_phase_deg {cm_i 0.5} {cm_q 0.5}} {
    set folder [scratch]
    foreach frequency {433 915} {
        write_wrdata [file join $folder iq_$frequency.txt] 1e-6 0.25e-9 \
            [list [tone 0.1 20] [tone $q_amplitude $q_phase_deg] [list expr $cm_i] [list expr $cm_q] {expr 0.5}]
    }
    return $folder
}

proc figure {figures name} {
    dict get $figures $name
}

# phasor

test iq-phasor-1 {amplitude and phase of a cosine on the trace's own time axis} -body {
    set folder [scratch]
    write_wrdata [file join $folder tone.txt] 1e-6 0.25e-9 [list [tone 0.25 -40]]
    lassign [iq::phasor [hm::read_trace [file join $folder tone.txt]] 10e6 0.6e-6 1e-6] amplitude phase
    list [format %.4f $amplitude] [format %.2f $phase]
} -result {0.2500 -40.00}

test iq-phasor-2 {a sine lags the cosine by 90 deg} -body {
    set folder [scratch]
    write_wrdata [file join $folder tone.txt] 1e-6 0.25e-9 \
        [list {expr {0.1 * sin(2.0 * acos(-1.0) * 10e6 * $t)}}]
    lindex [iq::phasor [hm::read_trace [file join $folder tone.txt]] 10e6 0.6e-6 1e-6] 1
} -match near -result {-90.0 0.01}

# balance and image rejection

test iq-irr-1 {equal amplitudes 1 deg off quadrature give cot^2(0.5 deg)} -body {
    iq::irr_db 1.0 1.0
} -match near -result {41.183 0.001}

test iq-irr-2 {0.3 dB of imbalance in quadrature gives ((1 + g) / (1 - g))^2} -body {
    iq::irr_db [expr {10 ** (0.3 / 20.0)}] 0.0
} -match near -result {35.255 0.001}

test iq-irr-3 {exact balance has no finite image rejection and fails} -body {
    iq::irr_db 1.0 0.0
} -returnCodes error -match glob -result {*no finite image rejection*}

test iq-balance-1 {Q larger and leading by 91.5 deg} -body {
    lmap value [iq::balance {0.1 20.0} {0.102 111.5}] {format %.4f $value}
} -result {0.1720 1.5000 35.6961}

test iq-balance-2 {I larger and Q lagging quadrature by 1.5 deg gives the same figures} -body {
    lmap value [iq::balance {0.102 20.0} {0.1 108.5}] {format %.4f $value}
} -result {0.1720 1.5000 35.6961}

test iq-balance-3 {Q lagging I by 90 deg is a swapped sign, 180 deg off and an image larger than the wanted} -body {
    lassign [iq::balance {0.1 20.0} {0.11 -70.0}] imbalance phase_error irr
    list [format %.4f $imbalance] [format %.2f $phase_error] [expr {$irr < -20}]
} -result {0.8279 180.00 1}

test iq-balance-4 {phases that straddle 180 deg are wrapped} -body {
    lindex [iq::balance {0.1 170.0} {0.1 -101.0}] 1
} -match near -result {1.0 1e-9}

# figures of a run folder

test iq-figures-1 {gain of each path against the 3.1623 mV available amplitude} -body {
    set figures [iq::figures [iq_folder 0.05 111.5]]
    list [format %.2f [figure $figures gain_i_915_db]] [format %.2f [figure $figures gain_q_915_db]] \
        [format %.2f [figure $figures gain_min_db]]
} -result {30.00 23.98 23.98}

test iq-figures-2 {Q larger and leading by 91.5 deg, both frequencies} -body {
    set figures [iq::figures [iq_folder 0.102 111.5]]
    lmap name {imbalance_915_db phase_error_915_deg irr_915_db imbalance_433_db phase_error_433_deg} {
        format %.3f [figure $figures $name]
    }
} -result {0.172 1.500 35.696 0.172 1.500}

test iq-figures-3 {I larger and Q lagging quadrature} -body {
    set figures [iq::figures [iq_folder [expr {0.1 / 1.02}] 108.5]]
    lmap name {imbalance_915_db phase_error_915_deg irr_915_db} {
        format %.3f [figure $figures $name]
    }
} -result {0.172 1.500 35.696}

test iq-figures-4 {a Q path in antiphase to quadrature gives a negative image rejection} -body {
    set figures [iq::figures [iq_folder 0.11 -70.0]]
    list [format %.1f [figure $figures phase_error_915_deg]] [expr {[figure $figures irr_915_db] < 0}]
} -result {180.0 1}

# guards

test iq-cm-1 {a Q common mode 60 mV above vcm gives no figure} -body {
    iq::figures [iq_folder 0.1 110.0 0.5 0.56]
} -returnCodes error -match glob -result {Q path at 433 MHz: IF common mode is 60 mV from vcm*}

test iq-cm-2 {an I common mode 55 mV below vcm gives no figure} -body {
    iq::figures [iq_folder 0.1 110.0 0.445 0.5]
} -returnCodes error -match glob -result {I path at 433 MHz: IF common mode is -55 mV from vcm*}

test iq-missing-1 {a missing run fails} -body {
    set folder [iq_folder 0.1 110.0]
    file delete [file join $folder iq_915.txt]
    iq::figures $folder
} -returnCodes error -match glob -result {*iq_915.txt: no such file}

test iq-garbled-1 {a garbled file fails} -body {
    set folder [iq_folder 0.1 110.0]
    file copy -force [file join $cases garbled.txt] [file join $folder iq_433.txt]
    iq::figures $folder
} -returnCodes error -match glob -result {*iq_433.txt*}

test iq-vectors-1 {a file with four vectors fails} -body {
    set folder [iq_folder 0.1 110.0]
    write_wrdata [file join $folder iq_915.txt] 1e-6 1e-9 [list [tone 0.1 20] [tone 0.1 110] {expr 0.5} {expr 0.5}]
    iq::figures $folder
} -returnCodes error -match glob -result {*4 vectors where if_i, if_q, cm_i, cm_q and vcm were expected}

test iq-flat-1 {a path with no IF tone fails} -body {
    set folder [scratch]
    foreach frequency {433 915} {
        write_wrdata [file join $folder iq_$frequency.txt] 1e-6 1e-9 \
            [list [tone 0.1 20] {expr 0.0} {expr 0.5} {expr 0.5} {expr 0.5}]
    }
    iq::figures $folder
} -returnCodes error -match glob -result {*no tone*}

cleanupTests
file delete -force $scratch_root
