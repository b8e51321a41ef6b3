#!/usr/bin/env tclsh
set script_directory [file dirname [file normalize [info script]]]
source [file join $script_directory noise.tcl]

namespace eval blocks {
    variable root [file dirname $::script_directory]
    variable rf_frequency 915e6
    variable lo_frequency 905e6
    variable low_frequency 100e3
    variable source_resistance 50.0
    variable boltzmann 1.380649e-23

    # enabled at the operating point, precharge released at 20 ns
    variable powered_up {"ven en 0 {dvdd}" "vpre pre 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)"}
    variable gain_stop 1e-6
    variable gain_window {0.6e-6 1.0e-6}
    variable enable_time 50e-9
    variable precharge_time 400e-9
    variable wake_stop 1.5e-6
    variable tail_periods 4

    # I/Q mode powered up, both outputs over the run's last 0.2 us
    variable iq_stop 0.5e-6
    variable iq_window {0.3e-6 0.5e-6}

    # quad with the lo running, driven by a current at q_cg and q_cs
    variable quad_stop 0.4e-6
    variable quad_window {0.2e-6 0.4e-6}

    # TIA swing, a 10 MHz drive rising by span_db over the periods
    variable swing_periods 30
    variable swing_span_db 20.0
    variable swing_reference {1 3}
    variable swing_flatness_db 0.05
    variable compression_db 1.0
}

# log readers

proc blocks::analysis_seconds {text what} {
    set found [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} $text]
    if {![llength $found]} {
        error "$what: no rusage time in the log"
    }
    set seconds [lindex $found end]
    if {![hm::is_finite $seconds] || $seconds < 0} {
        error "$what: analysis time \"$seconds\" is not a number"
    }
    return [expr {double($seconds)}]
}

proc blocks::step_count {text what} {
    if {![regexp -line {^steps\s*=\s*(\S+)\s*$} $text -> steps] || ![hm::is_finite $steps] || $steps < 2} {
        error "$what: no step count in the log"
    }
    return [expr {int($steps)}]
}

# Runs one deck in the folder and returns {cpu_s steps}, steps being 0 for a
# deck without a transient.
proc blocks::simulate {directory name text outputs} {
    set here [pwd]
    cd $directory
    try {
        foreach output $outputs {
            file delete -force $output
        }
        post::write_file $name.sp $text
        set log [post::ngspice $name.sp $name.log]
        foreach output $outputs {
            if {![file isfile $output]} {
                error "$name: ngspice wrote no $output"
            }
        }
    } finally {
        cd $here
    }
    set steps [expr {[regexp -line {^steps\s*=} $log] ? [step_count $log $name] : 0}]
    return [list [analysis_seconds $log $name] $steps]
}

# figures from the ac runs

# The TIA peaks slightly below its pole, so |z_if| at 10 MHz can exceed R_F and
# no single pole would match it. The pole is set from the phase lag instead.
proc blocks::pole {phase_low phase frequency} {
    set pi [expr {acos(-1.0)}]
    set lag [expr {$phase_low - $phase}]
    set lag [expr {$lag - 2.0 * $pi * round($lag / (2.0 * $pi))}]
    if {$lag <= 0 || $lag >= $pi / 2.0} {
        error [format "z_if lags by %.3g rad at %.3g Hz, which no single pole gives" $lag $frequency]
    }
    return [expr {$frequency / tan($lag)}]
}

# The source's own noise at rf_in is k T0 R_s for a matched source (4 k T0 R_s
# halved by the match), and scales with the pin factor squared like the signal.
proc blocks::input_noise {f_minus_1 pin_factor} {
    variable boltzmann
    variable source_resistance
    if {$f_minus_1 < 0} {
        error "noise factor below 1 (F - 1 = $f_minus_1)"
    }
    return [expr {$pin_factor * sqrt($f_minus_1 * $boltzmann * $noise::reference_temperature * $source_resistance)}]
}

