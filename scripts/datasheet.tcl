#!/usr/bin/env tclsh
package require Tcl 8.6
package require csv
source [file join [file dirname [file normalize [info script]]] hmmeasure.tcl]
source [file join [file dirname [file normalize [info script]]] toml.tcl]
source [file join [file dirname [file normalize [info script]]] sweep.tcl]

namespace eval datasheet {
    variable corners {tt slow fast}
    variable mixer build/signoff/hurdle_mixer
    variable schematic_prefix build/datasheet/schematic_
    variable schematic_benches {conv s11 noise}
    variable config signoff/hurdle_mixer.toml
    variable limits signoff/hurdle_mixer.limits.toml
    variable output doc/characteristics.rst

    # leaf configurations in table order: block, configuration, limits, signoff run
    variable leaves {
        hm_core  signoff/hm_core.toml  signoff/hm_core.limits.toml  build/signoff/hm_core
        hm_bleed signoff/hm_bleed.toml signoff/hm_bleed.limits.toml build/signoff/hm_bleed
        hm_tia   signoff/hm_tia.toml   signoff/hm_tia.limits.toml   build/signoff/hm_tia
        hm_bias  signoff/hm_bias.toml  signoff/hm_bias.limits.toml  build/signoff/hm_bias
    }

    # the drawn macro: cell, configuration, limits, signoff run
    variable macro {hurdle_mixer signoff/hm_macro.toml signoff/hm_macro.limits.toml build/signoff/hm_macro}

    # benches whose figures come from the model or the logic, not from the
    # transistors of the run's netlists
    variable bench_sources {
        model "model"
        modelnoise "model"
        seq   "model, with the hm_seq RTL"
        flow  "routed hm_seq"
    }
    variable columns {Parameter Condition tt slow fast Limit Unit Source Run}

    # tables of the benches' own figures, from the same signoff run
    variable tables_folder doc
    variable figure_columns {Figure "Bench figure" tt slow fast Unit Source}

    # figure, name, unit and source, the source being one of transistors (the
    # run's netlists), model, difference, setting or bench
    variable noise_figures {
        nf_dsb_915_db        "Noise figure at 915 MHz"                  dB transistors
        nf_dsb_915_nulled_db "Noise figure at 915 MHz, CS path nulled"  dB transistors
        nf_dsb_433_db        "Noise figure at 433 MHz"                  dB transistors
    }
    variable contribution_figures {
        f1_cs_channel    "CS channel"      - transistors
        f1_cg            "CG residue"      - transistors
        f1_quad          "Quad"            - transistors
        f1_r_b           "R_B"             - transistors
        f1_r_g           "R_G"             - transistors
        f1_r_l           "R_L"             - transistors
        f1_bleed         "Bleed sources"   - transistors
        f1_bias          "Bias"            - transistors
        f1_other         "Other front end" - transistors
        f1_tia_feedback  "R_F"             - transistors
        f1_tia_amplifier "TIA amplifier"   - transistors
    }
    variable contribution_sum {f_minus_1 "Sum, F - 1" - transistors}
    variable model_figures {
        gm_eta_ms           "g_m eta, signal current into the quad per input volt" mS      transistors
        r_f_ohm             "R_F, transimpedance below the IF pole"                ohm     transistors
        f_pole_mhz          "IF pole"                                              MHz     transistors
        en_nv_rthz          "Input-referred noise density at rf_in"                nV/rtHz transistors
        t_wake_ns           "t_wake, en to output"                                 ns      transistors
        a3                  "a3, input-referred cubic term"                        1/V^2   transistors
        fit_level_dbm       "Fit level, the swept level of lowest implied IIP3"    dBm     transistors
        levels_cleared      "Swept levels clear of the floor and both checks"      -       transistors
        floor_dbv           "Tones-off floor, larger of the 9 and 12 MHz bins"     dBV     transistors
        pin_factor          "rf_in amplitude per available volt"                   -       transistors
        quad_gain_db        "Quad gain, LO running, against an ideal square wave"  dB      transistors
        v_clip_v            "V_CLIP, differential clip level"                      V       transistors
        tia_p1db_v          "TIA output at 1 dB compression, differential peak"    V       transistors
        fit_clip_margin_db  "V_CLIP above the largest output at the fit level"     dB      model
        iip3_dbm            "IIP3 at the fit level, model"                         dBm     model
        transistor_iip3_dbm "IIP3 implied at the fit level, transistors"           dBm     transistors
        gain_db             "Conversion gain at 915 MHz, model"                    dB      model
        transistor_gain_db  "Conversion gain at 915 MHz, transistors"              dB      transistors
        gain_difference_db  "Conversion gain, model less transistors"              dB      difference
        cpu_s               "CPU time of the bench"                                s       bench
    }
    variable model_note [join {
        "The model's parameters are measured on the transistors by block runs at the same corner. a3 is taken from"
        "the transistors' two-tone at the swept level of lowest implied IIP3, among the levels whose products lie"
        "10 dB or more above the floor of a tones-off window in the same transient, agree within 3 dB and give one"
        "sign of a cubic."
    } \n]
    variable twotone_note [join {
        "Two tones 1 MHz apart near 915 MHz drive the transistors in one transient, first off and then at each"
        "level for 1.25 us, read over its last microsecond. The model runs its own two-tone at each level with the"
        "parameters of the same corner. Outputs are the differential IF in dBV of the peak, the two tones and the"
        "two IM3 products each as the mean in dB of the pair. A level whose products lie less than 10 dB above the"
        "tones-off floor, differ by more than 3 dB or disagree on the sign of a cubic is withheld and implies no IIP3."
    } \n]
    # at each swept level, the stem taking its tag as in transistor_tone_m36_dbv
    variable twotone_figures {
        transistor_tone_%s_dbv      "IF tone at %s dBm, transistors"                  dBV transistors
        model_tone_%s_dbv           "IF tone at %s dBm, model"                        dBV model
        transistor_im3_%s_dbv       "IM3 product at %s dBm, transistors"              dBV transistors
        model_im3_%s_dbv            "IM3 product at %s dBm, model"                    dBV model
        transistor_clearance_%s_db  "Products above the tones-off floor at %s dBm"    dB  transistors
        transistor_iip3_%s_dbm      "IIP3 implied at %s dBm, transistors"             dBm transistors
    }

