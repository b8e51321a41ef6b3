#!/usr/bin/env tclsh
set script_directory [file dirname [file normalize [info script]]]
source [file join $script_directory benchpost.tcl]
source [file join $script_directory conv_post.tcl]
source [file join $script_directory datasheet.tcl]

namespace eval plots {
    variable config signoff/hurdle_mixer.toml
    variable benches {conv s11 noise wake}
    variable corners {tt slow fast}
    variable out build/plots
    variable jobs 2
    variable gnuplot_scripts doc/plots
    variable images doc
    variable size {640 400}
    variable maker "written by make plots"
    variable twotone_size {720 540}
    variable twotone_maker "written by plots.tcl twotone"

    # signoff sim runs of the model bench, a folder a corner, in place of the
    # last signoff run
    variable model_runs {}

    # contributions to F - 1 as the noise bench prints them, front end first
    variable noise_parts {
        f1_cs_channel    "CS channel"
        f1_cg            "CG residual"
        f1_quad          "quad"
        f1_r_b           "R_B"
        f1_r_g           "R_G"
        f1_r_l           "R_L"
        f1_bleed         "bleed"
        f1_bias          "bias"
        f1_other         "other front end"
        f1_tia_feedback  "TIA R_F"
        f1_tia_amplifier "TIA amplifier"
    }
}

# runs

proc plots::run_folder {bench corner} {
    variable out
    return [file join $out ${bench}_$corner]
}

proc plots::bench_folder {bench corner} {
    return [file join [run_folder $bench $corner] spec $bench $corner]
}

proc plots::simulate {bench corner} {
    variable config
    variable jobs
    set folder [run_folder $bench $corner]
    set log $folder.log
    file mkdir [file dirname $folder]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $folder -j $jobs]
    puts [join $command " "]
    set status [catch {exec {*}$command >& $log} message]
    set text [hm::read_text $log]
    puts -nonewline $text
    if {$status} {
        error "$bench at $corner: signoff sim failed: $message"
    }
    if {![regexp -line "^$bench $corner: " $text]} {
        error "$bench at $corner: signoff sim printed no figures (see $log)"
    }
}

proc plots::simulate_all {} {
    variable benches
    variable corners
    foreach bench $benches {
        foreach corner $corners {
            simulate $bench $corner
        }
    }
}

# The labels say "hm_core extracted", so a run that simulated its schematic
# is refused rather than drawn under that label.
proc plots::check_extracted {bench corner} {
    set netlists [file join [run_folder $bench $corner] netlists]
    if {![file isfile [file join $netlists hm_core.spice]]} {
        error "$bench at $corner: no extracted hm_core in $netlists"
    }
    if {[file exists [file join $netlists hm_core.schematic.spice]]} {
        error "$bench at $corner: hm_core was simulated from its schematic"
    }
}

proc plots::data_file {bench corner name} {
    set path [file join [bench_folder $bench $corner] $name]
    if {![file isfile $path]} {
        error "$bench at $corner: missing $path"
    }
    return $path
}

# data for gnuplot

proc plots::write_table {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc plots::gain_rows {} {
    variable corners
    set columns {}
    foreach corner $corners {
        check_extracted conv $corner
        foreach frequency $conv::rf_frequencies {
            data_file conv $corner conv_$frequency.txt
        }
        lappend columns [conv::figures [bench_folder conv $corner]]
    }
    set rows {}
    foreach frequency $conv::rf_frequencies {
        set row [list $frequency]
        foreach figures $columns {
            lappend row [format %.4f [dict get $figures gain_${frequency}_db]]
        }
        lappend rows $row
    }
    return $rows
}

proc plots::same_sweep {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-6 * abs($a)} {
            return 0
        }
    }
    return 1
}

