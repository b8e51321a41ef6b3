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
