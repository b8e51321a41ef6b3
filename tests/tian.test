package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts tian.tcl]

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

test split-amplifier-side {XMO and XCC terminals move to the amplifier net} -body {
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
    set status [catch {exec tclsh [file join $root scripts tian.tcl] 2>@1} output]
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
        bleed_low [list $low 8.2e6] bleed_high [list $high 1.7e7]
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

cleanupTests
