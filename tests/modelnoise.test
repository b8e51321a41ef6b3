package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches modelnoise.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] modelnoise-test-[pid]]
file mkdir $scratch

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

set pi [expr {acos(-1.0)}]
set interval 6.25e-9

# Seeded gaussian samples of the given sigma, with a cosine of the given
# amplitude at 10 MHz, which falls on bin 512 of 8192 samples.
proc noisy_trace {sigma {amplitude 0.0} {count 8192} {seed 11}} {
    expr {srand($seed)}
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $::interval}]
        set noise [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $::pi * rand())}]
        lappend times $t
        lappend values [expr {$sigma * $noise + $amplitude * cos(2.0 * $::pi * 10e6 * $t)}]
    }
    return [list $times $values]
}

proc write_trace {path trace} {
    set channel [open $path w]
    foreach time [lindex $trace 0] value [lindex $trace 1] {
        puts $channel [format "%.9e %.9e" $time $value]
    }
    close $channel
    return $path
}

# white noise of variance sigma^2 has a one-sided density of 2 sigma^2 dt
set white [expr {2.0 * 1e-6 * $interval}]

# density

test modelnoise-density-1 {white noise gives its density within a few percent} -body {
    lassign [modelnoise::density [noisy_trace 1e-3] 1e6 75e6] density bins
    expr {$density / $white}
} -match near -result {1.0 0.05}

test modelnoise-density-2 {twice the amplitude reads four times the density} -body {
    lassign [modelnoise::density [noisy_trace 2e-3] 1e6 75e6] density
    expr {$density / $white}
} -match near -result {4.0 0.2}

test modelnoise-density-3 {the bins counted are those of the band} -body {
    lindex [modelnoise::density [noisy_trace 1e-3] 5e6 15e6] 1
} -result 513

test modelnoise-density-4 {a tone at an excluded frequency leaves the density unmoved} -body {
    lassign [modelnoise::density [noisy_trace 1e-3] 5e6 15e6] alone
    lassign [modelnoise::density [noisy_trace 1e-3 0.1] 5e6 15e6 {10e6}] excluded bins
    list [expr {abs($excluded / $alone - 1.0) < 0.01}] $bins
} -result {1 510}

test modelnoise-density-5 {a tone that is not excluded swamps the noise} -body {
    lassign [modelnoise::density [noisy_trace 1e-3 0.1] 5e6 15e6] density
    expr {$density / $white > 10.0}
} -result 1

test modelnoise-density-6 {a band below the resolution fails} -body {
    modelnoise::density [noisy_trace 1e-3 0.0 256] 1e6 1.2e6
} -returnCodes error -match glob -result {no bins between *}

# tone

test modelnoise-tone-1 {a tone on its bin reads its amplitude} -body {
    modelnoise::tone [noisy_trace 0.0 0.3] 10e6
} -match near -result {0.3 1e-9}

test modelnoise-tone-2 {a frequency between bins fails} -body {
    modelnoise::tone [noisy_trace 0.0 0.3] 10.01e6
} -returnCodes error -match glob -result {10.01e6 Hz falls on no bin*}

# traces

test modelnoise-trace-1 {a length that is not a power of two fails} -body {
    modelnoise::spectrum [noisy_trace 1e-3 0.0 1000]
} -returnCodes error -result {1000 samples, where a power of two was expected}

test modelnoise-trace-2 {uneven sample times fail} -body {
    set uneven [noisy_trace 1e-3 0.0 256]
    lset uneven 0 100 [expr {[lindex $uneven 0 100] + 1e-9}]
    modelnoise::spectrum $uneven
} -returnCodes error -match glob -result {the samples are not evenly spaced*}

test modelnoise-trace-3 {a missing trace fails} -body {
    modelnoise::density [hm::read_columns [file join $scratch missing.txt]] 5e6 15e6
} -returnCodes error -match glob -result {*missing.txt: no such file}

test modelnoise-trace-4 {a garbled trace fails} -body {
    set path [write_trace [file join $scratch garbled.txt] [noisy_trace 1e-3 0.0 256]]
    set channel [open $path a]
    puts $channel "1.6e-06 nan"
    close $channel
    hm::read_columns $path
} -returnCodes error -match glob -result {*"nan" is not a number}