    # the model's noise bench
    variable model_noise_figures {
        nf_dsb_db            "DSB noise figure at 915 MHz, model"            dB      model
        nf_estimate_db       "DSB noise figure at 915 MHz, estimate"         dB      transistors
        nf_difference_db     "Noise figure, model less estimate"             dB      difference
        nf_standard_error_db "Standard error of the model's noise density"   dB      model
        noise_bins           "IF bins averaged, 5 to 15 MHz"                 -       setting
        en_nv_rthz           "Input-referred noise density at rf_in"         nV/rtHz transistors
        cpu_s                "CPU time of the bench"                         s       bench
    }
    variable model_noise_note [join {
        "The model runs with seeded source noise of 4kT R_s at rf_in, limited below the sidebands of the third LO"
        "harmonic, beside its own added noise, and its IF noise density from 5 to 15 MHz is read against the tone"
        "of the same run. The estimate is the noise bench's method, with the quad frozen."
    } \n]

    # the model's two-tone at the transistor sweep's top level, beside the sweep
    variable sweep_folder build/twotone
    variable strong_dbm -24
    variable strong_figures {
        model   level_strong_dbm      "Input level per tone"                dBm setting
        twotone tone_dbv              "IF tone, transistors"                dBV sweep
        model   model_tone_strong_dbv "IF tone, model"                      dBV model
        twotone im3_dbv               "IM3 product, transistors"            dBV sweep
        model   model_im3_strong_dbv  "IM3 product, model"                  dBV model
        twotone iip3_dbm              "IIP3 implied by the level, transistors" dBm sweep
        model   model_iip3_strong_dbm "IIP3 implied by the level, model"    dBm model
        model   v_clip_v              "V_CLIP, the model's clip"            V   transistors
    }
    variable strong_note [join {
        "At -24 dBm per tone the IF amplifier compresses. The transistors' level run of make twotone, whose record is"
        "the transistor two-tone sweep, stands beside the model's two-tone at the same level, run by the model bench"
        "with V_CLIP from the TIA swing run of the same corner."
    } \n]

    # bench, figure, name, corner, unit and source
    variable sequencer_columns {Figure "Bench figure" Corner Value Unit Source}
    variable sequencer_figures {
        seq  failures            "Failures of the self-checking bench" tt              -  "model, with the hm_seq RTL"
        seq  unknown_outputs     "Outputs unknown after reset"         tt              -  "hm_seq RTL in Icarus"
        flow setup_slack_ns      "Setup slack, worse corner"           "slow and fast" ns "routed hm_seq"
        flow hold_slack_ns       "Hold slack, worse corner"            "slow and fast" ns "routed hm_seq"
        flow setup_slack_slow_ns "Setup slack"                         slow            ns "routed hm_seq"
        flow hold_slack_slow_ns  "Hold slack"                          slow            ns "routed hm_seq"
        flow setup_slack_fast_ns "Setup slack"                         fast            ns "routed hm_seq"
        flow hold_slack_fast_ns  "Hold slack"                          fast            ns "routed hm_seq"
        flow route_violations    "Violations after detailed routing"   -               -  "routed hm_seq"
    }
}

# spec/values.csv of a signoff run

proc datasheet::read_values {path} {
    set text [hm::read_text $path]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: header \"[lindex $lines 0]\" where row,where,value,unit,netlist was expected"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            error "$path:$number: empty line"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields where 5 were expected"
        }
        lassign $fields row where value unit netlist
        if {![hm::is_finite $value]} {
            error "$path:$number: \"$value\" is not a number"
        }
        if {![regexp {^[a-z0-9_]+$} $row]} {
            error "$path:$number: \"$row\" is not a row name"
        }
        dict lappend values $row [dict merge [place $where] \
            [dict create value $value unit $unit netlist $netlist]]
    }
    if {![dict size $values]} {
        error "$path: no values"
    }
    return $values
}

