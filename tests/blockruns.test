package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts blockruns.tcl]
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blockruns-test-[pid]]
file mkdir $scratch_root

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

set pi [expr {acos(-1.0)}]

proc scratch {} {
    set folder [file join $::scratch_root run[incr ::scratch_count]]
    file mkdir $folder
    return $folder
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ac files of a front end giving 0.2 A of i_p - i_n into 10 ohm for 0.5 V at
# the pin, and a TIA of 1.25 kohm with one pole at 50 MHz
proc ac_folder {} {
    set folder [scratch]
    write_lines [file join $folder front_915.txt] {"pin = 5.000000e-01" "bb = 2.000000e+00"}
    write_lines [file join $folder z_bb_915.txt] {"mag(z_bb) = 1.000000e+01"}
    write_lines [file join $folder z_if_low.txt] [list "magnitude = 1.250000e+03" "phase = $::pi"]
    write_lines [file join $folder z_if_phase_10.txt] [list "phase = [expr {$::pi - atan(0.2)}]"]
    return $folder
}

# A 10 MHz IF whose amplitude is 0.1 V, or half that before settle after the
# enable edge, with en rising at 50 ns and the common mode at cm.
proc wake_trace {settle {cm 0.5} {vectors 4}} {
    set path [file join [scratch] wake_if.txt]
    set channel [open $path w]
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 0.25e-9}]
        set amplitude [expr {$t < 50.05e-9 + $settle ? 0.05 : 0.1}]
        set row [list $t [expr {$amplitude * sin(2.0 * $::pi * 10e6 * $t)}] $t $cm $t 0.5]
        if {$vectors == 4} {
            lappend row $t [expr {$t < 50e-9 ? 0.0 : $t < 50.1e-9 ? 1.8 * ($t - 50e-9) / 0.1e-9 : 1.8}]
        }
        puts $channel $row
    }
    close $channel
    return $path
}

# small-signal figures

test blocks-ac-1 {GM_ETA is half of i_p - i_n per volt at the pin} -body {
    dict get [blocks::small_signal [ac_folder]] GM_ETA
} -match near -result {0.2 1e-9}

test blocks-ac-2 {R_F at low frequency and the pin factor against 0.5 V available} -body {
    set figures [blocks::small_signal [ac_folder]]
    list [dict get $figures R_F] [dict get $figures pin_factor]
} -result {1250.0 1.0}

test blocks-ac-3 {the pole from the phase lag at 10 MHz} -body {
    dict get [blocks::small_signal [ac_folder]] F_POLE
} -match near -result {50e6 1.0}

test blocks-ac-missing-1 {a missing pin voltage fails} -body {
    set folder [ac_folder]
    write_lines [file join $folder front_915.txt] {"bb = 2.0"}
    blocks::small_signal $folder
} -returnCodes error -result {front_915.txt: no positive pin}

test blocks-ac-missing-2 {a missing phase file fails} -body {
    set folder [ac_folder]
    file delete [file join $folder z_if_phase_10.txt]
    blocks::small_signal $folder
} -returnCodes error -match glob -result {*z_if_phase_10.txt: no such file}

test blocks-ac-garbled-1 {a garbled transimpedance fails} -body {
    set folder [ac_folder]
    write_lines [file join $folder z_bb_915.txt] {"mag(z_bb) = 1.0x01"}
    blocks::small_signal $folder
} -returnCodes error -match glob -result {*not a 'name = value' line*}

test blocks-pole-1 {a lag that wraps through pi is unwrapped} -body {
    blocks::pole [expr {-$pi + 0.001}] [expr {$pi - atan(0.5) + 0.001}] 10e6
} -match near -result {20e6 1.0}

test blocks-pole-2 {a phase lead gives no pole} -body {
    blocks::pole $pi [expr {$pi + 0.1}] 10e6
} -returnCodes error -match glob -result {z_if lags by -0.1 rad*}

test blocks-pole-3 {a lag beyond 90 degrees gives no pole} -body {
    blocks::pole $pi 1.5 10e6
} -returnCodes error -match glob -result {z_if lags by 1.64 rad*}

# noise

# sqrt(k 290 K 50 ohm) = 0.4475 nV/rtHz for F - 1 = 1
test blocks-noise-1 {the input noise of F - 1 = 1 is the source's own} -body {
    blocks::input_noise 1.0 1.0
} -match near -result {4.4743e-10 1e-13}