# The ac values come from files that ngspice printed as 'name = value'.
proc blocks::small_signal {directory} {
    set path [list file join $directory]
    set front [hm::read_assignments [{*}$path front_915.txt]]
    foreach name {pin bb} {
        if {![dict exists $front $name] || [dict get $front $name] <= 0} {
            error "front_915.txt: no positive $name"
        }
    }
    set z_bb [noise::magnitude [{*}$path z_bb_915.txt]]
    set low [hm::read_assignments [{*}$path z_if_low.txt]]
    set high [hm::read_assignments [{*}$path z_if_phase_10.txt]]
    foreach {entries name} [list $low magnitude $low phase $high phase] {
        if {![dict exists $entries $name]} {
            error "z_if: no $name"
        }
    }
    set r_f [expr {double([dict get $low magnitude])}]
    if {$r_f <= 0} {
        error "z_if_low.txt: R_F = $r_f is not positive"
    }

    # ac source of 1 V emf, so 0.5 V available
    set pin [dict get $front pin]
    set current [expr {[dict get $front bb] / $z_bb}]
    return [dict create \
        GM_ETA [expr {$current / 2.0 / $pin}] \
        R_F $r_f \
        F_POLE [pole [dict get $low phase] [dict get $high phase] $post::if_frequency] \
        pin_factor [expr {$pin / 0.5}]]
}

# The DSB estimate at 915 MHz, built from the noise bench's own pieces.
proc blocks::noise_factor {directory text} {
    set path [list file join $directory]
    lassign [noise::device_groups $text] groups feedback
    set z_if [noise::magnitude [{*}$path z_if_10.txt]]
    set s_tia [lindex [noise::tia [{*}$path noise_if_10.txt] $z_if $groups $feedback] 0]
    set z_bb [noise::magnitude [{*}$path z_bb_915.txt]]
    lassign [noise::front_end [{*}$path noise_rf_915.txt] $z_bb $groups] f_rf s_source
    return [hm::f_dsb $f_rf $s_tia $s_source]
}

# decks

# The noise bench's deck with the quad frozen, and four ac runs added before
# its closing rusage. The current source at q_cg and q_cs is open in the noise
# runs.
proc blocks::small_signal_deck {header netlist top core} {
    variable low_frequency
    variable rf_frequency
    set deck [noise::deck $header $netlist $top 0]
    set source "[quad_source $core {dc 0 ac 0}]\n"
    if {[regsub -all {\n\.control\n} $deck {} unused] != 1} {
        error "the noise deck has no single .control"
    }
    set deck [string map [list "\n.control\n" "\n$source\n.control\n"] $deck]
    set extra [string map [list @LOW@ $low_frequency @POLE@ $post::if_frequency @RF@ $rf_frequency] {
* transimpedance to the IF at low frequency, and its phase at the pole's test frequency
ac lin 1 @LOW@ @LOW@
let z_if = v(if_p, if_n)/2
let magnitude = mag(z_if)
let phase = ph(z_if)
print magnitude phase > z_if_low.txt
ac lin 1 @POLE@ @POLE@
let z_if = v(if_p, if_n)/2
let phase = ph(z_if)
print phase > z_if_phase_10.txt

* pin and bb voltages from the source
alter itest ac=0
alter vrf ac=1
ac lin 1 @RF@ @RF@
let pin = mag(v(rf_in))
let bb = mag(v(xdut.bb_p, xdut.bb_n))
print pin bb > front_915.txt

* bb voltage from a current driven into the frozen quad
alter vrf ac=0
alter iquad ac=1
ac lin 1 @RF@ @RF@
let bb = mag(v(xdut.bb_p, xdut.bb_n))
print bb > quad_915.txt
}]
    set marker "\nrusage time\n"
    if {[regsub -all $marker $deck {} unused] != 1} {
        error "the noise deck has no single closing rusage"
    }
    return [string map [list $marker "\n$extra\nrusage time\n"] $deck]
}

