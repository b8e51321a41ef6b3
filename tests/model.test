package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

customMatch near4 {apply {{expected actual} {
    set tolerance [lindex $expected end]
    if {[llength $actual] != [llength $expected] - 1} {
        return 0
    }
    foreach value [lrange $expected 0 end-1] figure $actual {
        if {![string is double -strict $figure] || abs($figure - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

set pi [expr {acos(-1.0)}]
set measured [dict create GM_ETA 10e-3 QUAD_GAIN 1.0 R_F 1000.0 F_POLE 50e6 EN_RTHZ 0.0 T_WAKE 200e-9 V_CLIP 0.0 \
    pin_factor 1.0]

# 3 mV at 915 MHz, 0.5 us of IF after the wake
set model::window 0.5e-6
lassign [model::tones $scratch tone [model::parameters $measured 0.0 0] {915e6 0} {3e-3 0}] \
    tone_trace tone_from tone_to tone_seconds

proc samples_between {trace from to} {
    set result {}
    foreach time [lindex $trace 0] value [lindex $trace 1] {
        if {$time >= $from && $time < $to} {
            lappend result $value
        }
    }
    return $result
}

# gain

# (4/pi) GM_ETA R_F v / sqrt(1 + (10/50)^2) = 37.45 mV
test model-gain-1 {the IF amplitude of a known tone} -body {
    hm::tone_amplitude $tone_trace 10e6 $tone_from $tone_to
} -match near -result {0.037454 0.0004}

test model-gain-2 {gain_db of the same tone, referred to -40 dBm available} -body {
    lassign [model::gain $scratch $measured 0.0] gain
    set gain
} -match near -result {21.93 0.05}

test model-gain-3 {the quad's gain scales the IF} -body {
    lassign [model::tones $scratch quad [model::parameters [dict replace $measured QUAD_GAIN 0.9] 0.0 0] \
        {915e6 0} {3e-3 0}] trace from to
    expr {[hm::tone_amplitude $trace 10e6 $from $to] / [hm::tone_amplitude $tone_trace 10e6 $tone_from $tone_to]}
} -match near -result {0.9 1e-6}

test model-gain-4 {a parameter missing from the block runs fails} -body {
    model::parameters [dict remove $measured QUAD_GAIN] 0.0 0
} -returnCodes error -match glob -result {key "QUAD_GAIN" not known*}

# clip

test model-clip-1 {the output stops at V_CLIP and below it is untouched} -body {
    lassign [model::tones $scratch clip [model::parameters [dict replace $measured V_CLIP 0.03] 0.0 0] \
        {915e6 0} {3e-3 0}] trace from to
    set clipped [model::peak $trace $from $to]
    set free [model::peak $tone_trace $tone_from $tone_to]
    set small {}
    foreach time [lindex $trace 0] value [lindex $trace 1] other [lindex $tone_trace 1] {
        if {$time >= $from && abs($other) < 0.029} {
            lappend small [expr {abs($value - $other)}]
        }
    }
    list $clipped [expr {$free > 0.037}] [tcl::mathfunc::max {*}$small]
} -result {0.03 1 0.0}

test model-clip-2 {the margin of a peak below the clip} -body {
    model::clip_margin 1.0 0.5
} -match near -result {6.0206 1e-4}

test model-clip-3 {no clip level gives no margin} -body {
    model::clip_margin 0.0 0.5
} -returnCodes error -result {no clip level (0.0)}

# wake

test model-hold-1 {the output is held at zero until T_WAKE after en} -body {
    set held [samples_between $tone_trace 0 [expr {$model::enable_time + 200e-9 - 1e-12}]]
    list [expr {[llength $held] > 1000}] [tcl::mathfunc::max {*}[lmap value $held {expr {abs($value)}}]]
} -result {1 0.0}

test model-hold-2 {the output is released within 30 ns of the wake time} -body {
    set start [expr {$model::enable_time + 200e-9}]
    set released [samples_between $tone_trace $start [expr {$start + 30e-9}]]
    expr {[tcl::mathfunc::max {*}[lmap value $released {expr {abs($value)}}]] > 0.015}
} -result 1

# cubic

# |a3| = 12 gives an IIP3 of 4 / (3 |a3|) V^2 of pin amplitude, 0.457 dBm
# available at a pin factor of 1; the model's products must carry the sign.
test model-cubic-1 {a compressive cubic keeps its sign and IIP3} -body {
    set model::window 1e-6
    lassign [model::tones $scratch cubic [model::parameters $measured -12.0 0] {915e6 916e6} {5e-3 5e-3}] \
        trace from to
    set products [twotone::products $trace $from $to]
    lassign [twotone::ratios $products] lower upper
    expr {[twotone::sign $products model] * [twotone::iip3 -36.0 [expr {($lower + $upper) / 2.0}]]}
} -cleanup {
    set model::window 0.5e-6
} -match near -result {-0.48 0.15}

# two levels

# At -36 dBm a tone the pin amplitude is 5.01 mV, and the IF tones of
# (4/pi) GM_ETA R_F v over their pole are 62.6 and 62.3 mV, -24.09 dBV on
# the mean. The level 6 dB up has its tones 6 dB and its products 18 dB up.
test model-levels-1 {the model's tones and products at two levels 6 dB apart} -body {
    set model::window 1e-6
    lassign [model::products $scratch levels_low $measured -12.0 -36] low
    lassign [model::products $scratch levels_high $measured -12.0 -30] high
    lassign [twotone::output_dbv $low] tone_low im3_low
    lassign [twotone::output_dbv $high] tone_high im3_high
    expr {abs($tone_low + 24.09) < 0.05 && abs($tone_high - $tone_low - 6.0) < 0.05
        && abs($im3_high - $im3_low - 18.0) < 0.2}
} -cleanup {
    set model::window 0.5e-6
} -result 1

# I/Q mode

# Each path sees a three-level lo whose fundamental is 2 sqrt(2)/pi, so the
# tone of model-gain-1 falls to 26.48 mV on both outputs.
set iq_parameters [model::parameters $measured 0.0 0]
dict set iq_parameters IQ 1
lassign [model::tones $scratch iq $iq_parameters {915e6 0} {3e-3 0}] iq_trace iq_from iq_to
lassign $iq_trace iq_times iq_in_phase iq_quadrature

proc phase_deg {times values from to} {
    lindex [hm::tone_phasor [list $times $values] 10e6 $from $to] 1
}

test model-iq-1 {the I and Q amplitudes of a known tone} -body {
    list [hm::tone_amplitude [list $iq_times $iq_in_phase] 10e6 $iq_from $iq_to] \
        [hm::tone_amplitude [list $iq_times $iq_quadrature] 10e6 $iq_from $iq_to]
} -match near4 -result {0.026484 0.026484 0.0003}

# rf above the lo, so the output of the later lo phase leads
test model-iq-2 {Q leads I by 90 deg} -body {
    set difference [expr {[phase_deg $iq_times $iq_quadrature $iq_from $iq_to]
        - [phase_deg $iq_times $iq_in_phase $iq_from $iq_to]}]
    expr {$difference - 360.0 * round($difference / 360.0)}
} -match near -result {90.0 1.0}

# QUAD_GAIN_IQ takes the place of QUAD_GAIN on both paths in I/Q mode only,
# so 0.8 of it moves both tones of model-iq-1 by 0.8 and the IF mode not at all.
test model-iq-2.1 {the four-phase quad gain scales both I/Q outputs and leaves the IF mode} -body {
    set scaled [dict replace $iq_parameters QUAD_GAIN_IQ 0.8]
    lassign [model::tones $scratch iq_scaled $scaled {915e6 0} {3e-3 0}] trace from to
    lassign $trace times in_phase quadrature
    set if_only [dict remove [dict replace $scaled QUAD_GAIN 1.0] IQ]
    lassign [model::tones $scratch if_scaled $if_only {915e6 0} {3e-3 0}] if_trace
    list [format %.4f [expr {[hm::tone_amplitude [list $times $in_phase] 10e6 $from $to] / 0.026484}]] \
        [format %.4f [expr {[hm::tone_amplitude [list $times $quadrature] 10e6 $from $to] / 0.026484}]] \
        [format %.3f [expr {[hm::tone_amplitude $if_trace 10e6 $from $to] / 0.026484 / sqrt(2.0)}]]
} -result {0.8000 0.8000 1.000}

test model-iq-3 {the Q output is held at zero until T_WAKE after en_q} -body {
    set held {}
    foreach time $iq_times value $iq_quadrature {
        if {$time < $model::enable_time + 200e-9 - 1e-12} {
            lappend held [expr {abs($value)}]
        }
    }
    list [expr {[llength $held] > 1000}] [tcl::mathfunc::max {*}$held]
} -result {1 0.0}

test model-iq-4 {the I/Q gains of the gain run lie 3 dB below the IF gain} -body {
    lassign [model::iq_gain $scratch $measured 0.0] gain_i gain_q
    lassign [model::gain $scratch $measured 0.0] gain
    list [expr {$gain_i - $gain}] [expr {$gain_q - $gain}]
} -match near4 -result {-3.0103 -3.0103 0.05}

test model-iq-5 {the worse output sets the I/Q error, in both orders} -body {
    list [model::iq_error {20.0 21.0} {20.4 20.3}] [model::iq_error {21.0 20.0} {20.3 20.4}]
} -match near4 -result {0.7 0.7 1e-9}

test model-iq-6 {a model gain above or below the transistors' counts alike} -body {
    list [model::iq_error {19.2 20.0} {20.0 20.0}] [model::iq_error {20.8 20.0} {20.0 20.0}]
} -match near4 -result {0.8 0.8 1e-9}

test model-iq-7 {a missing Q gain fails} -body {
    model::iq_error {20.0} {20.0 20.0}
} -returnCodes error -result {two gains each expected, I and Q}

test model-iq-8 {a garbled gain fails} -body {
    model::iq_error {20.0 nan} {20.0 20.0}
} -returnCodes error -result {model gain 'nan' is not a number}

test model-iq-9 {an I/Q run that writes no Q column fails} -body {
    model::simulate $scratch iq_short [dict create IQ 1 T_STOP 50e-9] hm_mixer_tone_tb \
        {model/hm_mixer_rnm.sv tests/cases/hm_mixer_tone_if_only_tb.sv}
} -returnCodes error -result {iq_short.txt: 2 columns where time, if_diff and if_q_diff were expected}

# the transistor run in I/Q mode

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

# I at 31.623 mV and Q at 10 mV give 20 dB and 10 dB on the -40 dBm source.
proc iq_run {i_amplitude q_amplitude {q_common 0.5}} {
    set path [file join $::scratch iq_if.txt]
    write_wrdata $path 0.5e-6 0.5e-9 [list \
        "expr {$i_amplitude * cos(2.0 * acos(-1.0) * 10e6 * \$t)}" {expr 0.5} {expr 0.5} \
        "expr {$q_amplitude * sin(2.0 * acos(-1.0) * 10e6 * \$t)}" "expr $q_common"]
    return $path
}

test model-iqrun-1 {I and Q gains of a known pair of tones, in their order} -body {
    concat [blocks::iq_gains [iq_run 0.031623 0.01]] [blocks::iq_gains [iq_run 0.01 0.031623]]
} -match near4 -result {20.0 10.0 10.0 20.0 0.01}

test model-iqrun-2 {a Q output far from vcm gives no figure} -body {
    blocks::iq_gains [iq_run 0.031623 0.01 0.3]
} -returnCodes error -match glob -result {I/Q run, Q output: IF common mode is -200 mV from vcm*}

test model-iqrun-3 {a run without the Q vectors fails} -body {
    set path [file join $scratch iq_if.txt]
    write_wrdata $path 0.5e-6 0.5e-9 {{expr 0.0} {expr 0.5} {expr 0.5}}
    blocks::iq_gains $path
} -returnCodes error -match glob -result {*3 vectors where ifd, ifcm, vcm, ifqd and ifqcm were expected}

test model-iqrun-4 {a missing run fails} -body {
    blocks::iq_gains [file join $scratch missing_if.txt]
} -returnCodes error -match glob -result {*no such file*}

test model-iqrun-5 {four phases a quarter period apart, each high for a quarter period, both paths on} -body {
    set deck [blocks::iq_deck header.spice cells.spice ""]
    list [regexp -all -line -inline {^vlo\S* \S+ 0 pulse\(0 \{vdd\} \S+ .*$} $deck] \
        [regexp -all -line {^ven\S* \S+ 0 \{dvdd\}$} $deck] [lindex [regexp -line -inline {^tran .*$} $deck] 0]
} -result {{{vlop lop_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4-tedge} {tlo})} {vloqp loqp_src 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})} {vlon lon_src 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})} {vloqn loqn_src 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})}} 2 {tran 5.464e-11 0.5e-6 0 5.464e-11}}

test model-iqrun-6 {an unknown mode fails} -body {
    blocks::transient_deck title h n "" "" "" 1e-6 1e-10 run iq_only
} -returnCodes error -result {mode must be if or iq, not "iq_only"}

# failures

test model-fail-1 {a parameter that is not a number fails} -body {
    model::simulate $scratch bad [dict create GM_ETA ten]
} -returnCodes error -result {model parameter GM_ETA = "ten" is not a number}

test model-fail-2 {a testbench that does not compile fails} -body {
    set saved $model::sources
    set model::sources [list {*}$saved tests/cases/missing.sv]
    model::simulate $scratch bad [dict create GM_ETA 1e-3]
} -cleanup {
    set model::sources $saved
} -returnCodes error -match glob -result {iverilog failed on bad: *}

test model-cpu-1 {the model run's cpu time is counted} -body {
    expr {$tone_seconds > 0.2 && $tone_seconds < 30}
} -result 1

file delete -force $scratch
cleanupTests