test blocks-noise-2 {the input noise follows the pin factor and the root of F - 1} -body {
    expr {[blocks::input_noise 4.0 0.5] / [blocks::input_noise 1.0 1.0]}
} -match near -result {1.0 1e-12}

test blocks-noise-3 {a noise factor below 1 fails} -body {
    blocks::input_noise -0.1 1.0
} -returnCodes error -result {noise factor below 1 (F - 1 = -0.1)}

# sources

test blocks-emf-1 {-40 dBm available from 50 ohm is 6.3246 mV of emf} -body {
    blocks::emf -40
} -match near -result {6.3246e-3 1e-7}

# transients

test blocks-gain-1 {the gain run's IF amplitude} -body {
    set path [file join [scratch] gain_if.txt]
    set channel [open $path w]
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.25e-9}]
        puts $channel [list $t [expr {0.08 * cos(2.0 * $pi * 10e6 * $t)}] $t 0.51 $t 0.5 $t 1.8]
    }
    close $channel
    blocks::gain_amplitude $path
} -match near -result {0.08 1e-5}

test blocks-wake-1 {an IF that settles 250 ns after en wakes at the end of that period} -body {
    blocks::wake_time [wake_trace 250e-9] 1.8 0.1
} -match near -result {300e-9 1e-12}

test blocks-wake-2 {an IF that settles 150 ns after en wakes 100 ns earlier} -body {
    blocks::wake_time [wake_trace 150e-9] 1.8 0.1
} -match near -result {200e-9 1e-12}

test blocks-wake-3 {an IF common mode 60 mV from vcm gives no figure} -body {
    blocks::wake_time [wake_trace 250e-9 0.56] 1.8 0.1
} -returnCodes error -match glob -result {wake run: IF common mode is 60 mV from vcm*}

test blocks-wake-4 {a wake file without the enable vector fails} -body {
    blocks::wake_time [wake_trace 250e-9 0.5 3] 1.8 0.1
} -returnCodes error -match glob -result {*3 vectors where ifd, ifcm, vcm and enable were expected}

test blocks-wake-5 {an IF below the reference at the end fails} -body {
    blocks::wake_time [wake_trace 250e-9] 1.8 0.2
} -returnCodes error -match glob -result {IF not settled*}

# quad

# An ideal square wave passes 2/pi of the frozen current, so 0.9 of that IF is
# a quad gain of 0.9.
test blocks-quad-1 {the running quad's IF against the ideal square wave's} -body {
    set ideal [expr {2.0 / $pi * 1200.0 * 1.9 * 60e-6}]
    blocks::quad_gain [expr {0.9 * $ideal}] 1.9 1200.0 60e-6
} -match near -result {0.9 1e-12}

# A three-level wave passes sqrt(2)/pi of the frozen current, so the same IF
# reads sqrt(2) less against it.
test blocks-quad-1.1 {the four-phase quads' IF against the ideal three-level wave's} -body {
    set ideal [expr {sqrt(2.0) / $pi * 1200.0 * 1.9 * 60e-6}]
    set three_level [blocks::quad_gain [expr {0.95 * $ideal}] 1.9 1200.0 60e-6 2sqrt2/pi]
    set square [blocks::quad_gain [expr {0.95 * $ideal}] 1.9 1200.0 60e-6]
    list [expr {abs($three_level - 0.95) < 1e-12}] [expr {abs($square - 0.95 / sqrt(2.0)) < 1e-12}]
} -result {1 1}

test blocks-quad-1.2 {an unknown commutating wave fails} -body {
    blocks::quad_gain 1e-3 1.9 1200.0 60e-6 square
} -returnCodes error -result {quad gain: no commutating wave 'square', expected 4/pi or 2sqrt2/pi}

test blocks-quad-4 {the four-phase run's I and Q amplitudes, a five-vector file} -body {
    set path [file join [scratch] quad_iq_if.txt]
    set channel [open $path w]
    for {set k 0} {$k <= 1600} {incr k} {
        set t [expr {$k * 0.25e-9}]
        puts $channel [list $t [expr {0.06 * sin(2.0 * $pi * 10e6 * $t)}] $t 0.52 $t 0.52 \
            $t [expr {0.03 * cos(2.0 * $pi * 10e6 * $t)}] $t 0.52]
    }
    close $channel
    lassign [blocks::iq_amplitudes $path {0.2e-6 0.4e-6} "quad run"] in_phase quadrature
    list [expr {abs($in_phase - 0.06) < 1e-4}] [expr {abs($quadrature - 0.03) < 1e-4}]
} -result {1 1}