# The worse of the two frozen lo states at each frequency, checked against
# the highest value that the bench itself measured.
proc plots::s11_curve {corner} {
    check_extracted s11 $corner
    set curves {}
    foreach state {1 0} {
        set path [data_file s11 $corner s11_lo_$state.txt]
        set columns [hm::read_columns $path]
        if {[llength $columns] != 2} {
            error "$path: [llength $columns] columns where frequency and s11 were expected"
        }
        lappend curves $columns
    }
    lassign $curves high low
    if {![same_sweep [lindex $high 0] [lindex $low 0]]} {
        error "s11 at $corner: the two lo states were swept at different frequencies"
    }
    set worst {}
    foreach value_high [lindex $high 1] value_low [lindex $low 1] {
        lappend worst [expr {max($value_high, $value_low)}]
    }

    set measured [lindex [hm::read_columns [data_file s11 $corner s11_states.txt]] 2]
    set highest [tcl::mathfunc::max {*}$worst]
    if {abs($highest - [tcl::mathfunc::max {*}$measured]) > 0.01} {
        error "s11 at $corner: the curves peak at $highest dB, the bench measured [tcl::mathfunc::max {*}$measured] dB"
    }
    return [list [lindex $high 0] $worst]
}

proc plots::s11_rows {} {
    variable corners
    set curves {}
    foreach corner $corners {
        lappend curves [s11_curve $corner]
    }
    set frequencies [lindex $curves 0 0]
    foreach curve [lrange $curves 1 end] {
        if {![same_sweep [lindex $curve 0] $frequencies]} {
            error "s11: the corners were swept at different frequencies"
        }
    }
    set rows {}
    set index 0
    foreach frequency $frequencies {
        set row [list [format %.1f [expr {$frequency / 1e6}]]]
        foreach curve $curves {
            lappend row [format %.4f [lindex $curve 1 $index]]
        }
        lappend rows $row
        incr index
    }
    return $rows
}

# the noise bench's log of each corner of make plots' own runs
proc plots::run_noise_logs {} {
    variable corners
    set logs {}
    foreach corner $corners {
        check_extracted noise $corner
        dict set logs $corner [data_file noise $corner command.log]
    }
    return $logs
}

# The parts must add up to the printed F - 1, or the log was not read right.
proc plots::log_shares {path} {
    variable noise_parts
    set figures [hm::read_assignments $path]
    set shares {}
    set sum 0.0
    foreach {name label} $noise_parts {
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
        set share [dict get $figures $name]
        lappend shares $share
        set sum [expr {$sum + $share}]
    }
    foreach name {f_minus_1 nf_dsb_915_db} {
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
    }
    set total [dict get $figures f_minus_1]
    if {abs($sum - $total) > 1e-3 * abs($total)} {
        error "$path: the contributions add up to $sum, the bench printed F - 1 = $total"
    }
    return [list $shares $total [dict get $figures nf_dsb_915_db]]
}

# one row a contribution and one column a corner, from the noise bench's log
# of each corner in the dict $logs
proc plots::noise_rows {logs} {
    variable corners
    variable noise_parts
    set columns {}
    set totals {}
    foreach corner $corners {
        if {![dict exists $logs $corner]} {
            error "no noise log at $corner"
        }
        lassign [log_shares [dict get $logs $corner]] shares total nf
        lappend columns $shares
        lappend totals $corner [format "%s, F - 1 = %.2f, NF %.2f dB" $corner $total $nf]
    }
    set rows {}
    set index 0
    foreach {name label} $noise_parts {
        set row [list "\"$label\""]
        foreach shares $columns {
            lappend row [format %.5f [lindex $shares $index]]
        }
        lappend rows $row
        incr index
    }
    return [list $rows $totals]
}

proc plots::wake_marks {corner} {
    check_extracted wake $corner
    set logic [hm::read_traces [data_file wake $corner wake_logic.txt]]
    data_file wake $corner wake_if.txt
    set request [lindex $logic 0]
    set high [tcl::mathfunc::max {*}[lindex $request 1]]
    set request_time [hm::crossing $request [expr {$high / 2.0}] rise]
    set ready_time [hm::crossing [lindex $logic 3] [expr {$high / 2.0}] rise]
    set figures [hm::read_assignments [data_file wake $corner post.log]]
    if {![dict exists $figures wake_us]} {
        error "wake at $corner: post.log has no wake_us"
    }
    return [list $request_time $ready_time [dict get $figures wake_us]]
}

# two-tone against level

