package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches headroom.tcl]
set cases [file join $root tests cases]
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] headroom-test-[pid]]
file mkdir $scratch_root

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set core [read_case headroom_core.spice]
set cells [read_case headroom_cells.spice]
set devices [headroom::devices "$core\n$cells"]
set supply [headroom::supply_devices "$core\n$cells"]

# an operating point as the deck prints it, margins in the order of $devices
proc op_file {margins {cm 0.5} {supply 4.5}} {
    set path [file join $::scratch_root op[incr ::op_count].txt]
    set channel [open $path w]
    puts $channel "if_cm = $cm"
    puts $channel "vcm = 5.000000e-01"
    if {$supply ne ""} {
        puts $channel "tia_supply_ma = $supply"
    }
    set index 0
    foreach margin $margins {
        puts $channel "margin_[incr index] = $margin"
    }
    close $channel
    return $path
}

test headroom-devices-1 {both halves of CG and CS are found by their nets} -body {
    set found {}
    foreach {figure path model} $devices {
        lappend found $figure $path
    }
    set found
} -result {cg xdut.xcore.xmcga cg xdut.xcore.xmcgb cs xdut.xcore.xmcsa cs xdut.xcore.xmcsb bleed_cg xdut.xbleed.xmbcg bleed_cs xdut.xbleed.xmbcs servo xdut.xbias.xmin2 servo xdut.xbias.xmtail servo xdut.xbias.xmld2}

test headroom-devices-2 {the deck reads each device's own model} -body {
    set deck [headroom::deck header.spice core.spice cells.spice "" $devices $supply]
    list [regexp -line {^let margin_1 = abs\(@m\.xdut\.xcore\.xmcga\.msky130_fd_pr__nfet_01v8\[vds\]\) - abs\(@m\.xdut\.xcore\.xmcga\.msky130_fd_pr__nfet_01v8\[vdsat\]\)$} $deck] \
        [regexp -line {^let margin_5 = abs\(@m\.xdut\.xbleed\.xmbcg\.msky130_fd_pr__pfet_01v8_lvt\[vds\]\)} $deck]
} -result {1 1}

test headroom-devices-3 {a core whose CS gate net is unlabelled fails} -body {
    set renamed [string map {cs_g n17} $core]
    headroom::devices "$renamed\n$cells"
} -returnCodes error -result {hm_core has no nfet with gate cs_g on cs_d and vss}

test headroom-devices-4 {a servo tail on another gate net fails} -body {
    set renamed [string map {{ota_t tbias vss} {ota_t n5 vss}} $cells]
    headroom::devices "$core\n$renamed"
} -returnCodes error -result {hm_bias has no nfet with gate tbias on ota_t and vss}

test headroom-devices-5 {every unit of a bleed device split into units is read} -body {
    set unit "XMbcs1 cs_d vb_bleed s1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5\nXMbcs2 cs_d vb_bleed s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5"
    set split [regsub -line {^XMbcs .*$} $cells $unit]
    set found {}
    foreach {figure path model} [headroom::devices "$core\n$split"] {
        if {$figure eq "bleed_cs"} { lappend found $path }
    }
    set found
} -result {xdut.xbleed.xmbcs1 xdut.xbleed.xmbcs2}

test headroom-lower-1 {the lower half of CG sets its margin, first half low} -body {
    dict get [headroom::figures [op_file {0.30 0.41 0.8 0.8 0.4 0.4 0.2 0.3 0.3}] $devices] margin_cg_v
} -result 0.30

test headroom-lower-2 {the lower half of CG sets its margin, second half low} -body {
    dict get [headroom::figures [op_file {0.41 0.30 0.8 0.8 0.4 0.4 0.2 0.3 0.3}] $devices] margin_cg_v
} -result 0.30

test headroom-lower-3 {the servo margin is the lowest of its input device, tail and load, in each place} -body {
    list [dict get [headroom::figures [op_file {0.4 0.4 0.8 0.8 0.4 0.4 0.12 0.2 0.3}] $devices] margin_servo_v] \
        [dict get [headroom::figures [op_file {0.4 0.4 0.8 0.8 0.4 0.4 0.2 0.12 0.3}] $devices] margin_servo_v] \
        [dict get [headroom::figures [op_file {0.4 0.4 0.8 0.8 0.4 0.4 0.3 0.2 0.12}] $devices] margin_servo_v]
} -result {0.12 0.12 0.12}

test headroom-figures-1 {each figure from its own devices} -body {
    headroom::figures [op_file {0.41 0.42 0.86 0.87 0.43 0.39 0.52 0.2 0.3}] $devices
} -result {margin_cg_v 0.41 margin_cs_v 0.86 margin_bleed_cg_v 0.43 margin_bleed_cs_v 0.39 margin_servo_v 0.2 tia_supply_ma 4.5}

# supply current of hm_tia

test headroom-supply-1 {every mosfet of hm_tia with a diffusion on vdd, and no other} -body {
    set supply
} -result {xdut.xtia.xmt sky130_fd_pr__pfet_01v8 xdut.xtia.xmki sky130_fd_pr__pfet_01v8}