# "tt", "tt sample 3" or "slow temp=85 vdd=1.7"
proc datasheet::place {where} {
    if {[regexp {^(\w+) sample ([0-9]+)$} $where -> corner sample]} {
        return [dict create corner $corner sample $sample at ""]
    }
    if {[regexp {^(\w+)((?: [a-z_]+=\S+)*)$} $where -> corner at]} {
        return [dict create corner $corner sample "" at [string trim $at]]
    }
    error "unreadable place \"$where\""
}

# runs and their dates

proc datasheet::file_date {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    return [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

# A signoff run leaves report.json, which signoff sim does not.
proc datasheet::run_date {folder} {
    set report [file join $folder report.json]
    if {![file isfile $report]} {
        error "$folder holds no report.json, so it is not a signoff run"
    }
    return [file_date $report]
}

proc datasheet::sim_date {folder} {
    return [file_date [file join $folder spec values.csv]]
}

proc datasheet::day {date} {
    return [lindex $date 0]
}

# netlists of a run

proc datasheet::library_cells {config path} {
    if {![dict exists $config library cells]} {
        error "$path: no \[library\] cells"
    }
    return [dict get $config library cells]
}

# Each of the library's cells in its order, extracted where the run left
# netlists/NAME.spice and schematic where it left NAME.schematic.spice.
proc datasheet::netlist_states {folder cells} {
    set netlists [file join $folder netlists]
    set states {}
    foreach cell $cells {
        set extracted [file isfile [file join $netlists $cell.spice]]
        set schematic [file isfile [file join $netlists $cell.schematic.spice]]
        if {$extracted && $schematic} {
            error "$folder: netlists holds both $cell.spice and $cell.schematic.spice"
        }
        if {!$extracted && !$schematic} {
            error "$folder: netlists holds neither $cell.spice nor $cell.schematic.spice"
        }
        dict set states $cell [expr {$extracted ? "extracted" : "schematic"}]
    }
    return $states
}

# A run whose library holds only some of the blocks has the others from the
# decks' own includes, so they count as schematics.
proc datasheet::block_states {states blocks} {
    set outside {}
    foreach block $blocks {
        dict set outside $block schematic
    }
    return [dict merge $outside $states]
}

proc datasheet::run_states {folder config path blocks} {
    return [block_states [netlist_states $folder [library_cells $config $path]] $blocks]
}

proc datasheet::is_extracted {states cell} {
    return [expr {[dict exists $states $cell] && [dict get $states $cell] eq "extracted"}]
}

# The core alone extracted keeps the label of the runs made before the other
# blocks were drawn.
proc datasheet::netlist_label {states} {
    set extracted [dict keys [dict filter $states value extracted]]
    set rest [dict keys [dict filter $states value schematic]]
    if {![llength $extracted]} {
        return schematic
    }
    if {![llength $rest]} {
        return "every block extracted"
    }
    if {$extracted eq "hm_core"} {
        return "hm_core extracted, other blocks schematic"
    }
    return "[join $extracted {, }] extracted, [join $rest {, }] schematic"
}

# for the plots, whose runs may hold no other block's netlist
proc datasheet::hm_core_extracted {folder} {
    return [is_extracted [netlist_states $folder hm_core] hm_core]
}

# The source of a row's figures: the model, the schematic, or the run's
# netlists. A command bench that leaves hm_core out of its cells reads every
# block's schematic itself.
proc datasheet::figure_source {bench benches label} {
    variable bench_sources
    if {[dict exists $bench_sources $bench]} {
        return [dict get $bench_sources $bench]
    }
    return [netlist_source $bench $benches $label]
}

# The netlists of a bench's transistors, for a bench whose figures are not all
# from the model or the logic.
proc datasheet::netlist_source {bench benches label} {
    if {$label eq "schematic"} {
        return schematic
    }
    if {![dict exists $benches $bench]} {
        error "no \[\[bench\]\] named $bench"
    }
    set entry [dict get $benches $bench]
    if {[dict exists $entry command] && [dict exists $entry cell] && "hm_core" ni [dict get $entry cell]} {
        return schematic
    }
    return $label
}

proc datasheet::bench_table {config} {
    set benches {}
    if {[dict exists $config bench]} {
        foreach entry [dict get $config bench] {
            dict set benches [dict get $entry name] $entry
        }
    }
    return $benches
}

# cells

proc datasheet::number {value} {
    if {$value == 0} {
        return 0
    }
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    set size [expr {abs($value)}]
    if {$size >= 100} {
        return [format %.1f $value]
    }
    if {$size >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

proc datasheet::limit {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts ">= [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "<= [dict get $spec max]"
    }
    if {![llength $parts]} {
        error "row [dict get $spec name] has no min or max"
    }
    return [join $parts ", "]
}

# Rows with samples run at the typical corner only, the first of the file.
proc datasheet::row_corners {spec file_corners} {
    if {[dict exists $spec corners]} {
        return [dict get $spec corners]
    }
    if {[dict exists $spec samples]} {
        return [lrange $file_corners 0 0]
    }
    return $file_corners
}

# The worst entry is the lowest for a lower limit and the highest otherwise.
proc datasheet::worst {spec entries} {
    if {[dict exists $spec statistic]} {
        error "row [dict get $spec name]: statistic [dict get $spec statistic] has no worst sample"
    }
    set lower [expr {[dict exists $spec min] && ![dict exists $spec max]}]
    set best ""
    foreach entry $entries {
        set value [dict get $entry value]
        if {$best eq "" || ($lower ? $value < [dict get $best value] : $value > [dict get $best value])} {
            set best $entry
        }
    }
    return $best
}

proc datasheet::cell {spec entries corner file_corners} {
    set name [dict get $spec name]
    if {$corner ni [row_corners $spec $file_corners]} {
        return "not specified"
    }
    set found {}
    foreach entry $entries {
        if {[dict get $entry corner] eq $corner} {
            lappend found $entry
        }
    }
    if {![llength $found]} {
        return "not measured"
    }
    if {[dict exists $spec unit]} {
        foreach entry $found {
            if {[dict get $entry unit] ne [dict get $spec unit]} {
                error "row $name: unit [dict get $entry unit] where [dict get $spec unit] was expected"
            }
        }
    }
    if {[dict exists $spec samples]} {
        foreach entry $found {
            if {[dict get $entry sample] eq ""} {
                error "row $name: a value at $corner without a sample number"
            }
        }
        set worst [worst $spec $found]
        set count [llength $found]
        set expected [dict get $spec samples]
        set counted [expr {$count == $expected ? "$count samples" : "$count of $expected samples"}]
        return "[number [dict get $worst value]], worst of $counted (sample [dict get $worst sample])"
    }
    if {[llength $found] != 1} {
        error "row $name: [llength $found] values at $corner"
    }
    return [number [dict get [lindex $found 0] value]]
}

proc datasheet::parameter {spec} {
    set name [dict get $spec name]
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append name " (stretch)"
    }
    return $name
}

proc datasheet::condition {spec} {
    set text [dict get $spec about]
    if {[dict exists $spec at]} {
        set settings {}
        dict for {key value} [dict get $spec at] {
            lappend settings "$key = [join $value { and }]"
        }
        append text " (at [join $settings {, }])"
    }
    return $text
}

proc datasheet::bench_of {spec} {
    set figure [dict get $spec figure]
    if {![regexp {^([a-z0-9_]+)\.[a-z0-9_]+$} $figure -> bench]} {
        error "row [dict get $spec name]: figure \"$figure\" names no bench"
    }
    return $bench
}

proc datasheet::line {spec values file_corners source run} {
    variable corners
    set name [dict get $spec name]
    set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
    set fields [list [parameter $spec] [condition $spec]]
    foreach corner $corners {
        lappend fields [cell $spec $entries $corner $file_corners]
    }
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : "-"}]
    lappend fields [limit $spec] $unit $source $run
    return [csv_line $fields]
}

