#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise.tcl]

namespace eval noise {
    variable front_groups {cs_channel cg quad r_b r_g r_l bleed bias}
}

# figures

# Contributions to F - 1 at one rf frequency, each name ending in $suffix. The
# TIA's densities count $weight times, 2 for the I/Q mode's three-level waveform.
proc noise::shares {f_rf s_source source sums s_tia s_feedback s_amplifier suffix {weight 1.0}} {
    variable front_groups
    set shares {}
    set counted 0.0
    foreach group $front_groups {
        set share [expr {[power_of $sums $group] / $source}]
        set counted [expr {$counted + $share}]
        lappend shares f1_$group$suffix $share
    }
    set tia_scale [expr {$weight / (8.0 / acos(-1) ** 2 * $s_source)}]
    lappend shares f1_other$suffix [expr {$f_rf - 1.0 - $counted}]
    lappend shares tia_at_rf_left_out$suffix [expr {[power_of $sums tia] / $source}]
    lappend shares f1_tia_feedback$suffix [expr {$s_feedback * $tia_scale}]
    lappend shares f1_tia_amplifier$suffix [expr {$s_amplifier * $tia_scale}]
    lappend shares f1_tia$suffix [expr {$s_tia * $tia_scale}]
    if {$suffix eq ""} {
        lappend shares i_tia_pa_rthz [expr {sqrt($s_tia) * 1e12}]
    }
    lappend shares f_minus_1$suffix [expr {[hm::f_dsb $f_rf [expr {$weight * $s_tia}] $s_source] - 1.0}]
    return $shares
}

proc noise::figures {directory text} {
    lassign [device_groups $text] groups feedback
    set path [list file join $directory]

    check_common_mode [{*}$path noise_op.txt]
    check_common_mode [{*}$path noise_op_nulled.txt]

    set z_if [magnitude [{*}$path z_if_10.txt]]
    lassign [tia [{*}$path noise_if_10.txt] $z_if $groups $feedback] s_tia s_feedback s_amplifier

    # the 915 MHz contributions keep their plain names, those at 433 MHz end in _433
    set figures {}
    set shares {}
    foreach frequency {915 433} suffix {"" _433} {
        set z_bb [magnitude [{*}$path z_bb_$frequency.txt]]
        lassign [front_end [{*}$path noise_rf_$frequency.txt] $z_bb $groups] f_rf s_source source sums
        lappend figures nf_dsb_${frequency}_db [hm::nf_dsb_db $f_rf $s_tia $s_source]
        lappend shares {*}[shares $f_rf $s_source $source $sums $s_tia $s_feedback $s_amplifier $suffix]
        if {$frequency != 915} {
            continue
        }

        # the same estimate with the cs gate at ac ground
        set z_nulled [magnitude [{*}$path z_bb_915_nulled.txt]]
        lassign [front_end [{*}$path noise_rf_915_nulled.txt] $z_nulled $groups] f_nulled s_nulled
        lappend figures nf_dsb_915_nulled_db [hm::nf_dsb_db $f_nulled $s_tia $s_nulled]
    }
    return [concat $figures $shares]
}

# Each path of the I/Q mode at 915 MHz with the quad frozen in one quarter
# state, the I path with lo_p high and the Q path with lo_qp high. Its shares
# end in _iq_i and _iq_q, and the higher of the two paths is the figure.
proc noise::iq_figures {directory text} {
    lassign [device_groups $text] groups feedback
    set path [list file join $directory]

    set figures {}
    set shares {}
    set estimates {}
    set tia_terms {}
    foreach name {i q} {
        check_iq_common_mode [{*}$path noise_op_iq_$name.txt]
        set z_if [magnitude [{*}$path z_if_10_iq_$name.txt]]
        lassign [tia [{*}$path noise_if_10_iq_$name.txt] $z_if $groups $feedback] s_tia s_feedback s_amplifier
        set z_bb [magnitude [{*}$path z_bb_915_iq_$name.txt]]
        lassign [front_end [{*}$path noise_rf_915_iq_$name.txt] $z_bb $groups] f_rf s_source source sums

        set estimate [expr {10.0 * log10([f_dsb_iq $f_rf $s_tia $s_source])}]
        lappend figures nf_dsb_iq_${name}_915_db $estimate
        lappend estimates $estimate
        set path_shares [shares $f_rf $s_source $source $sums $s_tia $s_feedback $s_amplifier _iq_$name 2.0]
        lappend tia_terms [dict get $path_shares f1_tia_iq_$name]
        lappend shares {*}$path_shares
    }
    lappend figures nf_dsb_iq_915_db [hm::worst $estimates] f1_tia_iq [hm::worst $tia_terms]
    return [concat $figures $shares]
}

# netlists

# hm_core with every capacitor between cs_g and cg_s returned to vss, so the CS
# gate sits at ac ground and R_G stays shunted by the coupling capacitor.
proc noise::nulled_netlist {text} {
    set result {}
    set inside 0
    set moved 0
    set found 0
    foreach raw [netlist::joined $text] {
        set line [netlist::clean $raw]
        if {$line eq ""} {
            lappend result $raw
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq "hm_core"} {
            if {"vss" ni [lrange $words 2 end]} {
                error "hm_core has no port vss"
            }
            set inside 1
            set found 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] ne "."} {
            lassign [netlist::device [string tolower $line]] name kind nodes model
            if {$kind eq "capacitor" && [lsort [lrange $nodes 0 1]] eq {cg_s cs_g}} {
                set index [expr {[lindex $nodes 0] eq "cg_s" ? 1 : 2}]
                set raw [join [lreplace [regexp -all -inline {\S+} $line] $index $index vss] " "]
                if {[string first cap_mim $model] >= 0} {
                    incr moved
                }
            }
        }
        lappend result $raw
    }
    if {!$found} {
        error "no .subckt hm_core in the netlist"
    }
    if {$inside} {
        error "hm_core has no .ends"
    }
    if {!$moved} {
        error "hm_core has no mim capacitor between cs_g and cg_s"
    }
    return [join $result \n]\n
}

# bench

proc noise::run {} {
    variable top
    set inputs [post::command_inputs]
    set directory [dict get $inputs directory]
    set plain [dict get $inputs netlist]
    set text [post::read_file $plain]

    set top_file [post::top_level $text [pwd] $top]
    set netlist_text $text
    if {$top_file ne ""} {
        append netlist_text \n [post::read_file $top_file]
    }

    set nulled [file join $directory noise_nulled.spice]
    post::write_file $nulled [nulled_netlist $text]
    post::write_file [file join $directory noise.sp] [deck [dict get $inputs header] $plain $top_file 0]
    post::write_file [file join $directory noise_nulled.sp] [deck [dict get $inputs header] $nulled $top_file 1]
    post::write_file [file join $directory noise_iq.sp] [iq_deck [dict get $inputs header] $plain $top_file]
    post::spiceinit $directory

    cd $directory
    foreach name [glob -nocomplain noise_rf_*.txt noise_if_*.txt z_*.txt noise_op*.txt] {
        file delete -force $name
    }
    post::ngspice noise.sp noise.log
    post::ngspice noise_nulled.sp noise_nulled.log
    post::ngspice noise_iq.sp noise_iq.log
    set figures [figures $directory $netlist_text]
    set iq_figures [iq_figures $directory $netlist_text]
    post::print $figures
    puts "note: I/Q mode: DSB estimates with the quad frozen in one quarter state, I path with lo_p high, Q path with lo_qp high"
    post::print $iq_figures
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {noise::run} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
