package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 tests
source [file join $root scripts plots.tcl]
set cases [file join $root tests cases plots_runs]
set plots::out $cases
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots-test-[pid]]
file mkdir $scratch_root

customMatch near {apply {{expected actual} {
    foreach value $expected number $actual {
        if {![string is double -strict $number] || abs($number - $value) > 0.01} {
            return 0
        }
    }
    expr {[llength $expected] == [llength $actual]}
}}}

# conv runs written as wrdata, a tone of known amplitude at each frequency
proc write_conv_run {folder corner amplitudes} {
    set directory [file join $folder conv_$corner spec conv $corner]
    file mkdir $directory [file join $folder conv_$corner netlists]
    close [open [file join $folder conv_$corner netlists hm_core.spice] w]
    foreach frequency {433 674 915} amplitude $amplitudes {
        set channel [open [file join $directory conv_$frequency.txt] w]
        for {set k 0} {$k <= 1000} {incr k} {
            set t [expr {$k * 1e-9}]
            set value [expr {$amplitude * sin(2 * acos(-1) * 10e6 * $t)}]
            puts $channel "$t $value $t 0.45 $t 0.45"
        }
        close $channel
    }
}

# gain against frequency

test gain-rows-order {one row a frequency, one column a corner, tt slow fast} -setup {
    set folder [file join $scratch_root gain]
    set a [expr {$post::rf_available * 10.0}]
    write_conv_run $folder tt [list $a [expr {$a * 2}] [expr {$a * 4}]]
    write_conv_run $folder slow [list [expr {$a * 4}] $a [expr {$a * 2}]]
    write_conv_run $folder fast [list [expr {$a * 2}] [expr {$a * 4}] $a]
    set plots::out $folder
} -body {
    set rows [plots::gain_rows]
    lmap row $rows {lindex $row 0}
} -cleanup {
    set plots::out $cases
} -result {433 674 915}

test gain-rows-values {20, 26 and 32 dB land on their own corner and frequency} -setup {
    set plots::out [file join $scratch_root gain]
} -body {
    set values {}
    foreach row [plots::gain_rows] {
        lappend values {*}[lrange $row 1 end]
    }
    set values
} -cleanup {
    set plots::out $cases
} -match near -result {20 32.0412 26.0206 26.0206 20 32.0412 32.0412 26.0206 20}

test gain-rows-missing {a missing frequency fails} -setup {
    set folder [file join $scratch_root gain_missing]
    set a [expr {$post::rf_available * 10.0}]
    foreach corner {tt slow fast} {
        write_conv_run $folder $corner [list $a $a $a]
    }
    file delete [file join $folder conv_slow spec conv slow conv_674.txt]
    set plots::out $folder
} -body {
    plots::gain_rows
} -cleanup {
    set plots::out $cases
} -returnCodes error -match glob -result {*missing*conv_674.txt}

# s11

test s11-worse-state {the worse state at each frequency, lo_n high at 400 MHz} -body {
    lindex [plots::s11_curve tt] 1
} -match near -result {-18 -15 -12}

test s11-worse-state-other-order {lo_n high worse at the peak} -body {
    lindex [plots::s11_curve slow] 1
} -match near -result {-21 -17 -14}

test s11-rows {frequency in MHz, then tt and slow} -setup {
    set plots::corners {tt slow}
} -body {
    plots::s11_rows
} -cleanup {
    set plots::corners {tt slow fast}
} -result {{400.0 -18.0000 -21.0000} {500.0 -15.0000 -17.0000} {600.0 -12.0000 -14.0000}}

test s11-schematic-refused {a run of the schematic is not drawn as extracted} -body {
    plots::s11_curve fast
} -returnCodes error -match glob -result {*simulated from its schematic}

test s11-peak-disagrees {curves that miss the measured peak fail} -body {
    plots::s11_curve mismatch
} -returnCodes error -match glob -result {*peak at -12*measured -10*}

test s11-garbled {a garbled curve fails} -body {
    plots::s11_curve garbled
} -returnCodes error -match glob -result {*"abc" is not a number}

test s11-missing-state {a missing lo state fails} -body {
    plots::s11_curve missing
} -returnCodes error -match glob -result {*missing*s11_lo_0.txt}

test s11-no-run {a corner that was not run fails} -body {
    plots::s11_curve nowhere
} -returnCodes error -match glob -result {*no extracted hm_core*}

# noise

test noise-shares {contributions in order, with F - 1 and the noise figure} -body {
    plots::noise_shares tt
} -result {{1.0 0.02 0.01 0.1 0.05 0.12 0.15 0.001 0.002 0.1 0.3} 1.853 5.0}

test noise-sum-disagrees {parts that do not add up to F - 1 fail} -body {
    plots::noise_shares wrong
} -returnCodes error -match glob -result {*add up to 1.853*F - 1 = 2.153}

test noise-part-missing {a missing contribution fails} -body {
    plots::noise_shares missing
} -returnCodes error -match glob -result {*no f1_bleed}

# wake-up

test wake-marks {en_req at 100 ns, ready at 1.05 us, wake_us as printed} -body {
    lassign [plots::wake_marks tt] request ready wake
    list [expr {$request * 1e6}] [expr {$ready * 1e6}] $wake
} -match near -result {0.1 1.05 0.95}

test wake-never-ready {ready that never rises fails} -body {
    plots::wake_marks never
} -returnCodes error -match glob -result {*never crosses*}

test steps-unknown {an unknown step fails} -body {
    exec [info nameofexecutable] [file join $root scripts plots.tcl] print
} -returnCodes error -match glob -result {*unknown step "print"*}

file delete -force $scratch_root
cleanupTests