proc datasheet::csv_line {fields} {
    set quoted {}
    foreach field $fields {
        lappend quoted "\"[string map {\" \"\"} $field]\""
    }
    return "   [join $quoted ,]"
}

# nulled noise figure, printed by the noise bench beside its row figure

proc datasheet::nulled_cells {folders} {
    variable corners
    set cells {}
    foreach corner $corners folder $folders {
        set path [file join $folder spec noise $corner command.log]
        if {![file exists $path]} {
            lappend cells "not measured"
            continue
        }
        set figures [hm::read_assignments $path]
        if {![dict exists $figures nf_dsb_915_nulled_db]} {
            error "$path: no nf_dsb_915_nulled_db"
        }
        lappend cells [number [dict get $figures nf_dsb_915_nulled_db]]
    }
    return $cells
}

proc datasheet::nulled_line {folders source run} {
    set fields [list "nf_dsb, CS path nulled" \
        "the same estimate with the CS gate at AC ground, which also takes away the CS path's signal; not a row"]
    lappend fields {*}[nulled_cells $folders] "none" dB $source $run
    return [csv_line $fields]
}

# document

# the locked rows first, then the configuration's own
proc datasheet::specs {limits config} {
    set result {}
    foreach table [list $limits $config] {
        if {[dict exists $table spec]} {
            lappend result {*}[dict get $table spec]
        }
    }
    return $result
}

proc datasheet::check_rows {folder values specs} {
    set names [lmap spec $specs {dict get $spec name}]
    foreach row [dict keys $values] {
        if {$row ni $names} {
            error "$folder: values of $row, which the limits do not hold"
        }
    }
}

