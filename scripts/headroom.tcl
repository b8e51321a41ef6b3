#!/usr/bin/env tclsh
set script_directory [file dirname [file normalize [info script]]]
source [file join $script_directory benchpost.tcl]
source [file join $script_directory netlist.tcl]

# hm_core comes from its schematic: a C-only extraction leaves the operating
# point unchanged, and the extracted devices are renumbered.
namespace eval headroom {
    variable top hurdle_mixer
    variable core_schematic spice/hm_core.spice
    variable named {
        bleed_cg {hm_bleed xbleed xmbcg}
        bleed_cs {hm_bleed xbleed xmbcs}
        servo {hm_bias xbias {xmin2 xmtail xmld2}}
    }
}

proc headroom::model_of {cell_dict name} {
    foreach device [dict get $cell_dict devices] {
        lassign $device device_name kind nodes model
        if {$device_name eq $name} {
            if {$kind ne "mos"} {
                error "$name is no mosfet"
            }
            return $model
        }
    }
    error "no device $name"
}

# {figure path model} triples, every half of a split device included
proc headroom::devices {core_text cells_text} {
    variable top
    variable named
    set core [netlist::cell [netlist::cells $core_text] hm_core]
    set cells [netlist::cells $cells_text]
    set blocks [netlist::instances $cells $top]
    set instance_of {}
    dict for {instance cell} $blocks {
        dict set instance_of $cell $instance
    }
    if {![dict exists $instance_of hm_core]} {
        error "$top has no hm_core"
    }

    set result {}
    set core_path xdut.[dict get $instance_of hm_core]
    foreach {figure gate diffusion} {cg vb_cg {cg_d cg_s} cs cs_g {cs_d vss}} {
        set names [netlist::mosfets $core $gate $diffusion *nfet*]
        if {![llength $names]} {
            error "hm_core has no nfet with gate $gate between [join $diffusion { and }]"
        }
        foreach name $names {
            lappend result $figure $core_path.$name [model_of $core $name]
        }
    }

    dict for {figure spec} $named {
        lassign $spec cell instance names
        if {![dict exists $instance_of $cell]} {
            error "$top has no $cell"
        }
        set block [netlist::cell $cells $cell]
        foreach name $names {
            lappend result $figure xdut.[dict get $instance_of $cell].$name [model_of $block $name]
        }
    }
    return $result
}

# hm_tia's mosfets with a diffusion on vdd, as {path model} pairs. Their drain
# currents add up to what hm_tia draws from vdd at the operating point, since no
# gate draws current; a resistor that ends on vdd would carry current that the
# sum leaves out, so it fails.
proc headroom::supply_devices {cells_text} {
    variable top
    set cells [netlist::cells $cells_text]
    set instance [netlist::instance $cells $top hm_tia]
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
        @LETS@ [join $lets \n] @NAMES@ $names] {headroom of hurdle-mixer at the enabled operating point, hm_core from its schematic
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

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre hurdle_mixer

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

proc headroom::run {} {
    variable top
    variable core_schematic
    set inputs [post::command_inputs]
    set directory [dict get $inputs directory]
    set netlist [dict get $inputs netlist]
    set root [pwd]
    set core [file join $root $core_schematic]
    set text [post::read_file $netlist]
    if {[regexp -nocase -line {^\s*\.subckt\s+hm_core\s} $text]} {
        error "$netlist holds hm_core, which this bench takes from $core_schematic only"
    }
    set core_text [post::read_file $core]

    set top_file [post::top_level $text $root $top]
    set cells_text "$core_text\n$text"
    if {$top_file ne ""} {
        append cells_text \n [post::read_file $top_file]
    }

    set devices [devices $core_text $cells_text]
    set supply [supply_devices $cells_text]
    post::write_file [file join $directory headroom.sp] [deck [dict get $inputs header] $core $netlist $top_file $devices $supply]
    post::spiceinit $directory

    cd $directory
    file delete -force headroom_op.txt
    post::ngspice headroom.sp headroom.log

    puts "netlist: hm_core from its schematic ($core_schematic), the other blocks as supplied"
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
