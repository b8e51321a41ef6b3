package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches seq.tcl]
set cases [file join $root tests cases]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

proc case {name} {
    hm::read_text [file join $::cases $name]
}

set blocks {GM_ETA 0.0171 R_F 1240.0 F_POLE 5.6e7 EN_RTHZ 8.5e-10 T_WAKE 6.3e-7 gain_db 28.1 pin_factor 0.9 cpu_s 41.0}

# bench parameters

# -40 dBm available is 3.1623 mV, and the pin sees 0.9 of it
test seq-parameters-1.1 {rf amplitude at the pin} -body {
    seq::rf_amplitude 0.9
} -match near -result {2.8461e-3 1e-7}

test seq-parameters-1.2 {every model parameter reaches the bench} -body {
    seq::bench_parameters $blocks
} -result {-Phm_seq_tb.GM_ETA=0.0171 -Phm_seq_tb.R_F=1240 -Phm_seq_tb.F_POLE=56000000 -Phm_seq_tb.EN_RTHZ=8.5e-10 -Phm_seq_tb.T_WAKE=6.3e-07 -Phm_seq_tb.RF_AMPLITUDE=0.00284607 -Phm_seq_tb.T_STEP=2e-11}

test seq-parameters-1.3 {a noiseless model is allowed} -body {
    lindex [seq::bench_parameters [dict replace $blocks EN_RTHZ 0.0]] 3
} -result {-Phm_seq_tb.EN_RTHZ=0}

test seq-parameters-1.4 {missing t_wake} -body {
    seq::bench_parameters [dict remove $blocks T_WAKE]
} -returnCodes error -result {the block runs give no T_WAKE}

test seq-parameters-1.5 {negative transimpedance} -body {
    seq::bench_parameters [dict replace $blocks R_F -1240.0]
} -returnCodes error -result {the block runs give R_F = -1240.0, which must be positive}

test seq-parameters-1.6 {zero t_wake} -body {
    seq::bench_parameters [dict replace $blocks T_WAKE 0]
} -returnCodes error -result {the block runs give T_WAKE = 0, which must be positive}

test seq-parameters-1.7 {garbled pole} -body {
    seq::bench_parameters [dict replace $blocks F_POLE nan]
} -returnCodes error -result {the block runs give F_POLE = 'nan'}

test seq-parameters-1.8 {garbled pin factor} -body {
    seq::rf_amplitude 0.9x
} -returnCodes error -result {pin factor '0.9x' is not a positive number}

# sequencer bench logs

test seq-bench-2.1 {clean run} -body {
    lindex [seq::bench_result [case seq_bench_pass.log]] 0
} -result 0

test seq-bench-2.2 {early precharge release} -body {
    lassign [seq::bench_result [case seq_bench_early_precharge.log]] failures lines
    list $failures [llength $lines] [lindex $lines 0]
} -result {30 30 {failure at 775.000 ns: pre lasted 7.00 clocks, not 8}}

test seq-bench-2.3 {bench that stopped before finishing} -body {
    seq::bench_result [case seq_bench_cut.log]
} -returnCodes error -result {the sequencer bench did not reach $finish}

test seq-bench-2.4 {count that disagrees with the failure lines} -body {
    seq::bench_result [case seq_bench_miscounted.log]
} -returnCodes error -result {the bench counts 29 failures and prints 30}

test seq-bench-2.5 {garbled count} -body {
    seq::bench_result [case seq_bench_garbled.log]
} -returnCodes error -result {failures is not a count: 'none'}

test seq-bench-2.6 {empty log} -body {
    seq::bench_result [case empty.txt]
} -returnCodes error -result {the sequencer bench did not reach $finish}

test seq-bench-2.7 {missing log} -body {
    seq::bench_result [case seq_bench_missing.log]
} -returnCodes error -match glob -result {*no such file}

test seq-bench-2.8 {clean run with the I/Q mode} -body {
    list [lindex [seq::bench_result [case seq_bench_iq_pass.log]] 0] [seq::mode_counts [case seq_bench_iq_pass.log]]
} -result {0 {iq_periods 42 restarts 7}}

test seq-bench-2.9 {a log from before the I/Q mode} -body {
    seq::mode_counts [case seq_bench_pass.log]
} -returnCodes error -result {0 lines 'iq_periods = N' where one was expected}

test seq-bench-2.10 {no I/Q period checked} -body {
    seq::mode_counts [string map {{iq_periods = 42} {iq_periods = 0}} [case seq_bench_iq_pass.log]]
} -returnCodes error -result {the bench gives iq_periods = 0, so the I/Q mode went unchecked}

# reset test logs

test seq-reset-3.1 {clean reset} -body {
    seq::reset_result [case seq_reset_pass.log]
} -result 0

test seq-reset-3.2 {ready left out of the reset} -body {
    seq::reset_result [case seq_reset_unknown.log]
} -result 46

test seq-reset-3.3 {no samples taken} -body {
    seq::reset_result [case seq_reset_no_samples.log]
} -returnCodes error -result {the reset test took no samples}

test seq-reset-3.4 {reset log without its count} -body {
    seq::reset_result [case seq_bench_pass.log]
} -returnCodes error -result {0 lines 'samples = N' where one was expected}

cleanupTests