proc plots::model_folder {corner} {
    variable model_runs
    set folder [expr {[dict exists $model_runs $corner] ? [dict get $model_runs $corner] : $datasheet::mixer}]
    if {![datasheet::hm_core_extracted $folder]} {
        error "model at $corner: hm_core was simulated from its schematic"
    }
    return $folder
}

proc plots::model_path {corner} {
    return [file join [model_folder $corner] spec model $corner command.log]
}

proc plots::model_run {} {
    variable corners
    variable model_runs
    if {![dict size $model_runs]} {
        return "of signoff run $datasheet::config, [datasheet::run_date $datasheet::mixer]"
    }
    if {[lsort [dict keys $model_runs]] ne [lsort $corners]} {
        error "signoff sim runs of the model bench given at [join [dict keys $model_runs] {, }], not at every corner"
    }
    set dates [lmap corner $corners {datasheet::file_date [model_path $corner]}]
    return "by signoff sim at [join [lrange $corners 0 end-1] {, }] and [lindex $corners end], [day_span $dates]"
}

proc plots::day_span {dates} {
    set sorted [lsort $dates]
    set first [lindex $sorted 0]
    set last [lindex $sorted end]
    if {$first eq $last} {
        return $first
    }
    if {[lindex $first 0] eq [lindex $last 0]} {
        return "[lrange $first 0 1] to [lrange $last 1 end]"
    }
    return "$first to $last"
}

# swept levels by their tags, m36 for -36 dBm
proc plots::swept_levels {path figures} {
    set levels {}
    foreach name [dict keys $figures] {
        if {[regexp {^transistor_tone_(m?[0-9]+)_dbv$} $name -> tag]} {
            lappend levels [string map {m -} $tag]
        }
    }
    if {![llength $levels]} {
        error "$path: no transistor tone at any level"
    }
    return [lsort -integer $levels]
}

proc plots::figure {path figures name} {
    if {![dict exists $figures $name]} {
        error "$path: no $name"
    }
    return [dict get $figures $name]
}

# Returns the transistors as {dbm tone im3 withheld} and the model as
# {dbm tone im3}, the model also at the strong level.
proc plots::model_levels {path} {
    lassign [datasheet::read_log $path] figures notes
    lassign [datasheet::withheld_levels $path $notes] withheld
    set transistors {}
    set model {}
    foreach dbm [swept_levels $path $figures] {
        set tag [twotone::tag $dbm]
        set cell [datasheet::iip3_cell $path $figures $withheld $dbm transistor_iip3_${tag}_dbm]
        lappend transistors [list $dbm [figure $path $figures transistor_tone_${tag}_dbv] \
            [figure $path $figures transistor_im3_${tag}_dbv] [expr {$cell eq "withheld"}]]
        lappend model [list $dbm [figure $path $figures model_tone_${tag}_dbv] [figure $path $figures model_im3_${tag}_dbv]]
    }
    lappend model [list [format %g [figure $path $figures level_strong_dbm]] \
        [figure $path $figures model_tone_strong_dbv] [figure $path $figures model_im3_strong_dbv]]
    return [list $transistors [lsort -real -index 0 $model]]
}

# Returns {points failed date}, or "" where make twotone left no log. A level
# that signoff reports as failed is only listed, but figures that cannot be
# read fail, since sweep::results gives both as a failed level.
proc plots::sweep_levels {corner} {
    set path [file join $datasheet::sweep_folder $corner.log]
    if {![file exists $path]} {
        return ""
    }
    set text [hm::read_text $path]
    if {![regexp -line {^run: .* --at level_dbm=(\S+)} $text -> listed]} {
        error "$path: no run line with the sweep's levels"
    }
    if {![datasheet::hm_core_extracted [file join $datasheet::sweep_folder $corner]]} {
        error "make twotone at $corner: hm_core was simulated from its schematic"
    }
    set levels [split $listed ,]
    foreach level $levels {
        if {![hm::is_finite $level]} {
            error "$path: \"$level\" is not a level"
        }
    }
    set points {}
    set failed {}
    foreach result [sweep::results $corner $text 0 $levels] {
        set dbm [format %g [dict get $result level]]
        if {[dict get $result status] eq "ok"} {
            set figures [dict get $result figures]
            lappend points [list $dbm [dict get $figures tone_dbv] [dict get $figures im3_dbv]]
            continue
        }
        set reason [dict get $result reason]
        if {[regexp {^(no [a-z0-9_, ]+ in: )?level_dbm=} $reason]} {
            error "$path: unreadable figures at $dbm dBm: $reason"
        }
        lappend failed $dbm
    }
    return [list $points $failed [datasheet::file_date $path]]
}

