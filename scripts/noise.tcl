#!/usr/bin/env tclsh
set script_directory [file dirname [file normalize [info script]]]
source [file join $script_directory benchpost.tcl]
source [file join $script_directory netlist.tcl]

namespace eval noise {
    variable top hurdle_mixer
    variable dut xdut
    # source resistor of the deck, at the circuit temperature, its noise
    # scaled to 290 K by front_end
    variable source_device rrf
    # T0 of the noise figure, for every bench that refers noise to the source
    variable reference_temperature 290.0
}

# reading ngspice's print files

# A name that extends another by '.' or '_' is one of its parts (id, rd,
# thermal, 1overf), so it is left out.
proc noise::device_powers {entries} {
    set names {}
    dict for {name value} $entries {
        if {[string match onoise?* $name] && $name ne "onoise_spectrum"} {
            dict set names $name 1
        }
    }
    set powers {}
    foreach name [dict keys $names] {
        set part 0
        foreach index [regexp -all -indices -inline {[._]} $name] {
            set prefix [string range $name 0 [lindex $index 0]-1]
            if {$prefix ne "onoise" && [dict exists $names $prefix]} {
                set part 1
                break
            }
        }
        if {$part} {
            continue
        }
        # onoise.m.xdut.xcore.xmcs.msky130... and onoise_r.xdut.xcore.xrb.x0.rbody
        # carry the element letter first; a top-level element has no path
        set device [string range $name 7 end]
        if {$device eq ""} {
            error "noise entry '$name' names no device"
        }
        if {[string first . $device] >= 0} {
            set device [join [lrange [split $device .] 1 end] .]
        }
        set power [expr {[dict get $entries $name] ** 2}]
        if {[dict exists $powers $device]} {
            set power [expr {$power + [dict get $powers $device]}]
        }
        dict set powers $device $power
    }
    return $powers
}

# Returns the total, each device's power and every entry of the file.
proc noise::spectrum {path} {
    set entries [hm::read_assignments $path]
    if {![dict exists $entries onoise_spectrum]} {
        error "$path: no onoise_spectrum"
    }
    set total [expr {[dict get $entries onoise_spectrum] ** 2}]
    set powers [device_powers $entries]

    # the parts must add up to the total, or the file was not read right
    set sum 0.0
    dict for {name power} $powers {
        set sum [expr {$sum + $power}]
    }
    if {$total <= 0 || abs($sum - $total) > 0.01 * $total} {
        error "$path: the devices add up to $sum V^2/Hz against a total of $total"
    }
    return [list $total $powers $entries]
}

proc noise::magnitude {path} {
    set entries [hm::read_assignments $path]
    if {[dict size $entries] != 1} {
        error "$path: one value expected"
    }
    set value [lindex [dict values $entries] 0]
    if {$value <= 0} {
        error "$path: transimpedance $value is not positive"
    }
    return $value
}

# an IF common mode far from vcm is a latched or dead amplifier
proc noise::check_common_mode {path} {
    return [post::check_operating_point [hm::read_assignments $path] $path]
}

# The I/Q decks print the other path's common mode as other_cm, which must
# sit as close to vcm.
proc noise::check_iq_common_mode {path} {
    set entries [hm::read_assignments $path]
    post::check_operating_point $entries $path
    if {![dict exists $entries other_cm]} {
        error "$path: no other_cm"
    }
    return [post::check_operating_point [dict replace $entries if_cm [dict get $entries other_cm]] "$path, other path"]
}

# three-level commutation

# Each path's waveform is three-level (+1, 0, -1, 0), whose fundamental is
# 2 sqrt(2)/pi, so the TIA's density weighs twice what it does behind the
# square wave's 4/pi.
proc noise::f_dsb_iq {f_rf s_tia s_source} {
    return [hm::f_dsb $f_rf [expr {2.0 * $s_tia}] $s_source]
}

# grouping by nets