proc datasheet::table {title columns lines} {
    set header [lmap column $columns {string cat \" $column \"}]
    return [join [list \
        ".. csv-table:: $title" \
        "   :header: [join $header {, }]" \
        "" \
        {*}$lines ""] \n]
}

proc datasheet::corner_table {limits} {
    set lines {}
    foreach entry [dict get $limits corner] {
        set rc [expr {[dict exists $entry res] ? "R [dict get $entry res], C [dict get $entry cap]" : "typical"}]
        lappend lines [csv_line [list [dict get $entry name] [dict get $entry process] \
            "[dict get $entry vdd] V" "[dict get $entry temp] C" $rc]]
    }
    return [table Corners {Corner Process Supply Temperature "Resistors and capacitors"} $lines]
}

proc datasheet::runs_table {runs} {
    set lines [lmap {command date} $runs {csv_line [list $command $date]}]
    return [table "Schematic runs, one a corner" {Command Finished} $lines]
}

proc datasheet::corner_names {limits path} {
    variable corners
    if {![dict exists $limits corner]} {
        error "$path: no \[\[corner\]\]"
    }
    set names [lmap entry [dict get $limits corner] {dict get $entry name}]
    if {[lsort $names] ne [lsort $corners]} {
        error "$path: corners [join $names {, }] where [join $corners {, }] were expected"
    }
    return $names
}

# One leaf's table, from the run of its own configuration, and the run's
# folder with its date for the generated file's first line.
proc datasheet::leaf_table {name leaf_config leaf_limits folder blocks} {
    variable columns
    if {![file isdirectory $folder]} {
        error "$folder: no such folder, where the signoff run of $leaf_config was expected"
    }
    set limits_table [toml::read $leaf_limits]
    set config_table [toml::read $leaf_config]
    set benches [bench_table $config_table]
    set specs [specs $limits_table $config_table]
    set file_corners [corner_names $limits_table $leaf_limits]
    set date [run_date $folder]
    set values [read_values [file join $folder spec values.csv]]
    check_rows $folder $values $specs
    set states [run_states $folder $config_table $leaf_config $blocks]
    set label [netlist_label $states]
    set run "signoff run $leaf_config, $date"

    # nodecap reads the core's extracted netlist alone
    set lines {}
    foreach spec $specs {
        set bench [bench_of $spec]
        set source [figure_source $bench $benches $label]
        if {$bench eq "nodecap" && [is_extracted $states hm_core]} {
            set source "hm_core extracted"
        }
        lappend lines [line $spec $values $file_corners $source $run]
    }
    return [list "$folder ($date)" [table "$name alone, with the other blocks as schematics" $columns $lines]]
}

# The macro's table, from the run of its own configuration. nodecap reads the
# wiring from the flat netlist, and every other bench simulates the macro flat.
proc datasheet::macro_table {cell macro_config macro_limits folder} {
    variable columns
    if {![file isdirectory $folder]} {
        error "$folder: no such folder, where the signoff run of $macro_config was expected"
    }
    set limits_table [toml::read $macro_limits]
    set config_table [toml::read $macro_config]
    set specs [specs $limits_table $config_table]
    set file_corners [corner_names $limits_table $macro_limits]
    set cells [library_cells $config_table $macro_config]
    if {$cell ni $cells} {
        error "$macro_config: $cell is not in the \[library\] cells"
    }
    set date [run_date $folder]
    set values [read_values [file join $folder spec values.csv]]
    check_rows $folder $values $specs
    set states [netlist_states $folder $cells]
    set run "signoff run $macro_config, $date"

    set lines {}
    foreach spec $specs {
        if {![is_extracted $states $cell]} {
            set source schematic
        } elseif {[bench_of $spec] eq "nodecap"} {
            set source "flat extraction of $cell"
        } else {
            set source "$cell extracted flat, routes included"
        }
        lappend lines [line $spec $values $file_corners $source $run]
    }
    return [list "$folder ($date)" [table "$cell, the whole macro extracted flat with its routes" $columns $lines]]
}

proc datasheet::document {} {
    variable corners
    variable columns
    variable mixer
    variable leaves
    variable macro
    variable schematic_prefix
    variable schematic_benches
    variable config
    variable limits

    set mixer_limits [toml::read $limits]
    set mixer_config [toml::read $config]
    set mixer_benches [bench_table $mixer_config]
    set mixer_specs [specs $mixer_limits $mixer_config]
    set blocks [library_cells $mixer_config $config]

    set mixer_values [read_values [file join $mixer spec values.csv]]
    set mixer_date [run_date $mixer]
    set mixer_run "signoff run $config, $mixer_date"
    set mixer_corners [corner_names $mixer_limits $limits]
    set mixer_label [netlist_label [run_states $mixer $mixer_config $config $blocks]]

    # schematic runs, one a corner
    set schematic_values {}
    set schematic_folders {}
    set schematic_days {}
    set runs {}
    foreach corner $corners {
        set folder $schematic_prefix$corner
        lappend schematic_folders $folder
        dict for {cell state} [netlist_states $folder $blocks] {
            if {$state eq "extracted"} {
                error "$folder: $cell was simulated extracted, not from its schematic"
            }
        }
        foreach {row entries} [read_values [file join $folder spec values.csv]] {
            foreach entry $entries {
                if {[dict get $entry corner] ne $corner} {
                    error "$folder: a value of $row at [dict get $entry corner]"
                }
                dict lappend schematic_values $row $entry
            }
        }
        set date [sim_date $folder]
        lappend schematic_days [day $date]
        lappend runs "signoff sim $config [join $schematic_benches { }] --schematic --corner $corner --samples 0" $date
    }
    set days [lsort -unique $schematic_days]
    set schematic_run "signoff sim $config [join $schematic_benches { }] --schematic, one run a corner, [join [lsort -unique [list [lindex $days 0] [lindex $days end]]] { to }]"

    set lines {}
    foreach spec $mixer_specs {
        set bench [bench_of $spec]
        set name [dict get $spec name]
        lappend lines [line $spec $mixer_values $mixer_corners [figure_source $bench $mixer_benches $mixer_label] $mixer_run]
        if {$bench in $schematic_benches && ![dict exists $spec samples]} {
            lappend lines [line $spec $schematic_values $mixer_corners schematic $schematic_run]
        }
        if {$name eq "nf_dsb"} {
            set folders [lrepeat [llength $corners] $mixer]
            lappend lines [nulled_line $folders [figure_source noise $mixer_benches $mixer_label] $mixer_run]
            lappend lines [nulled_line $schematic_folders schematic $schematic_run]
        }
    }
    check_rows $mixer $mixer_values $mixer_specs

    set generated [list "$mixer ($mixer_date)"]
    set leaf_tables {}
    foreach {name leaf_config leaf_limits folder} $leaves {
        lassign [leaf_table $name $leaf_config $leaf_limits $folder $blocks] origin text
        lappend generated $origin
        lappend leaf_tables $text
    }
    lassign [macro_table {*}$macro] origin macro_text
    lappend generated $origin
    lappend generated {*}$schematic_folders
    return [join [list \
        ".. Generated by make datasheet from the runs in [join $generated {, }]. Do not edit; run make datasheet again." \
        "" \
        [corner_table $mixer_limits] \
        [table "Electrical characteristics of hurdle_mixer" $columns $lines] \
        {*}$leaf_tables \
        $macro_text \
        [runs_table $runs]] \n]
}

# tables of the benches' own figures

proc datasheet::mixer_run {} {
    variable mixer
    variable config
    set table [toml::read $config]
    set date [run_date $mixer]
    set states [run_states $mixer $table $config [library_cells $table $config]]
    return [dict create folder $mixer date $date run "signoff run $config, $date" \
        benches [bench_table $table] label [netlist_label $states]]
}

proc datasheet::bench_log {run bench corner} {
    return [file join [dict get $run folder] spec $bench $corner command.log]
}

# Every line of a bench's log is a figure or a note, so any other line, a
# bench's error message among them, fails here rather than leave its figures
# out unseen. Returns {figures notes}.
proc datasheet::read_log {path} {
    set figures {}
    set notes {}
    set number 0
    foreach line [split [hm::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^note: (.+)$} $line -> note]} {
            lappend notes [string trim $note]
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![hm::is_finite $value]} {
            error "$path:$number: not a 'name = value' line: $line"
        }
        dict set figures [string tolower $name] $value
    }
    if {![dict size $figures]} {
        error "$path: no figures"
    }
    return [list $figures $notes]
}

