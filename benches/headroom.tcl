#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts benchpost.tcl]
source [file join $root scripts netlist.tcl]

# Every block comes from its schematic, which LVS holds each layout to: a
# C-only extraction leaves the operating point unchanged, and the extracted
# devices are renumbered. Devices are found by their gate and diffusion nets.
namespace eval headroom {
    variable top hurdle_mixer
    variable blocks {hm_core hm_bleed hm_tia hm_bias}
    variable rules {
        cg {hm_core vb_cg {cg_d cg_s} *nfet*}
        cs {hm_core cs_g {cs_d vss} *nfet*}
        bleed_cg {hm_bleed vb_bleed cg_d *pfet*}
        bleed_cs {hm_bleed vb_bleed cs_d *pfet*}
        servo {hm_bias tgt {vb_bleed ota_t} *nfet*}
        servo {hm_bias tbias {ota_t vss} *nfet*}
        servo {hm_bias ota_d {vb_bleed vdd} *pfet*}
    }
}

proc headroom::model_of {cell_dict name} {
    foreach device [dict get $cell_dict devices] {
        lassign $device device_name kind nodes model
        if {$device_name eq $name} {
            return $model
        }
    }
    error "no device $name"
}

# {figure path model} triples, every unit of a split device included
proc headroom::devices {text} {
    variable top
    variable rules
    set cells [netlist::cells $text]
    set result {}
    foreach {figure rule} $rules {
        lassign $rule cell gate diffusion pattern
        set path xdut.[netlist::instance $cells $top $cell]
        set block [netlist::cell $cells $cell]
        set names [netlist::mosfets $block $gate $diffusion $pattern]
        if {![llength $names]} {
            set kind [string trim $pattern *]
            error "$cell has no $kind with gate $gate on [join $diffusion { and }]"
        }
        foreach name $names {
            lappend result $figure $path.$name [model_of $block $name]
        }
    }
    return $result
}

# The one hm_tia of the top level whose en is the top level's en: the IF path's
# amplifier, which the operating point runs while en_q holds the other off.
proc headroom::enabled_amplifier {cells} {
    variable top
    set ports [dict get [netlist::cell $cells hm_tia] ports]
    set position [lsearch -exact $ports en]
    if {$position < 0} {
        error "hm_tia has no port en"
    }
    set found {}
    foreach device [dict get [netlist::cell $cells $top] devices] {
        lassign $device name kind nodes model
        if {$kind eq "instance" && [string tolower $model] eq "hm_tia" && [lindex $nodes $position] eq "en"} {
            lappend found [string tolower $name]
        }
    }
    if {[llength $found] != 1} {
        error "$top has [llength $found] instances of hm_tia on en where one was expected"
    }
    return [lindex $found 0]
}

# hm_tia's mosfets with a diffusion on vdd, as {path model} pairs. Their drain
# currents add up to what hm_tia draws from vdd at the operating point, since no
# gate draws current; a resistor that ends on vdd would carry current that the
# sum leaves out, so it fails.
proc headroom::supply_devices {cells_text} {
    variable top
    set cells [netlist::cells $cells_text]
    set instance [enabled_amplifier $cells]
    set result {}
    foreach device [dict get [netlist::cell $cells hm_tia] devices] {
        lassign $device name kind nodes model
        if {$kind eq "mos"} {
            if {"vdd" in [netlist::diffusion $nodes]} {
                lappend result xdut.$instance.$name $model
            }
        } elseif {$kind ne "capacitor" && "vdd" in $nodes} {
            error "hm_tia's $name ends on vdd and is no mosfet"
        }
    }
    if {![llength $result]} {
        error "hm_tia has no mosfet on vdd"
    }
    return $result
}

proc headroom::figures {path devices} {
    set values [hm::read_assignments $path]

    post::check_operating_point $values $path
    if {![dict exists $values tia_supply_ma]} {
        error "$path: no tia_supply_ma"
    }
    set supply [dict get $values tia_supply_ma]
    if {![string is double -strict $supply] || $supply <= 0} {
        error "$path: tia_supply_ma is $supply"
    }

    set margins {}
    set index 0
    foreach {figure path_name model} $devices {
        incr index
        set name margin_$index
        if {![dict exists $values $name]} {
            error "$path: no $name for $path_name"
        }
        dict lappend margins $figure [dict get $values $name]
    }
    set result {}
    foreach figure {cg cs bleed_cg bleed_cs servo} {
        if {![dict exists $margins $figure]} {
            error "no device for margin_${figure}_v"
        }
        lappend result margin_${figure}_v [tcl::mathfunc::min {*}[dict get $margins $figure]]
    }
    lappend result tia_supply_ma $supply
    return $result
}

