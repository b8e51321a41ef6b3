#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] benchpost.tcl]

namespace eval s11 {
    variable states {1 0}
    variable quarters {1 2 3 4}
}

# Rows of {lo state, IF common-mode error in mV, highest s11 in dB}, one for
# each frozen lo state. A state whose IF common mode sits far from vcm has
# linearised a latched amplifier, so no figure is given at all.
proc s11::figures {directory} {
    variable states
    set path [file join $directory s11_states.txt]
    set columns [hm::read_columns $path]
    if {[llength $columns] != 3} {
        error "$path: [llength $columns] columns where state, common-mode error and s11 were expected"
    }
    lassign $columns found errors values
    if {[lsort -real $found] ne [lsort -real $states] || [llength $found] != [llength $states]} {
        error "$path: lo states [join $found {, }] where [join $states {, }] were expected"
    }

    foreach state $found error_mv $errors {
        if {abs($error_mv) > 1e3 * $post::cm_limit} {
            error [format "s11 in lo state %s: IF common mode is %.0f mV from vcm, so no figure is given" \
                [expr {int($state)}] $error_mv]
        }
    }
    return [list s11_max_db [tcl::mathfunc::max {*}$values]]
}

# Rows of {quarter, I and Q common-mode errors in mV, highest s11 in dB}, one
# for each I/Q quarter state with lo_p, lo_qp, lo_n or lo_qn high.
proc s11::quarter_figures {directory} {
    variable quarters
    set path [file join $directory s11_quarters.txt]
    set columns [hm::read_columns $path]
    if {[llength $columns] != 4} {
        error "$path: [llength $columns] columns where quarter, two common-mode errors and s11 were expected"
    }
    lassign $columns found i_errors q_errors values
    if {[lsort -real $found] ne [lsort -real $quarters] || [llength $found] != [llength $quarters]} {
        error "$path: quarter states [join $found {, }] where [join $quarters {, }] were expected"
    }

    foreach quarter $found i_error $i_errors q_error $q_errors {
        foreach path_name {I Q} error_mv [list $i_error $q_error] {
            if {abs($error_mv) > 1e3 * $post::cm_limit} {
                error [format "s11 in quarter state %s: %s common mode is %.0f mV from vcm, so no figure is given" \
                    [expr {int($quarter)}] $path_name $error_mv]
            }
        }
    }
    return [list s11_iq_max_db [tcl::mathfunc::max {*}$values]]
}

if {[info script] eq $::argv0} {
    post::run s11_post {
        set directory [post::directory]
        post::print [concat [s11::figures $directory] [s11::quarter_figures $directory]]
    }
}