test headroom-supply-2 {the deck adds the drain currents of those mosfets in mA} -body {
    set deck [headroom::deck header.spice core.spice cells.spice "" $devices $supply]
    list [regexp -line {^let tia_supply_ma = 1e3 \* \(abs\(@m\.xdut\.xtia\.xmt\.msky130_fd_pr__pfet_01v8\[id\]\) \+ abs\(@m\.xdut\.xtia\.xmki\.msky130_fd_pr__pfet_01v8\[id\]\)\)$} $deck] \
        [regexp -line {^print if_cm vcm tia_supply_ma margin_1 } $deck]
} -result {1 1}

test headroom-supply-3 {a resistor from vdd in hm_tia fails, since the sum would leave it out} -body {
    headroom::supply_devices "$core\n[string map {{XRFP bb_p if_p vss} {XRFP vdd if_p vss}} $cells]"
} -returnCodes error -result {hm_tia's xrfp ends on vdd and is no mosfet}

test headroom-supply-4 {an hm_tia with nothing on vdd fails} -body {
    headroom::supply_devices "$core\n[string map {{ vdd vdd sky130} { vdx vdx sky130}} $cells]"
} -returnCodes error -result {hm_tia has no mosfet on vdd}

test headroom-supply-8 {two hm_tia on the same en fail, since one sum would miss the other} -body {
    set second "xtia2 vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre hm_tia\nxbias vdd"
    headroom::supply_devices "$core\n[string map [list {xbias vdd} $second] $cells]"
} -returnCodes error -result {hurdle_mixer has 2 instances of hm_tia on en where one was expected}

test headroom-supply-9 {of two hm_tia the one on en is summed, whichever comes first} -body {
    set after "xtia_q vdd vss bb_qp bb_qn if_qp if_qn ib_tia_q vcm en_q pre hm_tia\nxbias vdd"
    set before "xtia_q vdd vss bb_qp bb_qn if_qp if_qn ib_tia_q vcm en_q pre hm_tia\nxtia vdd"
    list [lindex [headroom::supply_devices "$core\n[string map [list {xbias vdd} $after] $cells]"] 0] \
        [lindex [headroom::supply_devices "$core\n[string map [list {xtia vdd} $before] $cells]"] 0]
} -result {xdut.xtia.xmt xdut.xtia.xmt}

test headroom-supply-10 {no hm_tia on en fails} -body {
    headroom::supply_devices "$core\n[string map {{ vcm en pre hm_tia} { vcm en_q pre hm_tia}} $cells]"
} -returnCodes error -result {hurdle_mixer has 0 instances of hm_tia on en where one was expected}

test headroom-supply-5 {the figure is read as printed} -body {
    dict get [headroom::figures [op_file {0.4 0.4 0.8 0.8 0.4 0.4 0.2 0.3 0.3} 0.5 5.43] $devices] tia_supply_ma
} -result 5.43

test headroom-supply-6 {an operating point without the supply current fails} -body {
    headroom::figures [op_file {0.4 0.4 0.8 0.8 0.4 0.4 0.2 0.3 0.3} 0.5 ""] $devices
} -returnCodes error -match glob -result {*no tia_supply_ma}

test headroom-supply-7 {a supply current that is not positive fails} -body {
    headroom::figures [op_file {0.4 0.4 0.8 0.8 0.4 0.4 0.2 0.3 0.3} 0.5 -0.2] $devices
} -returnCodes error -match glob -result {*tia_supply_ma is -0.2}

test headroom-cm-1 {an IF common mode 60 mV below vcm gives no figure} -body {
    headroom::figures [op_file {0.4 0.4 0.8 0.8 0.4 0.4 0.2 0.3 0.3} 0.44] $devices
} -returnCodes error -match glob -result {*common mode is -60 mV from vcm*}

test headroom-missing-1 {a margin the deck did not print fails} -body {
    headroom::figures [op_file {0.4 0.4 0.8 0.8 0.4 0.4 0.2 0.3}] $devices
} -returnCodes error -match glob -result {*no margin_9 for xdut.xbias.xmld2}

test headroom-garbled-1 {a garbled line fails} -body {
    headroom::figures [file join $cases garbled.txt] $devices
} -returnCodes error -match glob -result {*not a 'name = value' line*}

test headroom-run-1 {a project without the schematics fails before any simulation} -body {
    set folder [file join $scratch_root run]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $cases headroom_cells.spice]
    set ::env(SIGNOFF_NETLIST) [file join $cases headroom_core.spice]
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] [file join $root benches headroom.tcl] 2>@1} output]
    cd $here
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} { unset ::env($name) }
    list $status [string match "*spice/hm_core.spice*" $output] [file exists [file join $folder headroom.sp]]
} -result {1 1 0}

test headroom-ports-1 {supplied cells with the schematics' ports pass} -body {
    headroom::check_ports $cells "$core\n$cells"
} -result {hm_bleed hm_tia hm_bias}

test headroom-ports-2 {a supplied cell with other ports fails} -body {
    headroom::check_ports [string map {{hm_bleed vdd cg_d} {hm_bleed vdd cs_d}} $cells] "$core\n$cells"
} -returnCodes error -result {the supplied hm_bleed has ports {vdd cs_d cs_d vb_bleed} where its schematic has {vdd cg_d cs_d vb_bleed}}

test headroom-ports-3 {a supplied netlist with none of the blocks fails} -body {
    headroom::check_ports "* empty\n" "$core\n$cells"
} -returnCodes error -result {the supplied netlist holds none of hm_core, hm_bleed, hm_tia, hm_bias}

cleanupTests
file delete -force $scratch_root