proc headroom::deck {header core netlist top devices supply} {
    set include_top [expr {$top eq "" ? "" : ".include $top"}]
    set terms {}
    foreach {path model} $supply {
        lappend terms "abs(@m.$path.m$model\[id\])"
    }
    set lets [list "let tia_supply_ma = 1e3 * ([join $terms { + }])"]
    set names {}
    set index 0
    foreach {figure path model} $devices {
        incr index
        set device @m.$path.m$model
        lappend lets "let margin_$index = abs($device\[vds\]) - abs($device\[vdsat\])"
        lappend names margin_$index
    }
    return [string map [list @HEADER@ $header @CORE@ $core @NETLIST@ $netlist @TOP@ $include_top \
        @LETS@ [join $lets \n] @NAMES@ $names] {headroom of hurdle-mixer at the enabled operating point, every block from its schematic
.include @HEADER@
.include @CORE@
.include @NETLIST@
@TOP@

vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u
ven en 0 {dvdd}
vpre pre 0 0

rrf rf_in 0 50
vlop lop_src 0 {vdd}
rlop lop_src lo_p 50
rlon lo_n 0 50

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer

* Q path in IF mode: its lo held at 0 through 50 ohm, its amplifier powered down
rloqp lo_qp 0 50
rloqn lo_qn 0 50
venq en_q 0 0
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

rload if_p if_n 10k
cload if_p if_n 2p

.control
set num_threads=1
op
let if_cm = (v(if_p) + v(if_n))/2
let vcm = v(xdut.vcm)
@LETS@
print if_cm vcm tia_supply_ma @NAMES@ > headroom_op.txt
rusage time
.endc
.end
}]
}

# Each block that signoff supplies must have its schematic's ports, so that the
# schematics read here stand for the cells of the configuration.
proc headroom::check_ports {supplied schematic} {
    variable blocks
    set supplied_cells [netlist::cells $supplied]
    set schematic_cells [netlist::cells $schematic]
    set checked {}
    foreach block $blocks {
        if {![dict exists $supplied_cells $block]} { continue }
        set have [dict get [netlist::cell $supplied_cells $block] ports]
        set want [dict get [netlist::cell $schematic_cells $block] ports]
        if {$have ne $want} {
            error "the supplied $block has ports {$have} where its schematic has {$want}"
        }
        lappend checked $block
    }
    if {![llength $checked]} {
        error "the supplied netlist holds none of [join $blocks {, }]"
    }
    return $checked
}

proc headroom::run {} {
    variable top
    variable blocks
    set inputs [post::command_inputs]
    set directory [dict get $inputs directory]
    set root [pwd]

    set schematics {}
    set text ""
    foreach block $blocks {
        set path [file join $root spice $block.spice]
        lappend schematics $path
        append text [post::read_file $path] \n
    }
    set top_file [file join $root spice $top.spice]
    append text [post::read_file $top_file]

    set checked [check_ports [post::read_file [dict get $inputs netlist]] $text]
    set devices [devices $text]
    set supply [supply_devices $text]
    set core [lindex $schematics 0]
    set cells [file join $directory headroom_cells.spice]
    set includes {}
    foreach path [lrange $schematics 1 end] {
        lappend includes ".include $path"
    }
    post::write_file $cells [join $includes \n]\n
    post::write_file [file join $directory headroom.sp] [deck [dict get $inputs header] $core $cells $top_file $devices $supply]
    post::spiceinit $directory

    cd $directory
    file delete -force headroom_op.txt
    post::ngspice headroom.sp headroom.log

    puts "netlist: every block from its schematic ([join $blocks {, }]), whose ports equal those of the supplied [join $checked {, }]"
    foreach {figure path model} $devices {
        puts "device of margin_${figure}_v: $path"
    }
    puts "tia_supply_ma: the drain currents of [expr {[llength $supply] / 2}] mosfets of hm_tia on vdd"
    post::print [figures headroom_op.txt $devices]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {headroom::run} message]} {
        puts stderr "headroom: $message"
        exit 1
    }
}