proc plots::twotone_data {data} {
    variable corners
    variable twotone_maker
    set model_run [model_run]
    set sweep_corners {}
    set sweeps {}
    foreach corner $corners {
        lassign [model_levels [model_path $corner]] transistors model
        write_table [file join $data twotone_${corner}_transistors.dat] \
            "level_dbm tone_dbv im3_dbv withheld, transistors at $corner" $transistors
        write_table [file join $data twotone_${corner}_model.dat] "level_dbm tone_dbv im3_dbv, model at $corner" $model

        set path [file join $data twotone_${corner}_sweep.dat]
        file delete -force $path
        set sweep [sweep_levels $corner]
        if {$sweep eq ""} {
            continue
        }
        lassign $sweep points failed date
        write_table $path "level_dbm tone_dbv im3_dbv, make twotone at $corner" $points
        lappend sweep_corners $corner
        set text "$corner $date"
        if {[llength $failed]} {
            append text ", failed at [join $failed {, }] dBm"
        }
        lappend sweeps $text
    }
    set sweep_run [expr {[llength $sweeps] ? [join $sweeps {; }] : "none run"}]
    return [dict create sweep_corners $sweep_corners run [join [list \
        "transistors and model: model bench $model_run" \
        "transistors: make twotone, $sweep_run" \
        "hm_core extracted, other blocks schematic, $twotone_maker"] \n]]
}

proc plots::draw_twotone {} {
    variable out
    variable twotone_size
    set data [file join $out data]
    set twotone [twotone_data $data]
    set path [image twotone]
    gnuplot twotone [list \
        data_folder $data \
        sweep_corners [join [dict get $twotone sweep_corners] " "] \
        output $path \
        title "two-tone at 915 and 916 MHz, LO 905 MHz, IF tone and IM3 each the mean of the pair" \
        run [dict get $twotone run]] $twotone_size
    check_image $path
}

# drawing

proc plots::gnuplot {name variables {size ""}} {
    variable gnuplot_scripts
    if {$size eq ""} {
        set size $plots::size
    }
    set script [file join $gnuplot_scripts $name.gp]
    if {![file isfile $script]} {
        error "missing $script"
    }
    if {[catch {exec gnuplot -e "set term" 2>@1} terminals] || ![regexp {pngcairo|png} $terminals]} {
        error "gnuplot is missing or has no png terminal"
    }
    set terminal [expr {[regexp {\mpngcairo\M} $terminals] ? "pngcairo" : "png"}]
    lappend variables terminal $terminal width [lindex $size 0] height [lindex $size 1]
    set settings {}
    foreach {key value} $variables {
        lappend settings "$key='[string map {' ''} $value]'"
    }
    exec gnuplot -e [join $settings "; "] $script 2>@1
}

proc plots::image {name} {
    variable images
    set path [file join $images $name.png]
    file delete -force $path
    return $path
}

proc plots::check_image {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
}

proc plots::draw {} {
    variable out
    variable corners
    variable maker
    set data [file join $out data]
    set corner_list [join $corners ", "]

    set path [image gain]
    gnuplot gain [list \
        data [write_table [file join $data gain.dat] "rf_mhz gain_db at $corner_list" [gain_rows]] \
        output $path \
        title "conversion gain, 10 MHz IF into 10 kohm and 2 pF" \
        run "bench conv at $corner_list, hm_core extracted, $maker"]
    check_image $path

    set path [image s11]
    gnuplot s11 [list \
        data [write_table [file join $data s11.dat] "frequency_mhz s11_db at $corner_list" [s11_rows]] \
        output $path \
        title "S11 against 50 ohm, worse of the two frozen LO states" \
        run "bench s11 at $corner_list, hm_core extracted, $maker"]
    check_image $path

    noise_plot $data [run_noise_logs] "hm_core extracted, $maker"

    lassign [wake_marks tt] request ready wake
    set path [image wakeup]
    gnuplot wakeup [list \
        if_data [data_file wake tt wake_if.txt] \
        logic_data [data_file wake tt wake_logic.txt] \
        output $path \
        title [format "wake-up, 433 MHz RF, 423 MHz LO, wake_us = %.3f us" $wake] \
        run "bench wake at tt, hm_core extracted, $maker" \
        request [format %.6g [expr {$request * 1e6}]] \
        ready [format %.6g [expr {$ready * 1e6}]]]
    check_image $path
}

