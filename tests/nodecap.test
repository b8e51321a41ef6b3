package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 tests
source [file join $root benches nodecap.tcl]
set cases [file join $root tests cases]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

proc case_text {} {
    set channel [open [file join $::cases nodecap_core.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {name {text ""}} {
    if {$text eq ""} {
        set text [case_text]
    }
    dict get [nodecap::figures $text] $name
}

test nodecap-input-1 {input node sums rf_in and cg_s to ground, not across C_in or to cs_g} -body {
    figure cap_input_ff
} -match near -result {310 0.01}

test nodecap-q-1 {q_cg counts ground, bb_p and lo_n but not its own coupling array} -body {
    figure cap_q_cg_ff
} -match near -result {125 0.01}

test nodecap-q-2 {q_cs, written with vss second} -body {
    figure cap_q_cs_ff
} -match near -result {130 0.01}

test nodecap-order-1 {a capacitor written the other way round counts the same} -body {
    figure cap_q_cg_ff [string map {"Cw4 vss q_cg 100f" "Cw4 q_cg vss 100f"} [case_text]]
} -match near -result {125 0.01}

test nodecap-cell-1 {wiring of other cells is left out} -body {
    figure cap_lo_p_ff
} -match near -result {10 0.01}

test nodecap-schematic-1 {a netlist with no wiring capacitance fails} -body {
    nodecap::figures [regsub -all -line {^Cw.*$} [case_text] ""]
} -returnCodes error -match glob -result {*not extracted}

test nodecap-label-1 {a lost label fails} -body {
    nodecap::figures [string map {q_cs q_cs_lost} [case_text]]
} -returnCodes error -match glob -result {*no net q_cs, so its label is lost}

test nodecap-garbled-1 {a garbled value fails} -body {
    nodecap::figures [string map {"Cw8 lo_p vss 10f" "Cw8 lo_p vss ten"} [case_text]]
} -returnCodes error -match glob -result {not a number*}

test nodecap-missing-1 {a netlist without hm_core fails} -body {
    nodecap::figures [regsub {\.subckt hm_core} [case_text] ".subckt other"]
} -returnCodes error -match glob -result {no .subckt hm_core*}

# the case holds one wire between leaves, vcm
set nodecap::wires {hurdle_mixer {vcm {hm_tia hm_bias}}}

proc macro_figure {name {leaves {hm_core hm_tia hm_bias}}} {
    set channel [open [file join $::cases nodecap_macro.spice]]
    set text [read $channel]
    close $channel
    set own {}
    foreach leaf $leaves {
        dict set own $leaf $text
    }
    dict get [nodecap::figures $text hurdle_mixer $own] $name
}

# the macro case with one line of the flat netlist replaced
proc macro_text_figure {name from to} {
    set channel [open [file join $::cases nodecap_macro.spice]]
    set text [read $channel]
    close $channel
    set own {}
    foreach leaf {hm_core hm_tia hm_bias} {
        dict set own $leaf $text
    }
    set index [string first $from $text]
    set flat [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
    dict get [nodecap::figures $flat hurdle_mixer $own] $name
}

test nodecap-route-1 {bb_p route is the flat net less its wiring in both the core and hm_tia} -body {
    macro_figure cap_bb_p_ff
} -match near -result {12 0.01}

test nodecap-route-2 {lo_n route is the flat net less the core's own lo_n} -body {
    macro_figure cap_lo_n_ff
} -match near -result {30 0.01}

test nodecap-route-3 {rf_in route, and the whole input node with the route in it} -body {
    list [format %.2f [macro_figure cap_rf_in_ff]] [format %.2f [macro_figure cap_input_ff]]
} -result {12.00 322.00}

test nodecap-match-1 {bb routes of 12 and 13 fF differ by 8 % of their mean} -body {
    macro_figure match_bb_pct
} -match near -result {8 0.01}

test nodecap-wire-1 {vcm is the flat net less its wiring in hm_tia and hm_bias} -body {
    macro_figure cap_vcm_ff
} -match near -result {7 0.01}

test nodecap-wire-2 {a wire whose label is lost in the macro fails} -body {
    set nodecap::wires {hurdle_mixer {vcm {hm_tia hm_bias} rd {hm_bleed hm_bias}}}
    macro_figure cap_vcm_ff
} -returnCodes error -result {hurdle_mixer has no net rd, so its label is lost} -cleanup {
    set nodecap::wires {hurdle_mixer {vcm {hm_tia hm_bias}}}
}

test nodecap-route-4 {bb_qp route takes the Q amplifier's own bb_p from hm_tia's extraction} -body {
    list [format %.2f [macro_figure cap_bb_qp_ff]] [format %.2f [macro_figure cap_bb_qn_ff]]
} -result {15.00 14.00}

test nodecap-route-5 {if_qp and if_qn routes less hm_tia's own if_p and if_n} -body {
    list [format %.2f [macro_figure cap_if_qp_ff]] [format %.2f [macro_figure cap_if_qn_ff]]
} -result {7.00 8.00}

test nodecap-match-2 {bb_q routes of 15 and 14 fF differ by 6.9 % of their mean} -body {
    macro_figure match_bb_q_pct
} -match near -result {6.897 0.001}

test nodecap-spread-1 {each lo line is read whole, pin to gate, core's share included} -body {
    lmap net {lo_p lo_n lo_qp lo_qn} {format %.2f [macro_figure ${net}_line_ff]}
} -result {52.00 49.00 55.00 47.00}

test nodecap-spread-2 {spread of 55 fF on lo_qp over 47 fF on lo_qn, largest before smallest} -body {
    macro_figure spread_lo_ff
} -match near -result {8 0.01}

test nodecap-spread-3 {spread with the smallest line first, 42 fF on lo_p under 55 fF on lo_qp} -body {
    macro_text_figure spread_lo_ff {Cw5 lo_p vss 50f} {Cw5 lo_p vss 40f}
} -match near -result {13 0.01}

test nodecap-spread-4 {a lo line whose label is lost fails} -body {
    macro_text_figure spread_lo_ff {Cw21 lo_qn vss 47f} {Cw21 lo_qx vss 47f}
} -returnCodes error -result {hurdle_mixer has no net lo_qn, so its label is lost}

test nodecap-leaf-1 {a route whose leaf was not extracted fails} -body {
    macro_figure cap_if_p_ff hm_core
} -returnCodes error -result {no extraction of hm_tia to take from bb_p}

cleanupTests