# hm_core's devices are grouped by the nets they sit on, the other blocks as
# a whole
proc noise::device_groups {text} {
    variable top
    variable dut
    set cells [netlist::cells $text]
    set blocks [netlist::instances $cells $top]

    set groups {}
    set feedback {}
    set found_core 0
    dict for {instance cell} $blocks {
        set prefix $dut.$instance
        switch -- $cell {
            hm_bleed { dict set groups $prefix bleed }
            hm_bias { dict set groups $prefix bias }
            hm_tia {
                dict set groups $prefix tia
                set tia [netlist::cell $cells hm_tia]
                dict for {name ends} [netlist::resistor_ends $tia] {
                    if {$ends in {{bb_p if_p} {bb_n if_n}}} {
                        lappend feedback $prefix.$name
                    }
                }
                if {![llength $feedback]} {
                    error "hm_tia has no resistor between bb_p and if_p or bb_n and if_n"
                }
            }
            hm_core {
                set found_core 1
                set core [netlist::cell $cells hm_core]
                foreach {group members} [core_groups $core] {
                    foreach name $members {
                        dict set groups $prefix.$name $group
                    }
                }
                foreach device [dict get $core devices] {
                    set name [lindex $device 0]
                    if {![dict exists $groups $prefix.$name]} {
                        dict set groups $prefix.$name core_other
                    }
                }
            }
            default { error "$top has an instance $instance of $cell, which the noise groups do not know" }
        }
    }
    if {!$found_core} {
        error "$top has no hm_core"
    }
    return [list $groups $feedback]
}

proc noise::core_groups {core} {
    set result {}
    dict set result cs_channel [netlist::mosfets $core cs_g {cs_d}]
    dict set result cg [netlist::mosfets $core vb_cg {cg_d}]
    set quad {}
    foreach net {q_cg q_cs} {
        foreach lo {lo_p lo_n lo_qp lo_qn} {
            foreach name [netlist::mosfets $core $lo $net *nfet_01v8_lvt*] { lappend quad $name }
        }
    }
    dict set result quad [lsort -unique $quad]

    # the gate bias replicas count with the bias that they serve
    set bias [concat [netlist::mosfets $core vb_cg {vb_cg}] [netlist::mosfets $core vb_cs {csr}]]
    set r_b {}
    set r_g {}
    set r_l {}
    dict for {name ends} [netlist::resistor_ends $core] {
        switch -- $ends {
            {cg_s vss} { lappend r_b $name }
            {cs_g vb_cs} { lappend r_g $name }
            {cg_d vdd} - {cs_d vdd} { lappend r_l $name }
            {rcg_s vss} { lappend bias $name }
        }
    }
    dict set result r_b $r_b
    dict set result r_g $r_g
    dict set result r_l $r_l
    dict set result bias $bias

    dict for {group members} $result {
        if {![llength $members]} {
            error "hm_core has no device of the $group group"
        }
    }
    return $result
}

proc noise::group_of {groups path} {
    variable source_device
    if {$path eq $source_device} {
        return source
    }
    set parts [split $path .]
    for {set count [llength $parts]} {$count > 0} {incr count -1} {
        set prefix [join [lrange $parts 0 $count-1] .]
        if {[dict exists $groups $prefix]} {
            return [dict get $groups $prefix]
        }
    }
    if {[llength $parts] > 1} {
        error "noise device $path lies in no block of the netlist"
    }
    return other
}

proc noise::group_powers {groups powers} {
    set sums {}
    dict for {path power} $powers {
        set group [group_of $groups $path]
        dict set sums $group [expr {[power_of $sums $group] + $power}]
    }
    return $sums
}

proc noise::power_of {sums group} {
    return [expr {[dict exists $sums $group] ? [dict get $sums $group] : 0.0}]
}

proc noise::paths_power {powers paths} {
    set sum 0.0
    dict for {path power} $powers {
        foreach prefix $paths {
            if {$path eq $prefix || [string first $prefix. $path] == 0} {
                set sum [expr {$sum + $power}]
                break
            }
        }
    }
    return $sum
}

# figures