# contributions to F - 1 at each corner from the logs of noise_rows, whose
# netlists $label names
proc plots::noise_plot {data logs label} {
    variable corners
    set corner_list [join $corners ", "]
    lassign [noise_rows $logs] rows totals
    set path [image noise]
    gnuplot noise [list \
        data [write_table [file join $data noise.dat] "contribution f1 at $corner_list" $rows] \
        output $path \
        title "contributions to F - 1 at 915 MHz, DSB .noise estimate with the quad frozen (lo_p high)" \
        run "bench noise at $corner_list, $label" \
        key_tt [dict get $totals tt] key_slow [dict get $totals slow] key_fast [dict get $totals fast]]
    check_image $path
}

# The noise logs of the last signoff run of the mixer, and a label naming
# its netlists and the run, as the datasheet reads them.
proc plots::mixer_noise {} {
    variable corners
    set run [datasheet::mixer_run]
    set logs {}
    foreach corner $corners {
        dict set logs $corner [datasheet::bench_log $run noise $corner]
    }
    return [list $logs "[dict get $run label], signoff run of [dict get $run date]"]
}

proc plots::draw_noise {} {
    variable out
    lassign [mixer_noise] logs label
    noise_plot [file join $out data] $logs $label
}

# both IF outputs of the I/Q bench at tt, from the last signoff run of the mixer
proc plots::draw_iq {} {
    set folder build/signoff/hurdle_mixer/spec/iq/tt
    set trace [file join $folder iq_915.txt]
    if {![file isfile $trace]} {
        error "missing $trace, run signoff on signoff/hurdle_mixer.toml first"
    }
    set log [hm::read_text [file join $folder post.log]]
    foreach name {gain_i_915_db gain_q_915_db phase_error_915_deg} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> figures($name)]} {
            error "no $name in [file join $folder post.log]"
        }
    }
    set path [image iq]
    gnuplot iq [list \
        iq_data $trace \
        xfrom 0.5 xto 0.7 \
        output $path \
        title [format "I/Q mode, 915 MHz RF, four 25 %% LO phases: I %.2f dB, Q %.2f dB, phase error %.2f deg" \
            $figures(gain_i_915_db) $figures(gain_q_915_db) $figures(phase_error_915_deg)] \
        run "bench iq at tt, leaves extracted, last signoff run of hurdle_mixer.toml, plots.tcl iq"]
    check_image $path
}

# Steps and options from the command line, or from PLOT_STEPS, which make
# passes on from its own command line.
proc plots::main {arguments} {
    variable corners
    variable model_runs
    set steps {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            run - draw - twotone - iq - noise {
                lappend steps $word
            }
            --model {
                set arguments [lassign $arguments pair]
                if {![regexp {^(\w+)=(.+)$} $pair -> corner folder] || $corner ni $corners} {
                    error "--model takes CORNER=FOLDER with a corner of [join $corners {, }], not \"$pair\""
                }
                dict set model_runs $corner $folder
            }
            default {
                error "unknown step \"$word\", expected run, draw, twotone, iq or noise"
            }
        }
    }
    # twotone first, as it reads only runs made before and fails at once where there are none
    if {![llength $steps]} {
        set steps {twotone run draw}
    }
    foreach step $steps {
        switch -- $step {
            run { simulate_all }
            draw { draw }
            twotone { draw_twotone }
            iq { draw_iq }
            noise { draw_noise }
        }
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set arguments [expr {![llength $argv] && [info exists env(PLOT_STEPS)] ? $env(PLOT_STEPS) : $argv}]
    if {[catch {plots::main $arguments} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