proc datasheet::corner_logs {run bench} {
    variable corners
    set result {}
    foreach corner $corners {
        dict set result $corner [read_log [bench_log $run $bench $corner]]
    }
    return $result
}

proc datasheet::corner_figures {run bench} {
    return [dict map {corner log} [corner_logs $run $bench] {lindex $log 0}]
}

proc datasheet::figure_cell {figures name} {
    if {![dict exists $figures $name]} {
        return "not measured"
    }
    return [number [dict get $figures $name]]
}

proc datasheet::sources {run bench} {
    set transistors [netlist_source $bench [dict get $run benches] [dict get $run label]]
    return [dict create transistors $transistors model model difference "model and $transistors" \
        setting "bench setting" bench "whole bench"]
}

proc datasheet::figure_lines {run bench rows figures} {
    variable corners
    set sources [sources $run $bench]
    set lines {}
    foreach {name label unit source} $rows {
        set fields [list $label $bench.$name]
        foreach corner $corners {
            lappend fields [figure_cell [dict get $figures $corner] $name]
        }
        lappend fields $unit [dict get $sources $source]
        lappend lines [csv_line $fields]
    }
    return $lines
}

# The contributions must add up to the printed F - 1, so that a term that the
# bench adds cannot be missing from the table unseen.
proc datasheet::check_contributions {path figures names} {
    foreach name [list {*}$names f_minus_1] {
        if {![dict exists $figures $name]} {
            return
        }
    }
    set sum 0.0
    foreach name $names {
        set sum [expr {$sum + [dict get $figures $name]}]
    }
    set total [dict get $figures f_minus_1]
    if {abs($sum - $total) > 1e-3 * abs($total)} {
        error "$path: the contributions add up to [format %.6g $sum], and f_minus_1 is $total"
    }
}

