#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts benchpost.tcl]

namespace eval seq {
    variable root $::root
    variable bench_top hm_seq_tb
    variable model_parameters {GM_ETA R_F F_POLE EN_RTHZ T_WAKE}
    # The bench judges timing and gain against model instances of the same step, and the
    # model integrates the lo over each step, so 20 ps serves where the two-tone needs 5 ps.
    variable time_step 20e-12
}

# bench parameters from the block runs

proc seq::rf_amplitude {pin_factor} {
    if {![hm::is_finite $pin_factor] || $pin_factor <= 0} {
        error "pin factor '$pin_factor' is not a positive number"
    }
    return [expr {$post::rf_available * $pin_factor}]
}

proc seq::bench_parameters {blocks} {
    variable bench_top
    variable model_parameters
    set result {}
    foreach name [list {*}$model_parameters pin_factor] {
        if {![dict exists $blocks $name]} {
            error "the block runs give no $name"
        }
        set value [dict get $blocks $name]
        if {![hm::is_finite $value]} {
            error "the block runs give $name = '$value'"
        }
        if {$value < 0 || ($value == 0 && $name ne "EN_RTHZ")} {
            error "the block runs give $name = $value, which must be positive"
        }
    }
    foreach name $model_parameters {
        lappend result [format "-P%s.%s=%.9g" $bench_top $name [dict get $blocks $name]]
    }
    lappend result [format "-P%s.RF_AMPLITUDE=%.9g" $bench_top [rf_amplitude [dict get $blocks pin_factor]]]
    lappend result [format "-P%s.T_STEP=%.9g" $bench_top $seq::time_step]
    return $result
}

# reading the logs

proc seq::count {text name} {
    set matches [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $text]
    if {[llength $matches] != 2} {
        error "[expr {[llength $matches] / 2}] lines '$name = N' where one was expected"
    }
    set value [lindex $matches 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name is not a count: '$value'"
    }
    return $value
}

proc seq::finished {text what} {
    if {![regexp -line {\$finish called} $text]} {
        error "$what did not reach \$finish"
    }
}

# The bench prints one line for each failure, so a count that disagrees with
# its lines means a log that was cut or mixed.
proc seq::bench_result {text} {
    finished $text "the sequencer bench"
    set failures [count $text failures]
    set lines [regexp -all -line -inline {^failure at .*$} $text]
    if {[llength $lines] != $failures} {
        error "the bench counts $failures failures and prints [llength $lines]"
    }
    return [list $failures $lines]
}

# The bench's counts of I/Q periods checked and of changes of mode that
# restarted a wake-up.
proc seq::mode_counts {text} {
    set result {}
    foreach name {iq_periods restarts} {
        set value [count $text $name]
        if {$value == 0} {
            error "the bench gives $name = 0, so the I/Q mode went unchecked"
        }
        lappend result $name $value
    }
    return $result
}

proc seq::reset_result {text} {
    finished $text "the reset test"
    if {[count $text samples] == 0} {
        error "the reset test took no samples"
    }
    return [count $text unknown_outputs]
}

# running

proc seq::simulate {name top sources parameters} {
    if {[catch {exec iverilog -g2012 -s $top -o $name.vvp {*}$parameters {*}$sources >& $name.compile.log} message]} {
        error "iverilog failed on $top: $message\n[post::read_file $name.compile.log]"
    }
    if {[catch {exec vvp -n $name.vvp >& $name.log} message]} {
        error "vvp failed on $top: $message"
    }
    return [post::read_file $name.log]
}

proc seq::run {} {
    variable root
    variable bench_top
    set inputs [post::command_inputs]
    set directory [dict get $inputs directory]

    uplevel #0 [list source [file join $root scripts blockruns.tcl]]
    set blocks [blocks::parameters $inputs $directory]
    set parameters [bench_parameters $blocks]

    cd $directory
    post::write_file seq_bench.parameters [join $parameters \n]\n
    set rtl [file join $root rtl hm_seq.sv]
    set text [simulate seq_bench $bench_top \
        [list [file join $root tb hm_seq_tb.sv] $rtl [file join $root model hm_mixer_rnm.sv]] $parameters]
    lassign [bench_result $text] failures lines
    set counts [mode_counts $text]
    set reset_text [simulate seq_reset hm_seq_reset_tb [list [file join $root tb hm_seq_reset_tb.sv] $rtl] {}]
    set unknown [reset_result $reset_text]

    foreach line $lines {
        puts stderr "seq: $line"
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
    dict for {name value} $counts {
        puts "$name = $value"
    }
    puts [format "t_wake_ns = %.6g" [expr {[dict get $blocks T_WAKE] * 1e9}]]
    puts [format "cpu_s = %.1f" [post::cpu_seconds]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {seq::run} message]} {
        puts stderr "seq: $message"
        exit 1
    }
}