# The lo and the Q path of each mode. In I/Q mode en_q comes with the sources.
proc blocks::mode_text {mode} {
    switch -- $mode {
        if {
            return [list {vlop lop_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlon lon_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
rlop lop_src lo_p 50
rlon lon_src lo_n 50} {* Q path in IF mode: its lo held at 0 through 50 ohm, its amplifier powered down
rloqp lo_qp 0 50
rloqn lo_qn 0 50
venq en_q 0 0} {save v(if_p) v(if_n) v(xdut.vcm) v(en)} {let enable = v(en)
wrdata @NAME@_if.txt ifd ifcm vcm enable}]
        }
        iq {
            return [list {* four phases, each high for a quarter period at half amplitude
vlop lop_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4-tedge} {tlo})
vloqp loqp_src 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlon lon_src 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vloqn loqn_src 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
rlop lop_src lo_p 50
rlon lon_src lo_n 50
rloqp loqp_src lo_qp 50
rloqn loqn_src lo_qn 50} {} {save v(if_p) v(if_n) v(if_qp) v(if_qn) v(xdut.vcm)} {let ifqd = v(if_qp) - v(if_qn)
let ifqcm = (v(if_qp) + v(if_qn))/2
wrdata @NAME@_if.txt ifd ifcm vcm ifqd ifqcm}]
        }
        default {
            error "mode must be if or iq, not \"$mode\""
        }
    }
}

# A transient of the four blocks from 50 ohm sources, 100 ps LO edges and the
# IF load. sources holds the en, pre and rf source lines (rf_src to 0).
proc blocks::transient_deck {title header netlist top options sources stop step name {mode if}} {
    variable lo_frequency
    set include_top [expr {$top eq "" ? "" : ".include $top"}]
    set step [format %.4g $step]
    lassign [mode_text $mode] lo q_path save outputs
    set deck [string map [list @LO@ $lo @Q_PATH@ $q_path @SAVE@ $save @OUTPUTS@ $outputs] {@TITLE@
.include @HEADER@
.include @NETLIST@
@TOP@
@OPTIONS@

.param tlo={1/@FREQUENCY@} tedge=100p

vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u

@SOURCES@
rrf rf_src rf_in 50

@LO@

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer

@Q_PATH@
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

rload if_p if_n 10k
cload if_p if_n 2p

.control
set num_threads=1
@SAVE@
tran @STEP@ @STOP@ 0 @STEP@
let ifd = v(if_p) - v(if_n)
let ifcm = (v(if_p) + v(if_n))/2
let vcm = v(xdut.vcm)
@OUTPUTS@
let steps = length(time)
print steps
rusage time
.endc
.end
}]
    set deck [string map [list @TITLE@ $title @HEADER@ $header @NETLIST@ $netlist @TOP@ $include_top \
        @OPTIONS@ $options @SOURCES@ $sources @FREQUENCY@ $lo_frequency @STEP@ $step @STOP@ $stop @NAME@ $name] $deck]
    regsub -all {\n{3,}} $deck "\n\n" deck
    return $deck
}

# a twentieth of the rf period unless told otherwise
proc blocks::max_step {frequency {fraction 20}} {
    return [expr {1.0 / ($fraction * $frequency)}]
}

proc blocks::rf_source {dbm} {
    variable rf_frequency
    return [format "vrf rf_src 0 sin(0 %.6g %.6g)" [emf $dbm] $rf_frequency]
}