proc datasheet::generated {run} {
    return ".. Generated by make datasheet from the run in [dict get $run folder] ([dict get $run date]). Do not edit; run make datasheet again."
}

proc datasheet::table_text {run paragraphs tables} {
    set parts [list [generated $run] "" "From [dict get $run run]." ""]
    foreach paragraph $paragraphs {
        lappend parts $paragraph ""
    }
    return [join [list {*}$parts {*}$tables] \n]
}

proc datasheet::noise_text {run} {
    variable corners
    variable figure_columns
    variable noise_figures
    variable contribution_figures
    variable contribution_sum
    set figures [corner_figures $run noise]
    set names {}
    foreach {name label unit source} $contribution_figures {
        lappend names $name
    }
    foreach corner $corners {
        check_contributions [bench_log $run noise $corner] [dict get $figures $corner] $names
    }
    set paragraphs [list [join {
        "Both noise figures are double-sideband estimates from .noise with the quad frozen (lo_p high, lo_n low),"
        "so LO harmonic folding is not included. For the CS path nulled, the CS gate is held at AC ground. This also"
        "takes away the CS path's share of the signal current, about 7 dB, so the figure is not the cancellation alone."
    } \n]]
    return [table_text $run $paragraphs [list \
        [table "DSB noise-figure estimate, .noise with the quad frozen" $figure_columns \
            [figure_lines $run noise $noise_figures $figures]] \
        [table "Contributions to F - 1 at 915 MHz, .noise with the quad frozen" $figure_columns \
            [figure_lines $run noise [list {*}$contribution_figures {*}$contribution_sum] $figures]]]]
}

# the model bench's two-tone at its swept levels

# withheld levels with their reasons, and the other notes
proc datasheet::withheld_levels {path notes} {
    set withheld {}
    set others {}
    foreach note $notes {
        if {![string match "two-tone withheld: *" $note]} {
            lappend others $note
            continue
        }
        if {![regexp {^two-tone withheld: at (\S+) dBm:? (.+)$} $note -> dbm reason] || ![hm::is_finite $dbm]} {
            error "$path: unreadable note \"$note\""
        }
        dict set withheld [format %g $dbm] $reason
    }
    return [list $withheld $others]
}

# A level's IIP3 cell. The bench prints either the IIP3 or a note that
# withholds the level, so a log with both or neither fails.
proc datasheet::iip3_cell {path figures withheld dbm name} {
    set level [format %g $dbm]
    set printed [dict exists $figures $name]
    set noted [dict exists $withheld $level]
    if {$printed && $noted} {
        error "$path: $name is printed, and a note withholds $level dBm"
    }
    if {$noted} {
        return withheld
    }
    if {!$printed && [dict exists $figures [format transistor_tone_%s_dbv [twotone::tag $dbm]]]} {
        error "$path: no $name, and no note withholds $level dBm"
    }
    return [figure_cell $figures $name]
}

proc datasheet::twotone_text {run} {
    variable corners
    variable figure_columns
    variable twotone_figures
    variable twotone_note
    set logs [corner_logs $run model]
    set sources [sources $run model]
    set paragraphs [list $twotone_note]
    set withheld {}
    foreach corner $corners {
        set path [bench_log $run model $corner]
        lassign [withheld_levels $path [lindex [dict get $logs $corner] 1]] levels others
        dict set withheld $corner $levels
        dict for {level reason} $levels {
            lappend paragraphs "At $corner the level of $level dBm is withheld, since $reason."
        }
        foreach note $others {
            lappend paragraphs "The model bench noted at $corner [sweep::literal $note]."
        }
    }

    set lines {}
    foreach dbm $twotone::levels {
        set tag [twotone::tag $dbm]
        foreach {stem label unit source} $twotone_figures {
            set name [format $stem $tag]
            set fields [list [format $label [format %g $dbm]] model.$name]
            foreach corner $corners {
                set figures [lindex [dict get $logs $corner] 0]
                if {[string match transistor_iip3_* $name]} {
                    lappend fields [iip3_cell [bench_log $run model $corner] $figures [dict get $withheld $corner] \
                        $dbm $name]
                } else {
                    lappend fields [figure_cell $figures $name]
                }
            }
            lappend fields $unit [dict get $sources $source]
            lappend lines [csv_line $fields]
        }
    }
    return [table_text $run $paragraphs [list \
        [table "Two-tone response at the swept levels, transistors beside the model" $figure_columns $lines]]]
}

proc datasheet::corner_table_text {run bench rows title paragraph} {
    variable figure_columns
    return [table_text $run [list $paragraph] [list \
        [table $title $figure_columns [figure_lines $run $bench $rows [corner_figures $run $bench]]]]]
}

