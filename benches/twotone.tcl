#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sweep.tcl]

# The floor and the level's tones and products, each as amplitude and phase,
# so that the sweep can judge the level as the model bench would.
proc sweep::level_figures {path dbm} {
    variable products
    lassign [twotone::windows $path [list $dbm]] floor found
    set measured [lindex $found 0]
    set clearance [twotone::clearance $measured $floor]
    lassign [twotone::output_dbv $measured] tone im3
    set figures [list level_dbm $dbm tone_dbv $tone im3_dbv $im3 \
        floor_dbv [twotone::db [tcl::mathfunc::max {*}$floor]] \
        floor_lower_dbv [twotone::db [lindex $floor 0]] floor_upper_dbv [twotone::db [lindex $floor 1]] \
        clearance_db $clearance im3_spread_db [twotone::spread $measured] \
        iip3_dbm [twotone::implied_iip3 $measured $dbm]]
    foreach {name label} $products {
        lappend figures ${label}_dbv [twotone::db [twotone::amplitude $measured $name]] \
            ${label}_phase_rad [lindex [dict get $measured $name] 1]
    }
    return $figures
}

proc sweep::level {} {
    global env
    set inputs [post::command_inputs]
    if {![info exists env(SIGNOFF_LEVEL_DBM)] || $env(SIGNOFF_LEVEL_DBM) eq ""} {
        error "SIGNOFF_LEVEL_DBM is not set (signoff sim ... --at level_dbm=LEVELS)"
    }
    set dbm [hm::number $env(SIGNOFF_LEVEL_DBM)]
    lassign [twotone::simulate $inputs [dict get $inputs directory] [list $dbm]] path seconds steps
    set figures [level_figures $path $dbm]
    lappend figures cpu_s $seconds steps $steps
    post::print $figures
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    post::run twotone sweep::level
}
