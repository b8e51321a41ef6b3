#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts benchpost.tcl]
source [file join $root scripts netlist.tcl]

# The probe splits if_p and if_n of hm_tia by nets, so that it serves the
# extracted cell, whose devices are renumbered. Every mosfet diffusion on an
# output and every capacitor from an output to a Miller net (zp, zn) is the
# amplifier side, and every other terminal stays on the feedback side.
namespace eval tian {
    variable cell hm_tia
    variable outputs {if_p if_n}
    variable miller_nets {zp zn}

    # Each servo of hm_bias is broken at its OTA's output, with the OTA's
    # devices on one side and every load of the bias line on the other, so
    # the path through the core and the TIA's precharge switches into vcm
    # and tgt is measured with the one through the replica.
    variable bias_cell hm_bias
    variable servo_lines {cs vb_cs bleed vb_bleed}
}

proc tian::is_mosfet {words nodes} {
    set first [string tolower [lindex $words 0]]
    expr {[string match m* $first] || [string match -nocase *fet* [lindex $nodes end]]}
}

proc tian::is_capacitor {words nodes} {
    set first [string tolower [lindex $words 0]]
    expr {[string match c* $first] || [string match -nocase *cap* [lindex $nodes end]]}
}

# terminal $index of the device, whose words and nodes are given, on an output
proc tian::is_amplifier_side {words nodes index} {
    variable miller_nets
    if {[is_mosfet $words $nodes]} {
        return [expr {$index in {1 3}}]
    }
    if {[is_capacitor $words $nodes]} {
        set other [lindex $words [expr {$index == 1 ? 2 : 1}]]
        return [expr {$other in $miller_nets}]
    }
    return 0
}

# Copies $text with the devices of $cell split off the nets in $nets: each
# terminal on such a net for which the command prefix $rule answers 1 moves to
# NET_amp, and a probe pair goes between NET and NET_amp under the name that
# $probes gives for it. Returns the netlist and, for each net, the counts of
# terminals moved and kept.
proc tian::split_cell {text cell nets probes rule} {
    set result {}
    set inside 0
    set found 0
    foreach net $nets {
        dict set moved $net 0
        dict set kept $net 0
    }

    foreach line [netlist::joined $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$found} { error "$cell is defined twice" }
            set inside 1
            set found 1
            set ports [lrange $words 2 end]
            lappend result $line
            continue
        }

        if {$inside && $first eq ".ends"} {
            foreach net $nets name $probes {
                lappend result "vtian_$name $net ${net}_amp dc 0 ac 0"
                lappend result "itian_$name 0 ${net}_amp dc 0 ac 0"
            }
            lappend result $line
            set inside 0
            continue
        }

        if {$inside && [string match -nocase {[xrcmdvi]*} $first]} {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} { break }
                lappend nodes $word
            }
            set changed 0
            for {set i 1} {$i <= [llength $nodes]} {incr i} {
                set word [lindex $words $i]
                if {$word ni $nets} { continue }
                if {[{*}$rule $words $nodes $i]} {
                    lset words $i ${word}_amp
                    dict incr moved $word
                    set changed 1
                } else {
                    dict incr kept $word
                }
            }
            if {$changed} {
                set line [join $words " "]
            }
        }
        lappend result $line
    }

    if {!$found} { error "no .subckt $cell in the netlist" }
    if {$inside} { error "$cell has no .ends" }
    return [list [join $result \n]\n $ports $moved $kept]
}

proc tian::split_netlist {text} {
    variable cell
    variable outputs
    set probes {}
    foreach net $outputs {
        lappend probes [string range $net 3 end]
    }
    lassign [split_cell $text $cell $outputs $probes tian::is_amplifier_side] result ports moved kept
    foreach net $outputs {
        if {$net ni $ports} { error "$cell has no port $net" }
    }
    foreach net $outputs {
        if {[dict get $moved $net] == 0} { error "no amplifier-side device on $net" }
        if {[dict get $kept $net] == 0} { error "no feedback-side device on $net" }
    }
    return $result
}

# Returns the netlist with every mosfet of $cell that has a diffusion terminal
# on $net moved to ${net}_amp, and a probe vtian_$name and itian_$name
# between the two. Gates, other devices and the port stay on $net.
proc tian::split_line {text cell name net} {
    lassign [split_cell $text $cell [list $net] [list $name] {apply {{words nodes index} {
        expr {[tian::is_mosfet $words $nodes] && $index in {1 3}}
    }}}] result ports moved kept
    if {[dict get $moved $net] == 0} { error "no mosfet of $cell drives $net" }
    if {[dict get $kept $net] + ($net in $ports) == 0} { error "nothing of $cell loads $net" }
    return $result
}