# The front end's noise factor and its source part, both of i_p - i_n. The
# TIA's own noise at the rf frequency is left out, because the running quad
# moves it away from the IF; its IF noise is S_tia. The source makes the
# noise of source_temp_k, which the run prints, and is scaled to 290 K.
proc noise::front_end {path transimpedance groups} {
    variable reference_temperature
    lassign [spectrum $path] total powers entries
    if {![dict exists $entries source_temp_k]} {
        error "$path: no source_temp_k"
    }
    set temperature [dict get $entries source_temp_k]
    if {$temperature <= 0} {
        error "$path: source temperature $temperature K is not positive"
    }
    set sums [group_powers $groups $powers]
    set source [power_of $sums source]
    if {$source <= 0} {
        error "$path: the source makes no noise"
    }
    set scaled [expr {$source * $reference_temperature / $temperature}]
    set total [expr {$total - [power_of $sums tia] - $source + $scaled}]
    dict set sums source $scaled
    return [list [expr {$total / $scaled}] [expr {$scaled / $transimpedance ** 2}] $scaled $sums]
}

# S_tia counts the TIA's own devices only, sensed at the IF output.
proc noise::tia {path transimpedance groups feedback} {
    lassign [spectrum $path] total powers
    set all [power_of [group_powers $groups $powers] tia]
    if {$all <= 0} {
        error "$path: no noise from hm_tia"
    }
    set from_feedback [paths_power $powers $feedback]
    set scale [expr {1.0 / $transimpedance ** 2}]
    return [list [expr {$all * $scale}] [expr {$from_feedback * $scale}] [expr {($all - $from_feedback) * $scale}]]
}

# decks

# One noise run at the rf frequency, printed with the source's temperature.
proc noise::front_run {sensed frequency file} {
    variable source_device
    return [string map [list @SENSED@ $sensed @FREQUENCY@ $frequency @FILE@ $file @SOURCE@ $source_device] \
        {noise v(@SENSED@) vrf lin 1 @FREQUENCY@ @FREQUENCY@ 1
setplot noise1
let source_temp_k = @@SOURCE@[temp] + 273.15
print all > @FILE@
destroy all}]
}

proc noise::deck {header netlist top nulled} {
    if {$nulled} {
        set title "noise estimate of hurdle-mixer with the cs gate at ac ground, quad frozen with lo_p high"
        set runs {
* front end at 915 MHz, sensed as v(bb_p, bb_n)
@NULLED915@

* transimpedance from i_p - i_n at bb, 2 A of it for 1 A of test current
alter vrf ac=0
alter itest ac=1
ac lin 1 915e6 915e6
let z_bb = v(xdut.bb_p, xdut.bb_n)/2
print mag(z_bb) > z_bb_915_nulled.txt
}
        set op noise_op_nulled.txt
    } else {
        set title "noise estimate of hurdle-mixer, quad frozen with lo_p high"
        set runs {
* front end at 915 and 433 MHz, sensed as v(bb_p, bb_n)
@RF915@
@RF433@

* tia devices at 10 MHz, sensed at the output
noise v(if_p, if_n) vrf lin 1 10e6 10e6 1
setplot noise1
print all > noise_if_10.txt
destroy all

* transimpedance from i_p - i_n at bb, 2 A of it for 1 A of test current
alter vrf ac=0
alter itest ac=1
ac lin 1 915e6 915e6
let z_bb = v(xdut.bb_p, xdut.bb_n)/2
print mag(z_bb) > z_bb_915.txt
ac lin 1 433e6 433e6
let z_bb = v(xdut.bb_p, xdut.bb_n)/2
print mag(z_bb) > z_bb_433.txt
ac lin 1 10e6 10e6
let z_if = v(if_p, if_n)/2
print mag(z_if) > z_if_10.txt
}
        set op noise_op.txt
    }
    set bb "xdut.bb_p, xdut.bb_n"
    set runs [string map [list @NULLED915@ [front_run $bb 915e6 noise_rf_915_nulled.txt] \
        @RF915@ [front_run $bb 915e6 noise_rf_915.txt] @RF433@ [front_run $bb 433e6 noise_rf_433.txt]] $runs]
    set control [string map [list @OP@ $op] {op
let if_cm = (v(if_p) + v(if_n))/2
let vcm = v(xdut.vcm)
print if_cm vcm > @OP@
}]
    variable if_mode_drive
    return [deck_text $title $header $netlist $top $if_mode_drive $control$runs]
}