test blocks-quad-5 {a four-phase run without the Q path fails} -body {
    set path [file join [scratch] quad_iq_short.txt]
    set channel [open $path w]
    for {set k 0} {$k <= 100} {incr k} {
        set t [expr {$k * 4e-9}]
        puts $channel [list $t 0.0 $t 0.52 $t 0.52]
    }
    close $channel
    blocks::iq_amplitudes $path {0.2e-6 0.4e-6} "quad run"
} -returnCodes error -match glob -result {*3 vectors where ifd, ifcm, vcm, ifqd and ifqcm were expected}

test blocks-quad-2 {a running IF of zero fails} -body {
    blocks::quad_gain 0.0 1.9 1200.0 60e-6
} -returnCodes error -result {quad gain: running '0.0' is not positive}

test blocks-quad-3 {the quad run's amplitude over its window, common mode checked} -body {
    set path [file join [scratch] quad_if.txt]
    set channel [open $path w]
    for {set k 0} {$k <= 1600} {incr k} {
        set t [expr {$k * 0.25e-9}]
        puts $channel [list $t [expr {0.075 * sin(2.0 * $pi * 10e6 * $t)}] $t 0.52 $t 0.5 $t 1.8]
    }
    close $channel
    blocks::quad_amplitude $path
} -match near -result {0.075 1e-5}

# swing

# The drive rises by 0.75 dB a period and, up to the hard clip, the output is
# 2000 times larger. The first period starts at 0.2 V of output.
proc swing_trace {clip {vectors 4} {cm 0.5}} {
    set path [file join [scratch] swing_if.txt]
    set channel [open $path w]
    set tau [expr {1e-7 / (0.75 / 20.0 * log(10.0))}]
    for {set k 0} {$k <= 12000} {incr k} {
        set t [expr {$k * 0.25e-9}]
        set drive [expr {1e-4 * exp($t / $tau) * sin(2.0 * $::pi * 10e6 * $t)}]
        set output [expr {max(-$clip, min($clip, 2000.0 * $drive))}]
        set row [list $t $output $t $cm $t 0.5]
        if {$vectors == 4} {
            lappend row $t $drive
        }
        puts $channel $row
    }
    close $channel
    return $path
}

test blocks-swing-1 {a hard clip at 1 V is found again as the clip level} -body {
    lindex [blocks::swing [swing_trace 1.0]] 1
} -match near -result {1.0 0.02}

test blocks-swing-2 {the output at 1 dB compression of a hard clip at 1 V} -body {
    lindex [blocks::swing [swing_trace 1.0]] 0
} -match near -result {1.1226 0.02}

test blocks-swing-3 {a clip at half the level is found at half the level} -body {
    lindex [blocks::swing [swing_trace 0.5]] 1
} -match near -result {0.5 0.01}

test blocks-swing-4 {a drive that never compresses fails} -body {
    blocks::swing [swing_trace 100.0]
} -returnCodes error -match glob -result {swing run: no 1 dB compression up to *}

test blocks-swing-5 {a drive that starts compressed fails} -body {
    blocks::swing [swing_trace 0.15]
} -returnCodes error -match glob -result {swing run: the gain moves by * over its first periods*}

test blocks-swing-6 {a swing file without the drive fails} -body {
    blocks::swing [swing_trace 1.0 3]
} -returnCodes error -match glob -result {*3 vectors where ifd, ifcm, vcm and drive were expected}

test blocks-swing-7 {an IF common mode 60 mV from vcm gives no figure} -body {
    blocks::swing [swing_trace 1.0 4 0.56]
} -returnCodes error -match glob -result {swing run: IF common mode is 60 mV from vcm*}

test blocks-clip-1 {a hard clip passes 1 dB less of a sine 1.122 times its level} -body {
    blocks::hard_clip_ratio 1.0
} -match near -result {0.89081 1e-5}

# logs