# Rows of {frequency re im} from the wrdata file of one loop gain.
proc tian::read_loop_gain {path} {
    set columns [hm::read_columns $path]
    if {[llength $columns] != 3} {
        error "$path: [llength $columns] columns where frequency, real and imaginary parts were expected"
    }
    lassign $columns frequencies reals imaginaries
    if {[llength $frequencies] < 2} {
        error "$path: fewer than two frequencies"
    }
    set rows {}
    foreach frequency $frequencies re $reals im $imaginaries {
        lappend rows [list $frequency $re $im]
    }
    return $rows
}

# First unity crossing of a loop gain given as {frequency re im} rows, with the
# phase unwrapped from the lowest frequency. Returns {ugf_hz pm_deg}.
proc tian::phase_margin {rows} {
    set pi [expr {acos(-1)}]
    set previous {}
    set offset 0.0
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            lassign $previous f0 m0 p0
            set phase [expr {$phase + $offset}]
            while {$phase - $p0 > 180.0} { set phase [expr {$phase - 360.0}]; set offset [expr {$offset - 360.0}] }
            while {$phase - $p0 < -180.0} { set phase [expr {$phase + 360.0}]; set offset [expr {$offset + 360.0}] }
            if {$m0 >= 1.0 && $magnitude < 1.0} {
                set x [expr {log($m0) / (log($m0) - log($magnitude))}]
                set ugf [expr {exp(log($f0) + $x * (log($frequency) - log($f0)))}]
                set crossing [expr {$p0 + $x * ($phase - $p0)}]
                return [list $ugf [expr {180.0 + $crossing}]]
            }
        } elseif {$magnitude < 1.0} {
            error "loop gain below unity at the lowest frequency"
        } elseif {abs($phase) > 90.0} {
            error "loop gain is not negative at the lowest frequency"
        }
        set previous [list $frequency $magnitude $phase]
    }
    error "loop gain has no unity crossing"
}

# Step of a trace {times values} from the value at $start to the value at
# $end, and its overshoot past the final value in the direction of the step,
# as a fraction of the step. Returns {step overshoot}. The last fifth of the
# window must stay within 2 % of the step from the final value.
proc tian::step_response {trace start end} {
    lassign $trace times values
    if {$start < [lindex $times 0] || $end > [lindex $times end] || $end <= $start} {
        error "step window $start to $end lies outside the trace"
    }
    set initial [value_at $trace $start]
    set final [value_at $trace $end]
    set step [expr {$final - $initial}]
    if {abs($step) < 1e-5} {
        error [format "no step: the trace moves %.3g V from %g to %g s" $step $start $end]
    }
    set sign [expr {$step > 0 ? 1.0 : -1.0}]

    set beyond 0.0
    set settle_from [expr {$end - 0.2 * ($end - $start)}]
    foreach time $times value $values {
        if {$time <= $start || $time > $end} { continue }
        set beyond [expr {max($beyond, $sign * ($value - $final))}]
        if {$time >= $settle_from && abs($value - $final) > 0.02 * abs($step)} {
            error [format "not settled: %.3g V from the final value at %g s" [expr {$value - $final}] $time]
        }
    }
    return [list $step [expr {$beyond / abs($step)}]]
}

proc tian::value_at {trace time} {
    return [lindex [hm::resample $trace $time 1.0 1] 0]
}

# Control lines of one single-ended servo loop, broken at its bias line by
# the probe pair vtian_NAME and itian_NAME in hm_bias.
proc tian::servo_lines {name net output indent} {
    set probe xmix.xbias.vtian_$name
    set lines [list \
        "alter @v.$probe\[acmag\] = 1" \
        "ac dec 40 1 10g" \
        "let tv = -v(xmix.xbias.${net}_amp) / v(xmix.$net)" \
        "set ${name}_voltage = \$curplot" \
        "alter @v.$probe\[acmag\] = 0" \
        "alter @i.xmix.xbias.itian_$name\[acmag\] = 1" \
        "ac dec 40 1 10g" \
        "let ti = (1 + i(v.$probe)) / -i(v.$probe)" \
        "set ${name}_current = \$curplot" \
        "alter @i.xmix.xbias.itian_$name\[acmag\] = 0" \
        "let loop = (\{\$${name}_voltage\}.tv * \{\$${name}_current\}.ti - 1) / (\{\$${name}_voltage\}.tv + \{\$${name}_current\}.ti + 2)" \
        "let loop_re = real(loop)" \
        "let loop_im = imag(loop)" \
        "wrdata $output loop_re loop_im"]
    set result {}
    foreach line $lines {
        lappend result $indent$line
    }
    return [join $result \n]
}