# noise factor

test modelnoise-factor-1 {the source's own noise in both sidebands is F = 1} -body {
    set source [expr {1.380649e-23 * 290.0 * 50.0}]
    modelnoise::noise_factor [expr {2.0 * 25.0 ** 2 * $source}] 25.0
} -match near -result {1.0 1e-9}

test modelnoise-factor-2 {twice the gain for the same density is a quarter} -body {
    set source [expr {1.380649e-23 * 290.0 * 50.0}]
    modelnoise::noise_factor [expr {2.0 * 25.0 ** 2 * $source}] 50.0
} -match near -result {0.25 1e-9}

test modelnoise-factor-3 {a density that is not positive fails} -body {
    modelnoise::noise_factor 0.0 25.0
} -returnCodes error -result {IF noise density '0.0' is not positive}

# A gain of 25 and an IF density of twice the source's in both sidebands
# give F = 2, 3.01 dB, against an estimate of F = 2.5.
test modelnoise-figures-1 {the figures of a tone and noise of known size} -body {
    set source [expr {1.380649e-23 * 290.0 * 50.0}]
    set sigma [expr {sqrt(2.0 * 2.0 * 25.0 ** 2 * $source / (2.0 * $interval))}]
    set figures [modelnoise::figures [noisy_trace $sigma [expr {25.0 * $post::rf_available}]] \
        [dict create f_dsb 2.5 EN_RTHZ 1e-9]]
    list [expr {abs([dict get $figures nf_dsb_db] - 3.01) < 0.3}] \
        [expr {abs([dict get $figures nf_difference_db] + 0.97) < 0.3}] \
        [expr {abs([dict get $figures gain_db] - 27.96) < 0.01}] \
        [dict get $figures noise_bins]
} -result {1 1 1 510}

# model

test modelnoise-parameters-1 {the tone and the source noise follow the pin factor} -body {
    set parameters [modelnoise::parameters [dict create GM_ETA 10e-3 R_F 1000.0 F_POLE 50e6 EN_RTHZ 1e-9 pin_factor 0.5]]
    list [expr {[dict get $parameters V_RF] / $post::rf_available}] \
        [expr {[dict get $parameters SOURCE_RTHZ] / sqrt(1.380649e-23 * 290.0 * 50.0)}]
} -match glob -result {0.5 0.5*}

# The model's DSB noise figure, with its pole at 100 MHz so that a wide band
# can be read: the source alone reads 0 dB, and added noise equal to the
# source's reads 3.01 dB.
proc model_figure {en_rthz} {
    set saved [list $modelnoise::step $modelnoise::samples $modelnoise::band]
    set modelnoise::step 125e-12
    set modelnoise::samples 4096
    set modelnoise::band {2e6 25e6}
    try {
        set measured [dict create GM_ETA 10e-3 R_F 1000.0 F_POLE 100e6 EN_RTHZ $en_rthz pin_factor 1.0 f_dsb 1.0]
        lassign [model::simulate $::scratch noise [modelnoise::parameters $measured] \
            $modelnoise::testbench $modelnoise::sources] trace
        return [dict get [modelnoise::figures $trace $measured] nf_dsb_db]
    } finally {
        lassign $saved modelnoise::step modelnoise::samples modelnoise::band
    }
}

test modelnoise-model-1 {the source alone reads a noise figure of 0 dB} -body {
    model_figure 0.0
} -match near -result {0.0 0.3}

test modelnoise-model-2 {added noise equal to the source's reads 3.01 dB} -body {
    model_figure [blocks::input_noise 1.0 1.0]
} -match near -result {3.01 0.3}

test modelnoise-model-3 {a sample that is no whole number of steps fails} -body {
    set parameters [modelnoise::parameters [dict create GM_ETA 10e-3 R_F 1000.0 F_POLE 100e6 EN_RTHZ 0.0 pin_factor 1.0]]
    dict set parameters T_STEP 100e-12
    dict set parameters SAMPLES 16
    model::simulate $scratch uneven $parameters $modelnoise::testbench $modelnoise::sources
} -returnCodes error -match glob -result {uneven: error: T_SAMPLE * is no whole number of steps*}

file delete -force $scratch
cleanupTests
