#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] benchpost.tcl]

namespace eval noise {
    variable source_name onoise_rrf

    # shares of F - 1 at the rf frequency, by device path
    variable front_groups {
        cs_channel xdut.xcore.xmcs.
        cg xdut.xcore.xmcg.
        quad xdut.xcore.xmq
        r_b xdut.xcore.xrb.
        r_g xdut.xcore.xrg.
        r_l xdut.xcore.xrl
        bleed xdut.xbleed.
        bias xdut.xbias.
    }
    variable tia_path xdut.xtia.
    variable feedback_paths {xdut.xtia.xrfp. xdut.xtia.xrfn.}
}

# Reads the lines 'name = value' that ngspice's print writes.
proc noise::read_summary {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path:$number: not a 'name = value' line: $line"
        }
        dict set entries [string tolower $name] $value
    }
    if {[dict size $entries] == 0} {
        error "$path: no data"
    }
    return $entries
}

# Each device's total, in V^2/Hz. A name that extends another by '.' or '_'
# is one of its parts (id, rd, thermal, 1overf), so it is left out.
proc noise::device_powers {entries} {
    set names [lsearch -all -inline -glob [dict keys $entries] onoise*]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set powers {}
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && ([string first $other. $name] == 0 || [string first $other\_ $name] == 0)} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set powers $name [expr {[dict get $entries $name] ** 2}]
        }
    }
    return $powers
}

proc noise::spectrum {path} {
    set entries [read_summary $path]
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
    return [list $total $powers]
}

proc noise::sum_matching {powers patterns} {
    set sum 0.0
    dict for {name power} $powers {
        foreach pattern $patterns {
            if {[string first $pattern $name] >= 0} {
                set sum [expr {$sum + $power}]
                break
            }
        }
    }
    return $sum
}

proc noise::magnitude {path} {
    set entries [read_summary $path]
    if {[dict size $entries] != 1} {
        error "$path: one value expected"
    }
    set value [lindex [dict values $entries] 0]
    if {$value <= 0} {
        error "$path: transimpedance $value is not positive"
    }
    return $value
}

# The front end's noise factor and its source part, both of i_p - i_n. The
# TIA's own noise at the rf frequency is left out, because the running quad
# moves it away from the IF; its IF noise is S_tia.
proc noise::front_end {path transimpedance} {
    variable source_name
    variable tia_path
    lassign [spectrum $path] total powers
    set total [expr {$total - [sum_matching $powers [list $tia_path]]}]
    if {![dict exists $powers $source_name]} {
        error "$path: no $source_name"
    }
    set source [dict get $powers $source_name]
    if {$source <= 0} {
        error "$path: the source makes no noise"
    }
    return [list [expr {$total / $source}] [expr {$source / $transimpedance ** 2}] $source $powers]
}

# S_tia counts the TIA's own devices only, sensed at the IF output.
proc noise::tia {path transimpedance} {
    variable tia_path
    variable feedback_paths
    lassign [spectrum $path] total powers
    set all [sum_matching $powers [list $tia_path]]
    if {$all <= 0} {
        error "$path: no device under $tia_path"
    }
    set feedback [sum_matching $powers $feedback_paths]
    set scale [expr {1.0 / $transimpedance ** 2}]
    return [list [expr {$all * $scale}] [expr {$feedback * $scale}] [expr {($all - $feedback) * $scale}]]
}

proc noise::figures {directory} {
    variable front_groups
    set path [list file join $directory]

    set z_if [magnitude [{*}$path z_if_10.txt]]
    lassign [tia [{*}$path noise_if_10.txt] $z_if] s_tia s_feedback s_amplifier

    set figures {}
    foreach {frequency suffix} {915 {} 433 {}} {
        set z_bb [magnitude [{*}$path z_bb_$frequency.txt]]
        lassign [front_end [{*}$path noise_rf_$frequency.txt] $z_bb] f_rf s_source source powers
        lappend figures nf_dsb_${frequency}_db [hm::nf_dsb_db $f_rf $s_tia $s_source]

        if {$frequency == 915} {
            # contributions to F - 1 at 915 MHz
            set shares {}
            set counted 0.0
            foreach {group pattern} $front_groups {
                set share [expr {[sum_matching $powers [list $pattern]] / $source}]
                set counted [expr {$counted + $share}]
                lappend shares f1_$group $share
            }
            set tia_scale [expr {1.0 / (8.0 / acos(-1) ** 2 * $s_source)}]
            lappend shares f1_other [expr {$f_rf - 1.0 - $counted}]
            lappend shares tia_at_rf_left_out [expr {[sum_matching $powers [list $::noise::tia_path]] / $source}]
            lappend shares f1_tia_feedback [expr {$s_feedback * $tia_scale}]
            lappend shares f1_tia_amplifier [expr {$s_amplifier * $tia_scale}]
            lappend shares f_minus_1 [expr {[hm::f_dsb $f_rf $s_tia $s_source] - 1.0}]

            # the same estimate with the cs path nulled
            lassign [front_end [{*}$path noise_rf_915_nulled.txt] $z_bb] f_nulled s_nulled
            lappend figures nf_dsb_915_nulled_db [hm::nf_dsb_db $f_nulled $s_tia $s_nulled]
        }
    }
    return [concat $figures $shares]
}

if {[info script] eq $::argv0} {
    post::run noise_post {post::print [noise::figures [post::directory]]}
}