proc tian::deck {header netlist top} {
    set include_top ""
    if {$top ne ""} { set include_top ".include $top" }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @TOP@ $include_top \
        @CS_SERVO@ [servo_lines cs vb_cs tian_cs_servo.txt ""] \
        @BLEED_SERVO@ [servo_lines bleed vb_bleed "tian_bleed_{\$level}.txt" "  "]] {stability of hm_tia, tian probe
.include @HEADER@
.include @NETLIST@
@TOP@

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpre pre 0 dc 0
vlo lo_source 0 {vdd}
rlop lo_source lo_p 50
rlon lo_n 0 50
rrf rf_in 0 50
iibias 0 ibias dc 10u pwl(0 10u 1u 10u 1.01u 10.5u)
rload if_p if_n 10k
cload if_p if_n 2p
xmix vdd 0 rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer

* Q path in IF mode: its lo held at 0 through 50 ohm, its amplifier powered down
rloqp lo_qp 0 50
rloqn lo_qn 0 50
venq en_q 0 0
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

* The ibias step also lifts vb_cg, and cg_s carries that through Ccs onto cs_g and
* back through R_G into vb_cs, so its overshoot is feedforward and not the loop's.
* A step of the cs replica current alone, about 5 %, gives the loop's own response.
istep 0 xmix.csr dc 0 pwl(0 0 4u 0 4.01u 4u)

.control
set num_threads=1
set wr_singlescale
op
let cm_error = (v(if_p) + v(if_n))/2 - v(xmix.vcm)
print cm_error
let supply = v(vdd)
set pre_high = $&supply

* differential voltage injection
alter @v.xmix.xtia.vtian_p[acmag] = 1
alter @v.xmix.xtia.vtian_n[acmag] = -1
ac dec 40 10k 10g
let tv = -(v(xmix.xtia.if_p_amp) - v(xmix.xtia.if_n_amp)) / (v(if_p) - v(if_n))
set dm_voltage = $curplot

* differential current injection
alter @v.xmix.xtia.vtian_p[acmag] = 0
alter @v.xmix.xtia.vtian_n[acmag] = 0
alter @i.xmix.xtia.itian_p[acmag] = 1
alter @i.xmix.xtia.itian_n[acmag] = -1
ac dec 40 10k 10g
let feedback = (-i(v.xmix.xtia.vtian_p) + i(v.xmix.xtia.vtian_n)) / 2
let ti = (1 - feedback) / feedback
set dm_current = $curplot

* common-mode voltage injection
alter @i.xmix.xtia.itian_p[acmag] = 0
alter @i.xmix.xtia.itian_n[acmag] = 0
alter @v.xmix.xtia.vtian_p[acmag] = 1
alter @v.xmix.xtia.vtian_n[acmag] = 1
ac dec 40 10k 10g
let tv = -(v(xmix.xtia.if_p_amp) + v(xmix.xtia.if_n_amp)) / (v(if_p) + v(if_n))
set cm_voltage = $curplot

* common-mode current injection
alter @v.xmix.xtia.vtian_p[acmag] = 0
alter @v.xmix.xtia.vtian_n[acmag] = 0
alter @i.xmix.xtia.itian_p[acmag] = 1
alter @i.xmix.xtia.itian_n[acmag] = 1
ac dec 40 10k 10g
let feedback = (-i(v.xmix.xtia.vtian_p) - i(v.xmix.xtia.vtian_n)) / 2
let ti = (1 - feedback) / feedback
set cm_current = $curplot

let dm = ({$dm_voltage}.tv * {$dm_current}.ti - 1) / ({$dm_voltage}.tv + {$dm_current}.ti + 2)
let cm = ({$cm_voltage}.tv * {$cm_current}.ti - 1) / ({$cm_voltage}.tv + {$cm_current}.ti + 2)
let dm_re = real(dm)
let dm_im = imag(dm)
let cm_re = real(cm)
let cm_im = imag(cm)
wrdata tian_dm.txt dm_re dm_im
wrdata tian_cm.txt cm_re cm_im
alter @i.xmix.xtia.itian_p[acmag] = 0
alter @i.xmix.xtia.itian_n[acmag] = 0

* cs servo
@CS_SERVO@

* bleed servo with pre low, then high with its tail boosted
foreach level low high
@BLEED_SERVO@
  alter vpre dc = $pre_high
end

* steps with pre low, ibias at 1 us and the replica current at 4 us
alter vpre dc = 0
tran 1n 7u 0 2n
let vb_cs = v(xmix.vb_cs)
wrdata tian_step.txt vb_cs
rusage time
.endc
.end
}]
}