# emf amplitude of a 50 ohm source of the available power
proc blocks::emf {dbm} {
    variable source_resistance
    return [expr {2.0 * sqrt(2.0 * $source_resistance * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# a -40 dBm tone at 915 MHz after the en and pre sources
proc blocks::tone_deck {header netlist top title enable stop name} {
    variable rf_frequency
    set sources [join [list {*}$enable [rf_source -40]] \n]
    return [transient_deck $title $header $netlist $top "" $sources $stop [max_step $rf_frequency] $name]
}

proc blocks::gain_deck {header netlist top} {
    variable powered_up
    variable gain_stop
    return [tone_deck $header $netlist $top "hurdle-mixer gain at 915 MHz, -40 dBm, LO 905 MHz, powered up" \
        $powered_up $gain_stop gain]
}

# en and pre rise together from power-down, and pre falls 400 ns later as
# hm_seq releases it.
proc blocks::wake_deck {header netlist top} {
    variable enable_time
    variable precharge_time
    variable wake_stop
    set on [format %.4g $enable_time]
    set off [format %.4g [expr {$enable_time + $precharge_time}]]
    set enable [list \
        "ven en 0 pwl(0 0 $on 0 {$on+100p} {dvdd})" \
        "vpre pre 0 pwl(0 0 $on 0 {$on+100p} {dvdd} $off {dvdd} {$off+100p} 0)"]
    return [tone_deck $header $netlist $top \
        "hurdle-mixer wake-up of the analog blocks, 915 MHz at -40 dBm, LO 905 MHz" $enable $wake_stop wake]
}

# Both paths powered up in I/Q mode, a -40 dBm tone at 915 MHz.
proc blocks::iq_deck {header netlist top} {
    variable powered_up
    variable rf_frequency
    variable iq_stop
    set sources [join [list {*}$powered_up "venq en_q 0 {dvdd}" [rf_source -40]] \n]
    return [transient_deck "hurdle-mixer I/Q-mode gain at 915 MHz, -40 dBm, LO 905 MHz in four phases, powered up" \
        $header $netlist $top "" $sources $iq_stop [max_step $rf_frequency] iq iq]
}

# The I and Q amplitudes of a run in four phases over its window, each output's
# common mode checked against vcm.
proc blocks::iq_amplitudes {path window what} {
    lassign $window from to
    set traces [hm::read_traces $path]
    if {[llength $traces] != 5} {
        error "$path: [llength $traces] vectors where ifd, ifcm, vcm, ifqd and ifqcm were expected"
    }
    lassign $traces difference common vcm q_difference q_common
    set amplitudes {}
    foreach trace [list $difference $q_difference] trace_common [list $common $q_common] name {I Q} {
        post::check_common_mode $trace_common $vcm $from $to "$what, $name output"
        lappend amplitudes [hm::tone_amplitude $trace $post::if_frequency $from $to]
    }
    return $amplitudes
}

# The I and Q gains of the I/Q run.
proc blocks::iq_gains {path} {
    variable iq_window
    lmap amplitude [iq_amplitudes $path $iq_window "I/Q run"] {
        hm::gain_db $amplitude $post::rf_available
    }
}

# The I/Q run, and the quads' loss with the four phases against an ideal
# three-level wave, the mean of the two paths, for the model's QUAD_GAIN_IQ.
proc blocks::iq_parameters {inputs directory measured} {
    variable quad_window
    set header [dict get $inputs header]
    set netlist [dict get $inputs netlist]
    lassign [netlists $inputs] top text
    lassign [simulate $directory iq [iq_deck $header $netlist $top] iq_if.txt] seconds count
    lassign [iq_gains [file join $directory iq_if.txt]] gain_i gain_q

    lassign [quad_drive $directory $measured] frozen amplitude z_if
    set deck [quad_deck $header $netlist $top [core_instance $text] $amplitude iq]
    lassign [simulate $directory quad_iq $deck quad_iq_if.txt] quad_seconds quad_count
    lassign [iq_amplitudes [file join $directory quad_iq_if.txt] $quad_window "quad run in four phases"] running_i running_q
    set gain [expr {([quad_gain $running_i $frozen $z_if $amplitude 2sqrt2/pi] \
        + [quad_gain $running_q $frozen $z_if $amplitude 2sqrt2/pi]) / 2.0}]
    return [dict create gain_i_db $gain_i gain_q_db $gain_q QUAD_GAIN_IQ $gain \
        cpu_s [expr {$seconds + $quad_seconds}] steps [expr {$count + $quad_count}]]
}

# A current from q_cs into q_cg, through the hm_core instance of the top level.
proc blocks::quad_source {core value} {
    return "iquad xdut.$core.q_cs xdut.$core.q_cg $value"
}

proc blocks::quad_deck {header netlist top core amplitude {mode if}} {
    variable powered_up
    variable rf_frequency
    variable quad_stop
    set lines [list {*}$powered_up "vrf rf_src 0 0" \
        [quad_source $core [format "sin(0 %.6g %.6g)" $amplitude $rf_frequency]]]
    set name quad
    set title "hurdle-mixer quad with the LO running, a 915 MHz current at q_cg and q_cs, LO 905 MHz"
    if {$mode eq "iq"} {
        lappend lines "venq en_q 0 {dvdd}"
        set name quad_iq
        set title "hurdle-mixer quads with the LO in four phases, a 915 MHz current at q_cg and q_cs, LO 905 MHz"
    }
    return [transient_deck $title $header $netlist $top "" [join $lines \n] $quad_stop [max_step $rf_frequency] $name $mode]
}

# The drive rises exponentially from span_db below the current whose linear
# output would be twice the supply. The quad is frozen with lo_p high.
proc blocks::swing_deck {header netlist top transimpedance supply} {
    variable swing_periods
    variable swing_span_db
    set frequency $post::if_frequency
    set stop [expr {$swing_periods / $frequency}]
    set final [expr {$supply / $transimpedance}]
    set start [expr {$final * 10.0 ** (-$swing_span_db / 20.0)}]
    set tau [expr {$stop / ($swing_span_db / 20.0 * log(10.0))}]
    set include_top [expr {$top eq "" ? "" : ".include $top"}]
    set deck [string map [list @HEADER@ $header @NETLIST@ $netlist @TOP@ $include_top \
        @START@ [format %.6g $start] @TAU@ [format %.6g $tau] @OMEGA@ [format %.10g [expr {2.0 * acos(-1.0) * $frequency}]] \
        @STEP@ [format %.4g [max_step $frequency 100]] @STOP@ [format %.4g $stop] @SPAN@ [format %g $swing_span_db]] {hurdle-mixer TIA swing, a 10 MHz current into bb rising by @SPAN@ dB, quad frozen with lo_p high
.include @HEADER@
.include @NETLIST@
@TOP@

vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u
ven en 0 {dvdd}
vpre pre 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)

vrf rf_src 0 0
rrf rf_src rf_in 50

vlop lop_src 0 {vdd}
vlon lon_src 0 0
rlop lop_src lo_p 50
rlon lon_src lo_n 50

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer

* Q path in IF mode: its lo held at 0 through 50 ohm, its amplifier powered down
rloqp lo_qp 0 50
rloqn lo_qn 0 50
venq en_q 0 0
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

rload if_p if_n 10k
cload if_p if_n 2p

bdrive drive 0 v = @START@ * exp(time / @TAU@) * sin(@OMEGA@ * time)
bswing xdut.bb_n xdut.bb_p i = v(drive)

.control
set num_threads=1
save v(if_p) v(if_n) v(xdut.vcm) v(drive)
tran @STEP@ @STOP@ 0 @STEP@
let ifd = v(if_p) - v(if_n)
let ifcm = (v(if_p) + v(if_n))/2
let vcm = v(xdut.vcm)
let drive = v(drive)
wrdata swing_if.txt ifd ifcm vcm drive
let steps = length(time)
print steps
rusage time
.endc
.end
}]
    regsub -all {\n{3,}} $deck "\n\n" deck
    return $deck
}

# transient figures

proc blocks::gain_amplitude {path} {
    variable gain_window
    lassign $gain_window from to
    lassign [read_if $path] difference common vcm
    post::check_common_mode $common $vcm $from $to "gain run"
    return [hm::tone_amplitude $difference $post::if_frequency $from $to]
}

proc blocks::wake_time {path logic_high reference} {
    variable tail_periods
    lassign [read_if $path] difference common vcm enable
    set end [lindex $difference 0 end]
    set tail [expr {$end - $tail_periods / $post::if_frequency}]
    post::check_common_mode $common $vcm $tail $end "wake run"
    set enable_time [hm::crossing $enable [expr {$logic_high / 2.0}] rise]
    return [expr {1e-6 * [hm::wake_us $difference $post::if_frequency $enable_time $enable_time $reference]}]
}

# The running quad's IF against the ideal square wave's, given the frozen
# quad's current into bb for the same drive and the TIA's transimpedance at
# the IF. The loss in the lo edges, the overlap or gap at the crossing and the
# switches' resistance all show in it.
proc blocks::quad_gain {running frozen transimpedance amplitude {fundamental 4/pi}} {
    foreach {name value} [list running $running "frozen current" $frozen transimpedance $transimpedance \
            "drive amplitude" $amplitude] {
        if {![hm::is_finite $value] || $value <= 0} {
            error "quad gain: $name '$value' is not positive"
        }
    }
    set pi [expr {acos(-1.0)}]
    switch -- $fundamental {
        4/pi { set harmonic [expr {4.0 / $pi}] }
        2sqrt2/pi { set harmonic [expr {2.0 * sqrt(2.0) / $pi}] }
        default { error "quad gain: no commutating wave '$fundamental', expected 4/pi or 2sqrt2/pi" }
    }
    return [expr {$running / ($harmonic / 2.0 * $transimpedance * $frozen * $amplitude)}]
}

proc blocks::quad_amplitude {path} {
    variable quad_window
    lassign $quad_window from to
    lassign [read_if $path] difference common vcm
    post::check_common_mode $common $vcm $from $to "quad run"
    return [hm::tone_amplitude $difference $post::if_frequency $from $to]
}

# The output amplitude at which the gain of an IF period, against the drive in
# the same period, has fallen by compression_db from the first periods.
proc blocks::compression_point {drive output} {
    variable swing_reference
    variable swing_flatness_db
    variable compression_db
    set frequency $post::if_frequency
    set end [lindex $output 0 end]
    set drives [hm::period_amplitudes $drive $frequency 0.0 $end]
    set outputs [hm::period_amplitudes $output $frequency 0.0 $end]
    set gains {}
    set amplitudes {}
    foreach entry $drives result $outputs {
        set driven [lindex $entry 1]
        set out [lindex $result 1]
        if {$driven <= 0 || $out <= 0} {
            error "swing run: no drive or no output in the period ending at [lindex $entry 0]"
        }
        lappend gains [expr {20.0 * log10($out / $driven)}]
        lappend amplitudes $out
    }

    lassign $swing_reference first last
    if {[llength $gains] <= $last + 1} {
        error "swing run: [llength $gains] IF periods, too few to compress"
    }
    set reference [lrange $gains $first $last]
    set spread [expr {[tcl::mathfunc::max {*}$reference] - [tcl::mathfunc::min {*}$reference]}]
    if {$spread > $swing_flatness_db} {
        error [format "swing run: the gain moves by %.3f dB over its first periods, so the drive starts compressed" $spread]
    }
    set linear [expr {[tcl::mathop::+ {*}$reference] / double([llength $reference])}]

    for {set k [expr {$last + 1}]} {$k < [llength $gains]} {incr k} {
        set drop [expr {$linear - [lindex $gains $k]}]
        if {$drop >= $compression_db} {
            set before [expr {$linear - [lindex $gains $k-1]}]
            set fraction [expr {($compression_db - $before) / ($drop - $before)}]
            set low [expr {log([lindex $amplitudes $k-1])}]
            set high [expr {log([lindex $amplitudes $k])}]
            return [expr {exp($low + $fraction * ($high - $low))}]
        }
    }
    error [format "swing run: no %g dB compression up to %.3g V" $compression_db [lindex $amplitudes end]]
}

# A hard clip at c passes (2/pi)(asin s + s sqrt(1 - s^2)) of a sine of
# amplitude a, s = c/a. Returns c over the output amplitude at which that
# fundamental has fallen by the given dB, so a clip set to it compresses at
# the same output as the circuit.
proc blocks::hard_clip_ratio {db} {
    set pi [expr {acos(-1.0)}]
    set target [expr {10.0 ** (-$db / 20.0)}]
    set low 0.0
    set high 1.0
    for {set i 0} {$i < 60} {incr i} {
        set s [expr {($low + $high) / 2.0}]
        set passed [expr {2.0 / $pi * (asin($s) + $s * sqrt(1.0 - $s * $s))}]
        if {$passed < $target} {
            set low $s
        } else {
            set high $s
        }
    }
    return [expr {($low + $high) / 2.0 / $target}]
}

# The output amplitude at 1 dB compression and the clip level of the model.
proc blocks::swing {path} {
    variable swing_reference
    variable compression_db
    set traces [hm::read_traces $path]
    if {[llength $traces] != 4} {
        error "$path: [llength $traces] vectors where ifd, ifcm, vcm and drive were expected"
    }
    lassign $traces difference common vcm drive
    lassign $swing_reference first last
    set from [expr {$first / $post::if_frequency}]
    set to [expr {($last + 1) / $post::if_frequency}]
    post::check_common_mode $common $vcm $from $to "swing run"
    set compressed [compression_point $drive $difference]
    return [list $compressed [expr {$compressed * [hard_clip_ratio $compression_db]}]]
}

proc blocks::read_if {path} {
    set traces [hm::read_traces $path]
    if {[llength $traces] != 4} {
        error "$path: [llength $traces] vectors where ifd, ifcm, vcm and enable were expected"
    }
    return $traces
}

# The netlist text with the top level, and the top level's file or "".
proc blocks::netlists {inputs} {
    variable root
    set text [post::read_file [dict get $inputs netlist]]
    set top [post::top_level $text $root]
    if {$top ne ""} {
        append text \n [post::read_file $top]
    }
    return [list $top $text]
}

proc blocks::logic_high {} {
    return [corner_value DVDD]
}

proc blocks::supply {} {
    return [corner_value VDD]
}

proc blocks::corner_value {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return [hm::number $env(SIGNOFF_$name)]
}

# The hm_core instance of the top level, which holds q_cg and q_cs.
proc blocks::core_instance {text} {
    return [netlist::instance [netlist::cells $text] $noise::top hm_core]
}

# model parameters

# The ac and noise runs with the quad frozen, which give every parameter but
# the wake time, the quad's loss and the clip.
proc blocks::small_signal_parameters {inputs directory} {
    set header [dict get $inputs header]
    set netlist [dict get $inputs netlist]
    lassign [netlists $inputs] top text
    post::spiceinit $directory

    set outputs {noise_op.txt noise_rf_915.txt noise_rf_433.txt noise_if_10.txt z_bb_915.txt z_bb_433.txt \
        z_if_10.txt z_if_low.txt z_if_phase_10.txt front_915.txt quad_915.txt}
    set deck [small_signal_deck $header $netlist $top [core_instance $text]]
    lassign [simulate $directory small_signal $deck $outputs] seconds
    noise::check_common_mode [file join $directory noise_op.txt]
    set result [small_signal $directory]
    set f_dsb [noise_factor $directory $text]
    dict set result EN_RTHZ [input_noise [expr {$f_dsb - 1.0}] [dict get $result pin_factor]]
    dict set result f_dsb $f_dsb
    dict set result cpu_s [dict create small_signal $seconds]
    dict set result steps {}
    return $result
}

proc blocks::parameters {inputs directory} {
    set header [dict get $inputs header]
    set netlist [dict get $inputs netlist]
    lassign [netlists $inputs] top text
    set logic_high [logic_high]
    set result [small_signal_parameters $inputs $directory]
    set cpu [dict get $result cpu_s]
    set steps {}

    # powered-up gain, the reference of the wake run
    lassign [simulate $directory gain [gain_deck $header $netlist $top] gain_if.txt] seconds count
    dict set cpu gain $seconds
    dict set steps gain $count
    set reference [gain_amplitude [file join $directory gain_if.txt]]
    dict set result gain_db [hm::gain_db $reference $post::rf_available]

    # wake-up from power-down
    lassign [simulate $directory wake [wake_deck $header $netlist $top] wake_if.txt] seconds count
    dict set cpu wake $seconds
    dict set steps wake $count
    dict set result T_WAKE [wake_time [file join $directory wake_if.txt] $logic_high $reference]

    dict set result cpu_s $cpu
    dict set result steps $steps
    return $result
}

# The frozen quad's current into bb per unit of drive, the drive that gives the
# current of the -40 dBm tone, and the TIA's transimpedance at the IF, from the
# small-signal runs in the folder.
proc blocks::quad_drive {directory result} {
    set path [list file join $directory]
    set frozen [expr {[positive [{*}$path quad_915.txt] bb] / [noise::magnitude [{*}$path z_bb_915.txt]]}]
    set signal [expr {2.0 * [dict get $result GM_ETA] * [dict get $result pin_factor] * $post::rf_available}]
    set amplitude [expr {$signal / $frozen}]
    return [list $frozen $amplitude [noise::magnitude [{*}$path z_if_10.txt]]]
}

# The quad's loss with the lo running and the TIA's clip, added to the
# parameters of the runs above.
proc blocks::quad_and_swing {inputs directory result} {
    set header [dict get $inputs header]
    set netlist [dict get $inputs netlist]
    lassign [netlists $inputs] top text
    set cpu [dict get $result cpu_s]
    set steps [dict get $result steps]
    set path [list file join $directory]

    # quad with the lo running, at the current of the -40 dBm tone
    lassign [quad_drive $directory $result] frozen amplitude z_if
    set deck [quad_deck $header $netlist $top [core_instance $text] $amplitude]
    lassign [simulate $directory quad $deck quad_if.txt] seconds count
    dict set cpu quad $seconds
    dict set steps quad $count
    dict set result QUAD_GAIN [quad_gain [quad_amplitude [{*}$path quad_if.txt]] $frozen $z_if $amplitude]

    # TIA swing with the quad frozen
    lassign [simulate $directory swing [swing_deck $header $netlist $top $z_if [supply]] swing_if.txt] seconds count
    dict set cpu swing $seconds
    dict set steps swing $count
    lassign [swing [{*}$path swing_if.txt]] compressed clip
    dict set result p1db_v $compressed
    dict set result V_CLIP $clip

    dict set result cpu_s $cpu
    dict set result steps $steps
    return $result
}

# One positive 'name = value' of a print file.
proc blocks::positive {path name} {
    set entries [hm::read_assignments $path]
    if {![dict exists $entries $name] || ![hm::is_finite [dict get $entries $name]] || [dict get $entries $name] <= 0} {
        error "[file tail $path]: no positive $name"
    }
    return [dict get $entries $name]
}

proc blocks::run {} {
    set inputs [post::command_inputs]
    set directory [dict get $inputs directory]
    set result [quad_and_swing $inputs $directory [parameters $inputs $directory]]
    set figures {}
    foreach name {GM_ETA R_F F_POLE EN_RTHZ T_WAKE QUAD_GAIN V_CLIP p1db_v gain_db pin_factor f_dsb} {
        lappend figures [string tolower $name] [dict get $result $name]
    }
    dict for {name seconds} [dict get $result cpu_s] {
        lappend figures cpu_${name}_s $seconds
    }
    dict for {name count} [dict get $result steps] {
        lappend figures steps_$name $count
    }
    post::print $figures
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {blocks::run} message]} {
        puts stderr "blockruns: $message"
        exit 1
    }
}