# I/Q mode with both amplifiers on, the quad frozen with lo_p high for the I
# path and with lo_qp high for the Q path, the other three phases low.
proc noise::iq_deck {header netlist top} {
    variable iq_drive
    set title "noise estimate of hurdle-mixer in I/Q mode, quad frozen in one quarter state with lo_p or lo_qp high"
    set control ""
    foreach path {i q} label {I Q} quarter {1 2} test {itest itest_q} idle {itest_q itest} \
            bb {{xdut.bb_p, xdut.bb_n} {xdut.bb_qp, xdut.bb_qn}} \
            output {{if_p, if_n} {if_qp, if_qn}} other {{if_qp if_qn} {if_p if_n}} {
        lassign [split $output ,] output_p output_n
        lassign $other other_p other_n
        append control [string map [list @PATH@ $path @LABEL@ $label @QUARTER@ $quarter @TEST@ $test @IDLE@ $idle \
            @BB@ $bb @OUTPUT@ $output @IFP@ [string trim $output_p] @IFN@ [string trim $output_n] \
            @OTHERP@ $other_p @OTHERN@ $other_n @FRONT@ [front_run $bb 915e6 noise_rf_915_iq_$path.txt]] {
* @LABEL@ path, quarter state @QUARTER@
* drop the other path's plots, or this path's noise run is not named noise1
destroy all
alterparam quarter=@QUARTER@
reset
alter vrf ac=1
alter @TEST@ ac=0
alter @IDLE@ ac=0
op
let if_cm = (v(@IFP@) + v(@IFN@))/2
let other_cm = (v(@OTHERP@) + v(@OTHERN@))/2
let vcm = v(xdut.vcm)
print if_cm other_cm vcm > noise_op_iq_@PATH@.txt

@FRONT@
noise v(@OUTPUT@) vrf lin 1 10e6 10e6 1
setplot noise1
print all > noise_if_10_iq_@PATH@.txt
destroy all

alter vrf ac=0
alter @TEST@ ac=1
ac lin 1 915e6 915e6
let z_bb = v(@BB@)/2
print mag(z_bb) > z_bb_915_iq_@PATH@.txt
ac lin 1 10e6 10e6
let z_if = v(@OUTPUT@)/2
print mag(z_if) > z_if_10_iq_@PATH@.txt
}]
    }
    return [deck_text $title $header $netlist $top $iq_drive $control]
}

# The Q path held off as in every IF-mode deck: its lo at 0 through 50 ohm and
# its amplifier powered down.
set noise::if_mode_drive {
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

* differential test current into bb, off except in the transimpedance runs
itest xdut.bb_n xdut.bb_p dc 0 ac 0
}

set noise::iq_drive {
.param quarter=1
vlop lop_src 0 {vdd*(quarter==1)}
vloqp loqp_src 0 {vdd*(quarter==2)}
vlon lon_src 0 0
vloqn loqn_src 0 0
rlop lop_src lo_p 50
rloqp loqp_src lo_qp 50
rlon lon_src lo_n 50
rloqn loqn_src lo_qn 50
venq en_q 0 {dvdd}

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer

rload if_p if_n 10k
cload if_p if_n 2p
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

* differential test currents into each path's bb, off except in the transimpedance runs
itest xdut.bb_n xdut.bb_p dc 0 ac 0
itest_q xdut.bb_qn xdut.bb_qp dc 0 ac 0
}

proc noise::deck_text {title header netlist top drive control} {
    set include_top [expr {$top eq "" ? "" : ".include $top"}]
    return [string map [list @TITLE@ $title @HEADER@ $header @NETLIST@ $netlist @TOP@ $include_top \
        @DRIVE@ [string trim $drive \n] @CONTROL@ [string trim $control \n]] {@TITLE@
.include @HEADER@
.include @NETLIST@
@TOP@

vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u
ven en 0 {dvdd}
vpre pre 0 0

* source resistor at the circuit temperature, its noise scaled to 290 K in
* the script, as the noise figure is defined: ngspice 45 gives a resistor
* written with temp=16.85 the noise of 317 K (300.15 K plus 16.85) at every
* corner
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

@DRIVE@

.control
set num_threads=1
@CONTROL@

rusage time
.endc
.end
}]
}