test blocks-log-1 {the last rusage time of a log} -body {
    blocks::analysis_seconds "Total analysis time (seconds) = 1.5\nsteps = 3.2e+04\nTotal analysis time (seconds) = 40.81\n" test
} -result 40.81

test blocks-log-2 {a log without rusage fails} -body {
    blocks::analysis_seconds "Note: Simulation executed from .control section\n" test
} -returnCodes error -result {test: no rusage time in the log}

test blocks-log-3 {the step count that print writes} -body {
    blocks::step_count "No. of Data Rows : 32720\nsteps = 3.272000e+04\n" test
} -result 32720

test blocks-log-4 {a garbled step count fails} -body {
    blocks::step_count "steps = nan\n" test
} -returnCodes error -result {test: no step count in the log}

# decks

test blocks-deck-1 {the ac runs are added once, before the closing rusage} -body {
    set deck [blocks::small_signal_deck header.spice cells.spice "" xcore]
    list [regexp -all {print magnitude phase > z_if_low.txt} $deck] \
        [regexp -all {print pin bb > front_915.txt} $deck] \
        [regexp {print bb > quad_915.txt\n+rusage time\n\.endc} $deck] \
        [regexp -all {noise v\(xdut.bb_p, xdut.bb_n\) vrf lin 1 915e6} $deck]
} -result {1 1 1 1}

test blocks-deck-3 {the quad's current source is open until its own ac run} -body {
    set deck [blocks::small_signal_deck header.spice cells.spice "" xcore]
    list [regexp -line -inline {^iquad .*$} $deck] \
        [regexp {\niquad [^\n]*\n+\.control\n} $deck] \
        [regexp {alter iquad ac=1\nac lin 1 915e6 915e6\n} $deck]
} -result {{{iquad xdut.xcore.q_cs xdut.xcore.q_cg dc 0 ac 0}} 1 1}

test blocks-deck-4 {the quad run drives q_cg and q_cs with the rf source off} -body {
    set deck [blocks::quad_deck header.spice cells.spice "" xcore 5.75e-5]
    list [regexp -line -inline {^iquad .*$} $deck] [regexp -line -inline {^vrf .*$} $deck] \
        [regexp -all -line {^vlop lop_src 0 pulse} $deck]
} -result {{{iquad xdut.xcore.q_cs xdut.xcore.q_cg sin(0 5.75e-05 9.15e+08)}} {{vrf rf_src 0 0}} 1}

# The drive starts 20 dB below 1.8 V / 1.2 kohm = 1.5 mA and rises by 20 dB
# over 30 IF periods.
test blocks-deck-5 {the swing run's drive, step and length} -body {
    set deck [blocks::swing_deck header.spice cells.spice "" 1200.0 1.8]
    list [regexp -line -inline {^bdrive .*$} $deck] [regexp -line -inline {^tran .*$} $deck] \
        [regexp -all -line {^vlop lop_src 0 \{vdd\}$} $deck]
} -result {{{bdrive drive 0 v = 0.00015 * exp(time / 1.30288e-06) * sin(62831853.07 * time)}} {{tran 1e-09 3e-06 0 1e-09}} 1}

test blocks-core-1 {the hm_core instance is found by its cell} -body {
    blocks::core_instance ".subckt hurdle_mixer vdd vss\nXCORE a b hm_core\nxtia a b hm_tia\n.ends\n.subckt hm_core a b\n.ends\n.subckt hm_tia a b\n.ends\n"
} -result xcore

test blocks-core-2 {a top level without hm_core fails} -body {
    blocks::core_instance ".subckt hurdle_mixer vdd vss\nxtia a b hm_tia\n.ends\n.subckt hm_tia a b\n.ends\n"
} -returnCodes error -result {hurdle_mixer has 0 instances of hm_core where one was expected}

test blocks-deck-2 {the wake deck raises en and pre together and drops pre 400 ns later} -body {
    set deck [blocks::wake_deck header.spice cells.spice ""]
    list [regexp -line -inline {^ven .*$} $deck] [regexp -line -inline {^vpre .*$} $deck]
} -result {{{ven en 0 pwl(0 0 5e-08 0 {5e-08+100p} {dvdd})}} {{vpre pre 0 pwl(0 0 5e-08 0 {5e-08+100p} {dvdd} 4.5e-07 {dvdd} {4.5e-07+100p} 0)}}}

file delete -force $scratch_root
cleanupTests
