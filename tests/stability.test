package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches stability.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

# loop gain A0 / ((1 + jf/p1)(1 + jf/p2)) as rows of frequency, re, im
proc two_pole {a0 p1 p2} {
    set rows {}
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {1e3 * pow(10, $k / 40.0)}]
        set re1 1.0; set im1 [expr {$f / $p1}]
        set re2 1.0; set im2 [expr {$f / $p2}]
        set dre [expr {$re1 * $re2 - $im1 * $im2}]
        set dim [expr {$re1 * $im2 + $im1 * $re2}]
        set d [expr {$dre * $dre + $dim * $dim}]
        lappend rows [list $f [expr {$a0 * $dre / $d}] [expr {-$a0 * $dim / $d}]]
    }
    return $rows
}

proc two_pole_margin {a0 p1 p2} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set m [expr {$a0 / hypot(1, $f / $p1) / hypot(1, $f / $p2)}]
        if {$m > 1} { set low $f } else { set high $f }
    }
    set pi [expr {acos(-1)}]
    return [list $f [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / $pi}]]
}

test split-amplifier-side {output devices and Miller capacitors move to the amplifier net} -body {
    set text [tian::split_netlist [case tian_split.spice]]
    list [line_of $text XMOP] [lrange [line_of $text XMON] 0 4] [line_of $text XCCN]
} -result [list \
    "XMOP if_p_amp gp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2" \
    "XMON if_n_amp gn vss vss" \
    "XCCN zn if_n_amp sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]

test split-feedback-side {R_F, sense, wire load and the port stay on if_p} -body {
    set text [tian::split_netlist [case tian_split.spice]]
    list [line_of $text XRFP] [line_of $text XRSP] [line_of $text Cwifp] \
        [lrange [line_of $text .subckt] 0 6]
} -result [list \
    "XRFP bb_p if_p vss sky130_fd_pr__res_high_po_1p41 l=3" \
    "XRSP if_p sense vss sky130_fd_pr__res_high_po_0p35 l=20" \
    "Cwifp if_p vss 30f" \
    ".subckt hm_tia vdd vss bb_p bb_n if_p"]

test split-probe {both probes sit before .ends of hm_tia only} -body {
    set text [tian::split_netlist [case tian_split.spice]]
    set lines [split $text \n]
    set ends [lsearch -regexp $lines {^\.ends hm_tia}]
    list [lrange $lines [expr {$ends - 4}] [expr {$ends - 1}]] [line_of $text XMOX]
} -result [list [list \
    "vtian_p if_p if_p_amp dc 0 ac 0" \
    "itian_p 0 if_p_amp dc 0 ac 0" \
    "vtian_n if_n if_n_amp dc 0 ac 0" \
    "itian_n 0 if_n_amp dc 0 ac 0"] \
    "XMOX if_p if_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1"]

test split-extracted {renumbered devices split by their nets} -body {
    set text [tian::split_netlist [case tian_extracted.spice]]
    list [lrange [line_of $text X1] 0 1] [lrange [line_of $text X2] 0 3] \
        [lrange [line_of $text X3] 0 2] [lrange [line_of $text X4] 0 2] \
        [lrange [line_of $text X5] 0 2] [lrange [line_of $text X6] 0 2] \
        [line_of $text C0] [line_of $text C1]
} -result [list {X1 if_p_amp} {X2 vss gn if_n_amp} {X3 zp if_p_amp} {X4 if_n_amp zn} \
    {X5 bb_p if_p} {X6 bb_p if_p} {C0 if_p vss 12.5f} {C1 zp if_p_amp 0.8f}]

test split-missing-net {an output with no amplifier-side device fails} -body {
    tian::split_netlist [case tian_missing.spice]
} -returnCodes error -result "no amplifier-side device on if_n"

test split-garbled {a cell without .ends fails} -body {
    tian::split_netlist [case tian_garbled.spice]
} -returnCodes error -result "hm_tia has no .ends"

test split-no-cell {a netlist without hm_tia fails} -body {
    tian::split_netlist [string map {hm_tia hm_else} [case tian_split.spice]]
} -returnCodes error -result "no .subckt hm_tia in the netlist"

test margin-two-pole {phase margin of a two-pole loop} -body {
    lassign [two_pole_margin 1e4 1e4 1e8] ugf pm
    lassign [tian::phase_margin [two_pole 1e4 1e4 1e8]] measured_ugf measured_pm
    list [expr {abs($measured_pm - $pm) < 0.2}] [expr {abs($measured_ugf / $ugf - 1) < 0.01}] \
        [format %.1f $pm]
} -result {1 1 51.8}

test margin-second-pole-order {a lower second pole gives a smaller margin} -body {
    set wide [lindex [tian::phase_margin [two_pole 1e4 1e4 3e8]] 1]
    set narrow [lindex [tian::phase_margin [two_pole 1e4 1e4 3e7]] 1]
    list [expr {$wide > 70}] [expr {$narrow < 35}]
} -result {1 1}

test margin-no-crossing {a loop that never falls below unity fails} -body {
    tian::phase_margin [lrange [two_pole 1e4 1e4 1e8] 0 100]
} -returnCodes error -result "loop gain has no unity crossing"

test margin-low-start {a loop below unity at the start fails} -body {
    tian::phase_margin [two_pole 0.5 1e4 1e8]
} -returnCodes error -result "loop gain below unity at the lowest frequency"

test margin-positive-feedback {a loop with the wrong sign fails} -body {
    tian::phase_margin [two_pole -1e4 1e4 1e8]
} -returnCodes error -result "loop gain is not negative at the lowest frequency"

test table-garbled {a short or non-numeric row fails} -body {
    tian::read_loop_gain [file join $root tests cases tian_garbled_table.txt]
} -returnCodes error -match glob -result "*fields where 3 were expected"

test table-columns {a table without the imaginary part fails} -body {
    tian::read_loop_gain [file join $root tests cases tian_two_columns.txt]
} -returnCodes error -match glob -result "*2 columns where*"

test table-missing {a missing table fails} -body {
    tian::read_loop_gain [file join $root tests cases tian_absent.txt]
} -returnCodes error -match glob -result "*no such file"

test run-without-environment {the command fails without its environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved { unset ::env($name) }
    set status [catch {exec tclsh [file join $root benches stability.tcl] 2>@1} output]
    foreach {name value} $saved { set ::env($name) $value }
    list $status [string match "*SIGNOFF_NETLIST is not set*" $output]
} -result {1 1}

test servo-split-amplifier {the OTA's devices on vb_cs move to the amplifier side} -body {
    set text [tian::split_line [case tian_bias.spice] hm_bias cs vb_cs]
    list [lrange [line_of $text XMi4] 0 3] [lrange [line_of $text XMl4] 0 3] [lrange [line_of $text XMoffcs] 0 3]
} -result {{XMi4 vb_cs_amp tgt cs_t} {XMl4 vb_cs_amp cs_d1 vdd} {XMoffcs vb_cs_amp en_b vss}}

test servo-split-loads {the replica gate, the capacitor and the port stay on vb_cs} -body {
    set text [tian::split_line [case tian_bias.spice] hm_bias cs vb_cs]
    list [lrange [line_of $text XMrcs] 0 3] [lrange [line_of $text XCcsb] 0 2] \
        [lindex [line_of $text .subckt] 8]
} -result {{XMrcs csr vb_cs vss} {XCcsb vb_cs vss} vb_cs}

test servo-split-probe {the probe sits before .ends, voltage from the loads to the amplifier side} -body {
    set lines [split [tian::split_line [case tian_bias.spice] hm_bias cs vb_cs] \n]
    set ends [lsearch -regexp $lines {^\.ends hm_bias}]
    lrange $lines [expr {$ends - 2}] [expr {$ends - 1}]
} -result {{vtian_cs vb_cs vb_cs_amp dc 0 ac 0} {itian_cs 0 vb_cs_amp dc 0 ac 0}}

test servo-split-no-driver {a line that no mosfet drives fails} -body {
    tian::split_line [case tian_bias.spice] hm_bias bleed vb_bleed
} -returnCodes error -result "no mosfet of hm_bias drives vb_bleed"

test servo-split-no-cell {a netlist without hm_bias fails} -body {
    tian::split_line [case tian_split.spice] hm_bias cs vb_cs
} -returnCodes error -result "no .subckt hm_bias in the netlist"

proc servo_figures {low high} {
    dict create dm {60.0 1.3e8} cm {58.0 5e7} cs_servo {80.0 4.4e7} \
        bleed_low [list $low 8.2e6] bleed_high [list $high 1.7e7] \
        cs_step_ibias {0.00386 0.383} cs_step_loop {0.00412 0.004}
}

test servo-report-lower-1 {the bleed servo reads the lower margin, pre high lower} -body {
    lsearch -inline [tian::report [servo_figures 83.2 47.5]] pm_bleed_servo_deg*
} -result {pm_bleed_servo_deg = 47.50}

test servo-report-lower-2 {the bleed servo reads the lower margin, pre low lower} -body {
    lsearch -inline [tian::report [servo_figures 47.5 83.2]] pm_bleed_servo_deg*
} -result {pm_bleed_servo_deg = 47.50}

test servo-report-cs {the cs servo margin and crossover} -body {
    set lines [tian::report [servo_figures 83.2 81.9]]
    list [lsearch -inline $lines pm_cs_servo_deg*] [lsearch -inline $lines ugf_cs_servo_khz*]
} -result {{pm_cs_servo_deg = 80.00} {ugf_cs_servo_khz = 44000.0}}

test servo-report-missing {a loop that was not measured fails} -body {
    tian::report [dict remove [servo_figures 83.2 81.9] bleed_high]
} -returnCodes error -match glob -result {*bleed_high*}

test servo-report-steps {both steps of vb_cs beside the cs servo margin, in mV and percent} -body {
    set lines [tian::report [servo_figures 83.2 81.9]]
    set first [lsearch $lines pm_cs_servo_deg*]
    lrange $lines [expr {$first + 2}] [expr {$first + 5}]
} -result {{step_cs_ibias_mv = 3.860} {overshoot_cs_ibias_pct = 38.3} {step_cs_loop_mv = 4.120} {overshoot_cs_loop_pct = 0.4}}

test servo-report-no-step {a step that was not measured fails} -body {
    tian::report [dict remove [servo_figures 83.2 81.9] cs_step_loop]
} -returnCodes error -match glob -result {*cs_step_loop*}

# step responses

# A second-order step of $size volts at 1 us from 0.6 V, with damping $zeta
# and a natural frequency of 5 MHz, sampled every nanosecond to 4 us. Its
# overshoot is exp(-pi zeta / sqrt(1 - zeta^2)), 16.3 % for zeta = 0.5.
proc second_order {size zeta {natural 5e6} {end 4e-6}} {
    set omega [expr {2 * acos(-1) * $natural}]
    set damped [expr {$omega * sqrt(1 - $zeta ** 2)}]
    set phase [expr {acos($zeta)}]
    set times {}
    set values {}
    for {set k 0} {$k <= round($end / 1e-9)} {incr k} {
        set t [expr {$k * 1e-9}]
        set value 0.6
        if {$t > 1e-6} {
            set u [expr {$t - 1e-6}]
            set response [expr {1 - exp(-$zeta * $omega * $u) / sqrt(1 - $zeta ** 2) * sin($damped * $u + $phase)}]
            set value [expr {0.6 + $size * $response}]
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

proc bump {t centre} {
    set x [expr {($t - $centre) / 20e-9}]
    expr {abs($x) > 20 ? 0.0 : exp(-($x ** 2))}
}

# A first-order step with two bumps past the final value, of $early and
# $late times the step, at 1.2 and 1.6 us.
proc bumped {size early late} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-9}]
        set value 0.6
        if {$t > 1e-6} {
            set u [expr {$t - 1e-6}]
            set value [expr {0.6 + $size * (1 - exp(-min($u / 20e-9, 600.0))
                + $early * [bump $t 1.2e-6] + $late * [bump $t 1.6e-6])}]
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

test step-second-order {a step with zeta = 0.5 overshoots by 16.3 %} -body {
    lassign [tian::step_response [second_order 0.004 0.5] 1e-6 4e-6] step overshoot
    list [format %.5f $step] [format %.3f $overshoot]
} -result {0.00400 0.163}

test step-damping-order {a lighter damping reads a larger overshoot} -body {
    set light [lindex [tian::step_response [second_order 0.004 0.3] 1e-6 4e-6] 1]
    set heavy [lindex [tian::step_response [second_order 0.004 0.7] 1e-6 4e-6] 1]
    list [format %.3f $light] [format %.3f $heavy]
} -result {0.372 0.046}

test step-falling {a falling step reads its overshoot below the final value} -body {
    lassign [tian::step_response [second_order -0.004 0.5] 1e-6 4e-6] step overshoot
    list [format %.5f $step] [format %.3f $overshoot]
} -result {-0.00400 0.163}

test step-first-order {a first-order step does not overshoot} -body {
    lassign [tian::step_response [bumped 0.004 0 0] 1e-6 4e-6] step overshoot
    list [format %.5f $step] [format %.4f $overshoot]
} -result {0.00400 0.0000}

test step-undershoot {a dip against the step is no overshoot} -body {
    format %.4f [lindex [tian::step_response [bumped 0.004 -0.5 0] 1e-6 4e-6] 1]
} -result 0.0000

test step-largest-1 {the larger of two bumps, the larger one late} -body {
    format %.3f [lindex [tian::step_response [bumped 0.004 0.1 0.3] 1e-6 4e-6] 1]
} -result 0.300

test step-largest-2 {the larger of two bumps, the larger one early} -body {
    format %.3f [lindex [tian::step_response [bumped 0.004 0.3 0.1] 1e-6 4e-6] 1]
} -result 0.300

test step-window {a window that ends before the step finds no step and fails} -body {
    tian::step_response [second_order 0.004 0.5] 0 0.9e-6
} -returnCodes error -match glob -result {no step*}

test step-not-settled {a trace still ringing at the end of the window fails} -body {
    tian::step_response [second_order 0.004 0.05 1e6] 1e-6 4e-6
} -returnCodes error -match glob -result {not settled*}

test step-outside {a window past the end of the trace fails} -body {
    tian::step_response [second_order 0.004 0.5] 1e-6 5e-6
} -returnCodes error -match glob -result {*outside the trace*}

test step-garbled {a garbled step file fails} -body {
    tian::step_response [hm::read_trace [file join $root tests cases tian_garbled_table.txt]] 1e-6 4e-6
} -returnCodes error -match glob -result {*fields where*}

test step-missing {a missing step file fails} -body {
    tian::step_response [hm::read_trace [file join $root tests cases tian_step_absent.txt]] 1e-6 4e-6
} -returnCodes error -match glob -result {*no such file}

cleanupTests
