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
    variable reference_temperature 290.0

    # enabled at the operating point, precharge released at 20 ns
    variable powered_up {"ven en 0 {dvdd}" "vpre pre 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)"}
    variable gain_stop 1e-6
    variable gain_window {0.6e-6 1.0e-6}
    variable enable_time 50e-9
    variable precharge_time 400e-9
    variable wake_stop 1.5e-6
    variable tail_periods 4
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
    variable reference_temperature
    variable source_resistance
    if {$f_minus_1 < 0} {
        error "noise factor below 1 (F - 1 = $f_minus_1)"
    }
    return [expr {$pin_factor * sqrt($f_minus_1 * $boltzmann * $reference_temperature * $source_resistance)}]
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

# The noise bench's deck with the quad frozen, and three ac runs added before
# its closing rusage.
proc blocks::small_signal_deck {header netlist top} {
    variable low_frequency
    variable rf_frequency
    set deck [noise::deck $header $netlist $top 0]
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
}]
    set marker "\nrusage time\n"
    if {[regsub -all $marker $deck {} unused] != 1} {
        error "the noise deck has no single closing rusage"
    }
    return [string map [list $marker "\n$extra\nrusage time\n"] $deck]
}

# A transient of the four blocks from 50 ohm sources, 100 ps LO edges and the
# IF load. sources holds the en, pre and rf source lines (rf_src to 0).
proc blocks::transient_deck {title header netlist top options sources stop step name} {
    variable lo_frequency
    set include_top [expr {$top eq "" ? "" : ".include $top"}]
    set step [format %.4g $step]
    set deck [string map [list @TITLE@ $title @HEADER@ $header @NETLIST@ $netlist @TOP@ $include_top \
        @OPTIONS@ $options @SOURCES@ $sources @LO@ $lo_frequency @STEP@ $step @STOP@ $stop @NAME@ $name] {@TITLE@
.include @HEADER@
.include @NETLIST@
@TOP@
@OPTIONS@

.param tlo={1/@LO@} tedge=100p

vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u

@SOURCES@
rrf rf_src rf_in 50

vlop lop_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlon lon_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
rlop lop_src lo_p 50
rlon lon_src lo_n 50

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre hurdle_mixer

rload if_p if_n 10k
cload if_p if_n 2p

.control
set num_threads=1
save v(if_p) v(if_n) v(xdut.vcm) v(en)
tran @STEP@ @STOP@ 0 @STEP@
let ifd = v(if_p) - v(if_n)
let ifcm = (v(if_p) + v(if_n))/2
let vcm = v(xdut.vcm)
let enable = v(en)
wrdata @NAME@_if.txt ifd ifcm vcm enable
let steps = length(time)
print steps
rusage time
.endc
.end
}]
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
    global env
    if {![info exists env(SIGNOFF_DVDD)] || $env(SIGNOFF_DVDD) eq ""} {
        error "SIGNOFF_DVDD is not set"
    }
    return [hm::number $env(SIGNOFF_DVDD)]
}

# model parameters

proc blocks::parameters {inputs directory} {
    set header [dict get $inputs header]
    set netlist [dict get $inputs netlist]
    lassign [netlists $inputs] top text
    set logic_high [logic_high]
    post::spiceinit $directory
    set cpu {}
    set steps {}

    # ac and noise with the quad frozen
    set outputs {noise_op.txt noise_rf_915.txt noise_rf_433.txt noise_if_10.txt \
        z_bb_915.txt z_bb_433.txt z_if_10.txt z_if_low.txt z_if_phase_10.txt front_915.txt}
    lassign [simulate $directory small_signal [small_signal_deck $header $netlist $top] $outputs] \
        seconds
    dict set cpu small_signal $seconds
    noise::check_common_mode [file join $directory noise_op.txt]
    set result [small_signal $directory]
    set f_dsb [noise_factor $directory $text]
    dict set result EN_RTHZ [input_noise [expr {$f_dsb - 1.0}] [dict get $result pin_factor]]
    dict set result f_dsb $f_dsb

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

proc blocks::run {} {
    set inputs [post::command_inputs]
    set result [parameters $inputs [dict get $inputs directory]]
    set figures {}
    foreach name {GM_ETA R_F F_POLE EN_RTHZ T_WAKE gain_db pin_factor f_dsb} {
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