# The logic's rows run at the first corner only, and the flow times hm_seq at
# its own slow and fast Liberty corners.
proc datasheet::sequencer_text {run} {
    variable corners
    variable sequencer_columns
    variable sequencer_figures
    set corner [lindex $corners 0]
    set logs {}
    set lines {}
    foreach {bench name label at unit source} $sequencer_figures {
        if {![dict exists $logs $bench]} {
            dict set logs $bench [hm::read_assignments [bench_log $run $bench $corner]]
        }
        lappend lines [csv_line [list $label $bench.$name $at \
            [figure_cell [dict get $logs $bench] $name] $unit $source]]
    }
    set paragraphs [list "The flow times the routed hm_seq at the sky130hd slow and fast corners with a 5 % derate."]
    return [table_text $run $paragraphs [list \
        [table "Wake-up sequencer, bench and flow" $sequencer_columns $lines]]]
}

# the transistor sweep's level runs

# The sweep's figures at one level and corner, {} where the sweep has no log,
# or the reason that signoff gave where the level failed.
proc datasheet::sweep_level {corner dbm} {
    variable sweep_folder
    set path [file join $sweep_folder $corner.log]
    if {![file exists $path]} {
        return [dict create status missing]
    }
    set result [lindex [sweep::results $corner [hm::read_text $path] 0 [list $dbm]] 0]
    if {[dict get $result status] ne "ok"} {
        return [dict create status failed reason [dict get $result reason]]
    }
    return [dict create status ok figures [dict get $result figures] date [file_date $path]]
}

proc datasheet::strong_text {run} {
    variable corners
    variable figure_columns
    variable strong_figures
    variable strong_note
    variable strong_dbm
    variable sweep_folder
    set model [corner_figures $run model]
    set sweep {}
    set notes {}
    set dates {}
    foreach corner $corners {
        set level [sweep_level $corner $strong_dbm]
        dict set sweep $corner $level
        switch -- [dict get $level status] {
            ok { lappend dates "$corner [dict get $level date]" }
            failed { lappend notes "The sweep's run at $corner failed: [sweep::literal [dict get $level reason]]." }
        }
    }
    set sources [sources $run model]
    dict set sources sweep "transistors, make twotone"
    set lines {}
    foreach {bench name label unit source} $strong_figures {
        set fields [list $label $bench.$name]
        foreach corner $corners {
            if {$bench eq "model"} {
                lappend fields [figure_cell [dict get $model $corner] $name]
                continue
            }
            set level [dict get $sweep $corner]
            switch -- [dict get $level status] {
                missing { lappend fields "not measured" }
                failed { lappend fields failed }
                ok { lappend fields [figure_cell [dict get $level figures] $name] }
            }
        }
        lappend fields $unit [dict get $sources $source]
        lappend lines [csv_line $fields]
    }
    set origin [expr {[llength $dates] ? "The sweep's level runs are those of $sweep_folder ([join $dates {, }])." \
        : "$sweep_folder holds no level run of the sweep."}]
    return [table_text $run [list $strong_note $origin {*}$notes] [list \
        [table "Two-tone at -24 dBm per tone, the transistor sweep beside the model" $figure_columns $lines]]]
}

proc datasheet::tables {} {
    variable tables_folder
    variable model_figures
    variable model_noise_figures
    variable model_note
    variable model_noise_note
    set run [mixer_run]
    set result {}
    foreach {name text} [list \
            noise_table [noise_text $run] \
            model_table [corner_table_text $run model $model_figures "Real-number model and its parameters" $model_note] \
            model_noise_table [corner_table_text $run modelnoise $model_noise_figures \
                "Noise of the real-number model against the transistor estimate" $model_noise_note] \
            twotone_table [twotone_text $run] \
            twotone_strong_table [strong_text $run] \
            sequencer_table [sequencer_text $run]] {
        dict set result [file join $tables_folder $name.rst] $text
    }
    return $result
}

# schematic runs

proc datasheet::simulate {} {
    variable corners
    variable config
    variable schematic_prefix
    variable schematic_benches
    foreach corner $corners {
        set folder $schematic_prefix$corner
        file mkdir [file dirname $folder]
        set command [list signoff sim $config {*}$schematic_benches --schematic --corner $corner --samples 0 \
            --out $folder -j 2]
        puts [join $command " "]
        set status [catch {exec {*}$command >& $folder.log} message]
        puts -nonewline [hm::read_text $folder.log]
        if {$status} {
            error "schematic run at $corner failed: $message"
        }
    }
}

# Every text is made before any file is written, so a run that fails leaves
# the last tables whole.
proc datasheet::write {} {
    variable output
    set texts [dict merge [dict create $output [document]] [tables]]
    dict for {path text} $texts {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return [dict keys $texts]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set steps [expr {[llength $argv] ? $argv : {run write}}]
    if {[catch {
        foreach step $steps {
            switch -- $step {
                run { datasheet::simulate }
                write { datasheet::write }
                default { error "unknown step \"$step\", expected run or write" }
            }
        }
    } message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