proc tian::run {} {
    set inputs [post::command_inputs]
    set directory [dict get $inputs directory]
    set text [post::read_file [dict get $inputs netlist]]
    set split [split_netlist $text]
    foreach {name net} $::tian::servo_lines {
        set split [split_line $split $::tian::bias_cell $name $net]
    }
    set netlist [file join $directory tian_netlist.spice]
    post::write_file $netlist $split

    set top [post::top_level $text [pwd]]
    post::write_file [file join $directory tian.sp] [deck [dict get $inputs header] $netlist $top]
    post::spiceinit $directory

    foreach name {tian_dm.txt tian_cm.txt tian_cs_servo.txt tian_bleed_low.txt tian_bleed_high.txt tian_step.txt} {
        file delete -force [file join $directory $name]
    }
    cd $directory
    set log [post::ngspice tian.sp tian.log]

    if {![regexp -line {^cm_error\s*=\s*(\S+)} $log -> cm_error]} { error "no operating point" }
    if {abs($cm_error) > 0.05} {
        error [format "output common mode %.0f mV from vcm, the amplifier is not at its operating point" [expr {$cm_error * 1e3}]]
    }

    foreach mode {dm cm cs_servo bleed_low bleed_high} {
        lassign [phase_margin [read_loop_gain tian_$mode.txt]] ugf pm
        set figures($mode) [list $pm $ugf]
    }
    set step [hm::read_trace tian_step.txt]
    set figures(cs_step_ibias) [step_response $step 1e-6 4e-6]
    set figures(cs_step_loop) [step_response $step 4e-6 7e-6]
    foreach line [report [array get figures]] {
        puts $line
    }
}

# Figure lines from {mode {pm ugf}} and {cs_step_ibias|cs_step_loop {step
# overshoot}}. The bleed servo's margin is the lower of its two pre levels.
proc tian::report {figures} {
    set lines {}
    foreach mode {dm cm} {
        lassign [dict get $figures $mode] pm ugf
        lappend lines [format "pm_%s_deg = %.2f" $mode $pm]
        lappend lines [format "ugf_%s_mhz = %.2f" $mode [expr {$ugf / 1e6}]]
    }
    lassign [dict get $figures cs_servo] pm ugf
    lappend lines [format "pm_cs_servo_deg = %.2f" $pm]
    lappend lines [format "ugf_cs_servo_khz = %.1f" [expr {$ugf / 1e3}]]
    foreach {mode name} {cs_step_ibias ibias cs_step_loop loop} {
        lassign [dict get $figures $mode] step overshoot
        lappend lines [format "step_cs_%s_mv = %.3f" $name [expr {$step * 1e3}]]
        lappend lines [format "overshoot_cs_%s_pct = %.1f" $name [expr {$overshoot * 100}]]
    }
    lassign [dict get $figures bleed_low] pm_low ugf_low
    lassign [dict get $figures bleed_high] pm_high ugf_high
    lappend lines [format "pm_bleed_servo_deg = %.2f" [expr {min($pm_low, $pm_high)}]]
    lappend lines [format "pm_bleed_servo_pre_low_deg = %.2f" $pm_low]
    lappend lines [format "pm_bleed_servo_pre_high_deg = %.2f" $pm_high]
    lappend lines [format "ugf_bleed_servo_pre_low_khz = %.1f" [expr {$ugf_low / 1e3}]]
    lappend lines [format "ugf_bleed_servo_pre_high_khz = %.1f" [expr {$ugf_high / 1e3}]]
    return $lines
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {tian::run} message]} {
        puts stderr "stability: $message"
        exit 1
    }
}
