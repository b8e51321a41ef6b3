package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise.tcl]
set cases [file join $root tests cases]
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] noise-test-[pid]]
file mkdir $scratch_root

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set cells [read_case noise_cells.spice]

proc scratch {} {
    set folder [file join $::scratch_root run[incr ::scratch_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# synthetic run folders

# Densities in V/rtHz of the devices of noise_cells.spice, named as ngspice's
# summary names them. The CS halves make 2 cs^2 of F - 1, the three load
# units 0.75 and the shorted dummy 0.01; the TIA's 2 nV/rtHz at the rf
# frequency must be left out. The run prints the source at $temperature K.
proc front_lines {source {cs 1.0} {temperature 290}} {
    set lines [list \
        "frequency = 9.15e+08" \
        "inoise_spectrum = 1e-9" \
        "onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8 = [expr {$cs * $source}]" \
        "onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8.id = [expr {0.9 * $cs * $source}]" \
        "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8 = [expr {$cs * $source}]" \
        "onoise_r.xdut.xcore.x8.x0.rbody = [expr {0.5 * $source}]" \
        "onoise_r.xdut.xcore.x8.x0.rbody_thermal = [expr {0.5 * $source}]" \
        "onoise_r.xdut.xcore.x9.x0.rbody = [expr {0.5 * $source}]" \
        "onoise_r.xdut.xcore.x10.x0.rbody = [expr {0.5 * $source}]" \
        "onoise_r.xdut.xcore.x11.x0.rbody = [expr {0.1 * $source}]" \
        "onoise.m.xdut.xtia.xmip.msky130_fd_pr__pfet_01v8_lvt = [expr {2.0 * $source}]" \
        "onoise_rrf = $source" \
        "onoise_rrf_thermal = $source" \
        "source_temp_k = $temperature"]
    set total [expr {$source * sqrt(1 + 2 * $cs ** 2 + 0.75 + 0.01 + 4)}]
    lappend lines "onoise_spectrum = $total"
    return $lines
}

proc noise_folder {{cm 0.5} {cm_nulled 0.5}} {
    set folder [scratch]
    foreach name {noise_rf_915.txt noise_rf_915_nulled.txt noise_rf_433.txt} {
        write_lines [file join $folder $name] [front_lines 1e-9]
    }
    write_lines [file join $folder noise_if_10.txt] [list \
        "frequency = 1e+07" \
        "onoise_r.xdut.xtia.xrfp.x0.rbody = 3e-9" \
        "onoise.m.xdut.xtia.xmip.msky130_fd_pr__pfet_01v8_lvt = 1e-9" \
        "onoise_spectrum = [expr {hypot(3e-9, 1e-9)}]"]
    foreach name {z_bb_915.txt z_bb_915_nulled.txt z_bb_433.txt} {
        write_lines [file join $folder $name] [list "mag(z_bb) = 10.0"]
    }
    write_lines [file join $folder z_if_10.txt] [list "mag(z_if) = 1000.0"]
    write_lines [file join $folder noise_op.txt] [list "if_cm = $cm" "vcm = 0.5"]
    write_lines [file join $folder noise_op_nulled.txt] [list "if_cm = $cm_nulled" "vcm = 0.5"]
    iq_files $folder
    return $folder
}

# The I/Q mode's runs for both paths, each as the IF mode's at 915 MHz with
# its own TIA's R_F at $feedback V/rtHz on the output.
proc iq_files {folder {i_feedback 3e-9} {q_feedback 3e-9} {other_cm 0.5}} {
    foreach name {i q} feedback [list $i_feedback $q_feedback] tia {xtia xtia_q} {
        write_lines [file join $folder noise_rf_915_iq_$name.txt] [front_lines 1e-9]
        write_lines [file join $folder noise_if_10_iq_$name.txt] [list \
            "frequency = 1e+07" \
            "onoise_r.xdut.$tia.xrfp.x0.rbody = $feedback" \
            "onoise.m.xdut.$tia.xmip.msky130_fd_pr__pfet_01v8_lvt = 1e-9" \
            "onoise_spectrum = [expr {hypot($feedback, 1e-9)}]"]
        write_lines [file join $folder z_bb_915_iq_$name.txt] [list "mag(z_bb) = 10.0"]
        write_lines [file join $folder z_if_10_iq_$name.txt] [list "mag(z_if) = 1000.0"]
        write_lines [file join $folder noise_op_iq_$name.txt] [list "if_cm = 0.5" "other_cm = $other_cm" "vcm = 0.5"]
    }
}

proc figure {figures name} {
    dict get $figures $name
}

# grouping by nets

test noise-groups-1 {split CS and CG halves are found by their nets, either way round} -body {
    lassign [noise::device_groups $cells] groups
    list [dict get $groups xdut.xcore.x2] [dict get $groups xdut.xcore.x3] \
        [dict get $groups xdut.xcore.x0] [dict get $groups xdut.xcore.x1]
} -result {cs_channel cs_channel cg cg}

test noise-groups-2 {load units in series count as R_L, a shorted dummy does not} -body {
    lassign [noise::device_groups $cells] groups
    list [dict get $groups xdut.xcore.x8] [dict get $groups xdut.xcore.x9] \
        [dict get $groups xdut.xcore.x10] [dict get $groups xdut.xcore.x11]
} -result {r_l r_l r_l core_other}

test noise-groups-3 {R_B, R_G, the quad and the other blocks} -body {
    lassign [noise::device_groups $cells] groups feedback
    list [dict get $groups xdut.xcore.x7] [dict get $groups xdut.xcore.x6] \
        [dict get $groups xdut.xcore.x13] [dict get $groups xdut.xbleed] \
        [dict get $groups xdut.xbias] $feedback
} -result {r_b r_g quad bleed bias {xdut.xtia.xrfp xdut.xtia.xrfn xdut.xtia_q.xrfp xdut.xtia_q.xrfn}}

test noise-groups-5 {the Q quad's switches count with the quad, the Q amplifier with the TIA} -body {
    lassign [noise::device_groups $cells] groups
    list [dict get $groups xdut.xcore.x23] [dict get $groups xdut.xcore.x24] \
        [dict get $groups xdut.xcore.x25] [dict get $groups xdut.xcore.x26] [dict get $groups xdut.xtia_q]
} -result {quad quad quad quad tia}

test noise-groups-4 {the core's gate bias replicas count with the bias, the cg halves beside them do not} -body {
    lassign [noise::device_groups $cells] groups
    list [dict get $groups xdut.xcore.x20] [dict get $groups xdut.xcore.x21] \
        [dict get $groups xdut.xcore.x22] [dict get $groups xdut.xcore.x0]
} -result {bias bias bias cg}

test noise-groups-missing-3 {a core without its gate bias replicas fails} -body {
    noise::device_groups [string map {"X20 vb_cg vb_cg" "X20 vb_cg vb_cx" "X22 csr vb_cs" "X22 csx vb_cs" "X21 rcg_s" "X21 rcg_x"} $cells]
} -returnCodes error -result {hm_core has no device of the bias group}

test noise-groups-missing-1 {a core without an R_G fails} -body {
    noise::device_groups [string map {"X6 vb_cs cs_g" "X6 vb_cs cs_x"} $cells]
} -returnCodes error -result {hm_core has no device of the r_g group}

test noise-groups-missing-2 {a summary device that the netlist lacks fails} -body {
    lassign [noise::device_groups $cells] groups
    noise::group_of $groups xdut.xcore.x99.msky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result {*lies in no block*}

# figures

# F_rf = 3.76, S_src = 1e-18/100, S_tia = 1e-17/1e6, so F = 3.76 + 1e-23/(0.8106 * 1e-20)
test noise-formula-1 {front-end factor and TIA share add as the estimate says} -body {
    figure [noise::figures [noise_folder] $cells] f_minus_1
} -match near -result {2.7612337 1e-6}

test noise-share-1 {both CS halves make the CS channel share} -body {
    figure [noise::figures [noise_folder] $cells] f1_cs_channel
} -match near -result {2.0 1e-9}

test noise-share-2 {the load units add up, the dummy is left to other} -body {
    set figures [noise::figures [noise_folder] $cells]
    list [format %.4f [figure $figures f1_r_l]] [format %.4f [figure $figures f1_other]] \
        [format %.4f [figure $figures f1_cg]]
} -result {0.7500 0.0100 0.0000}

test noise-share-3 {R_F found by its nets, and the TIA's rf noise left out} -body {
    set figures [noise::figures [noise_folder] $cells]
    list [format %.7f [figure $figures f1_tia_feedback]] [format %.3f [figure $figures tia_at_rf_left_out]] \
        [format %.4f [figure $figures i_tia_pa_rthz]]
} -result {0.0011103 4.000 3.1623}

# Only the source is noisy at the rf frequency and only both R_F at the IF,
# with z_bb 10 ohm and z_if 1 kohm. The source current into the TIA is
# 4kT eta^2 / R_s, each R_F adds 4kT / R_F, so F - 1 = pi^2 R_s / (4 eta^2 R_F),
# 0.363 for eta = 0.85 and R_F = 470 ohm.
proc feedback_only_folder {} {
    set folder [noise_folder]
    set four_kt [expr {4 * 1.380649e-23 * 290}]
    set source [expr {sqrt($four_kt * 0.85 ** 2 / 50.0) * 10.0}]
    set feedback [expr {sqrt($four_kt / 470.0) * 1000.0}]
    foreach name {noise_rf_915.txt noise_rf_915_nulled.txt noise_rf_433.txt} {
        write_lines [file join $folder $name] [list "source_temp_k = 290" "onoise_rrf = $source" "onoise_spectrum = $source"]
    }
    write_lines [file join $folder noise_if_10.txt] [list \
        "onoise_r.xdut.xtia.xrfp.x0.rbody = $feedback" \
        "onoise_r.xdut.xtia.xrfn.x0.rbody = $feedback" \
        "onoise_spectrum = [expr {$feedback * sqrt(2.0)}]"]
    return $folder
}

test noise-feedback-only-1 {R_F alone at 470 ohm gives F - 1 = 0.36} -body {
    figure [noise::figures [feedback_only_folder] $cells] f_minus_1
} -match near -result {0.3633 0.001}

test noise-feedback-only-2 {with R_F the only noise in hm_tia, the TIA's share is all of F - 1} -body {
    set figures [noise::figures [feedback_only_folder] $cells]
    list [format %.4f [figure $figures f1_tia]] [format %.4f [figure $figures f1_tia_amplifier]]
} -result {0.3633 0.0000}

# At 433 MHz the CS halves make 4.5 and z_bb is twice that at 915 MHz, so
# the source density at bb is a quarter and each TIA term four times larger.
proc folder_433 {} {
    set folder [noise_folder]
    write_lines [file join $folder noise_rf_433.txt] [front_lines 1e-9 1.5]
    write_lines [file join $folder z_bb_433.txt] [list "mag(z_bb) = 20.0"]
    return $folder
}

test noise-433-1 {the 433 MHz shares come from the 433 MHz run, the plain names from 915 MHz} -body {
    set figures [noise::figures [folder_433] $cells]
    list [format %.4f [figure $figures f1_cs_channel_433]] [format %.4f [figure $figures f1_cs_channel]] \
        [format %.4f [figure $figures f1_r_l_433]] [format %.4f [figure $figures f1_other_433]] \
        [format %.3f [figure $figures tia_at_rf_left_out_433]]
} -result {4.5000 2.0000 0.7500 0.0100 4.000}

test noise-433-2 {the TIA terms at 433 MHz are referred to the 433 MHz source density} -body {
    set figures [noise::figures [folder_433] $cells]
    list [format %.7f [figure $figures f1_tia_feedback_433]] [format %.7f [figure $figures f1_tia_amplifier_433]] \
        [format %.7f [figure $figures f1_tia_feedback]]
} -result {0.0044413 0.0004935 0.0011103}

test noise-433-5 {the TIA's share is its feedback and amplifier parts together, at each frequency} -body {
    set figures [noise::figures [folder_433] $cells]
    list [format %.7f [figure $figures f1_tia_433]] [format %.7f [figure $figures f1_tia]]
} -result {0.0049348 0.0012337}

# F - 1 = 5.26 + 1e-23 / (0.8106 * 2.5e-21)
test noise-433-3 {F - 1 and the figure at 433 MHz} -body {
    set figures [noise::figures [folder_433] $cells]
    list [format %.6f [figure $figures f_minus_1_433]] [format %.4f [figure $figures nf_dsb_433_db]] \
        [format %.6f [figure $figures f_minus_1]]
} -result {5.264935 7.9692 2.761234}

test noise-433-4 {a missing 433 MHz transimpedance fails} -body {
    set folder [folder_433]
    file delete [file join $folder z_bb_433.txt]
    noise::figures $folder $cells
} -returnCodes error -match glob -result {*no such file*}

test noise-433-5 {a 433 MHz run whose parts do not add up fails} -body {
    set folder [folder_433]
    set lines [front_lines 1e-9 1.5]
    write_lines [file join $folder noise_rf_433.txt] [lreplace $lines 2 2 "onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8 = 3e-9"]
    noise::figures $folder $cells
} -returnCodes error -match glob -result {*noise_rf_433.txt: the devices add up*}

# A source printed at 580 K makes twice the noise of 290 K, so the front
# end's F - 1 of 2.76 counts half: (3.76 - 1 + 0.5) / 0.5 = 6.52. At 145 K
# it is (3.76 - 1 + 2) / 2 = 2.38.
test noise-source-3 {the source's noise is scaled to 290 K from the temperature that its run prints} -body {
    set hot [scratch]
    write_lines [file join $hot noise_rf_915.txt] [front_lines 1e-9 1.0 580]
    set cold [scratch]
    write_lines [file join $cold noise_rf_915.txt] [front_lines 1e-9 1.0 145]
    lassign [noise::front_end [file join $hot noise_rf_915.txt] 10.0 [lindex [noise::device_groups $cells] 0]] \
        f_hot s_hot source_hot sums_hot
    lassign [noise::front_end [file join $cold noise_rf_915.txt] 10.0 [lindex [noise::device_groups $cells] 0]] \
        f_cold s_cold
    list [format %.4f $f_hot] [format %.4e $s_hot] [format %.4e [dict get $sums_hot source]] \
        [format %.4f $f_cold] [format %.4e $s_cold]
} -result {6.5200 5.0000e-21 5.0000e-19 2.3800 2.0000e-20}

test noise-source-4 {a front-end run without the source's temperature fails} -body {
    set folder [noise_folder]
    write_lines [file join $folder noise_rf_433.txt] [lsearch -all -inline -not -glob [front_lines 1e-9] source_temp_k*]
    noise::figures $folder $cells
} -returnCodes error -match glob -result {*noise_rf_433.txt: no source_temp_k}

test noise-source-5 {a source temperature of zero fails} -body {
    set folder [noise_folder]
    write_lines [file join $folder noise_rf_915_nulled.txt] [front_lines 1e-9 1.0 0]
    noise::figures $folder $cells
} -returnCodes error -match glob -result {*noise_rf_915_nulled.txt: source temperature 0 K is not positive}

test noise-source-6 {every front-end run of the three decks prints the source's temperature} -body {
    set decks [list [noise::deck h.spice n.spice "" 0] [noise::deck h.spice n.spice "" 1] [noise::iq_deck h.spice n.spice ""]]
    set counts {}
    foreach deck $decks {
        lappend counts [regexp -all {\nnoise v\(xdut\.bb_q?p, xdut\.bb_q?n\) vrf lin 1 \S+ \S+ 1\nsetplot noise1\nlet source_temp_k = @rrf\[temp\] \+ 273\.15\nprint all > noise_rf_} $deck] \
            [regexp -all -line {^noise v\(xdut\.bb} $deck]
    }
    set counts
} -result {2 2 1 1 2 2}

test noise-nf-1 {the figure in dB} -body {
    figure [noise::figures [noise_folder] $cells] nf_dsb_915_db
} -match near -result {5.75335 1e-4}

test noise-sum-1 {parts that do not add up to the total fail} -body {
    set folder [noise_folder]
    write_lines [file join $folder noise_if_10.txt] [list \
        "onoise_r.xdut.xtia.xrfp.x0.rbody = 3e-9" "onoise_spectrum = 6e-9"]
    noise::figures $folder $cells
} -returnCodes error -match glob -result {*add up*}

test noise-garbled-1 {a line that is no 'name = value' fails} -body {
    set folder [noise_folder]
    file copy -force [file join $::cases garbled.txt] [file join $folder z_if_10.txt]
    noise::figures $folder $cells
} -returnCodes error -match glob -result {*not a 'name = value' line*}

test noise-missing-1 {a missing run fails} -body {
    set folder [noise_folder]
    file delete [file join $folder noise_rf_915_nulled.txt]
    noise::figures $folder $cells
} -returnCodes error -match glob -result {*no such file*}

# common-mode guard

test noise-cm-1 {an IF common mode 60 mV above vcm gives no figure} -body {
    noise::figures [noise_folder 0.56] $cells
} -returnCodes error -match glob -result {*common mode is 60 mV from vcm*}

test noise-cm-2 {the nulled run is guarded too, 60 mV below} -body {
    noise::figures [noise_folder 0.5 0.44] $cells
} -returnCodes error -match glob -result {*common mode is -60 mV from vcm*}

test noise-cm-3 {40 mV off still gives figures} -body {
    figure [noise::figures [noise_folder 0.46 0.54] $cells] nf_dsb_915_db
} -match near -result {5.75335 1e-4}

test noise-cm-4 {a missing vcm fails} -body {
    set folder [noise_folder]
    write_lines [file join $folder noise_op.txt] [list "if_cm = 0.5"]
    noise::figures $folder $cells
} -returnCodes error -match glob -result {*no vcm}

# I/Q mode

# The three-level waveform doubles the TIA term of the IF mode's
# noise-formula-1: F = 3.76 + 2e-23 / (0.8106 * 1e-20).
test noise-iq-1 {each path's TIA term counts twice what it does in the IF mode} -body {
    set figures [noise::figures [noise_folder] $cells]
    set iq [noise::iq_figures [noise_folder] $cells]
    list [format %.7f [figure $figures f1_tia]] [format %.7f [figure $iq f1_tia_iq_i]] \
        [format %.7f [figure $iq f1_tia_iq_q]] [format %.7f [figure $iq f_minus_1_iq_i]]
} -result {0.0012337 0.0024674 0.0024674 2.7624674}

test noise-iq-2 {the estimate of each path and the higher of the two} -body {
    set iq [noise::iq_figures [noise_folder] $cells]
    list [format %.5f [figure $iq nf_dsb_iq_i_915_db]] [format %.5f [figure $iq nf_dsb_iq_915_db]] \
        [format %.4f [figure $iq f1_cs_channel_iq_q]]
} -result {5.75473 5.75473 2.0000}

# R_F alone at 470 ohm behind the three-level waveform gives
# F - 1 = pi^2 R_s / (2 eta^2 R_F), twice the square wave's 0.3633.
test noise-iq-3 {R_F alone at 470 ohm gives F - 1 = 0.73 in the I/Q mode} -body {
    set folder [feedback_only_folder]
    set four_kt [expr {4 * 1.380649e-23 * 290}]
    set source [expr {sqrt($four_kt * 0.85 ** 2 / 50.0) * 10.0}]
    set feedback [expr {sqrt($four_kt / 470.0) * 1000.0}]
    foreach name {i q} tia {xtia xtia_q} {
        write_lines [file join $folder noise_rf_915_iq_$name.txt] [list "source_temp_k = 290" "onoise_rrf = $source" "onoise_spectrum = $source"]
        write_lines [file join $folder noise_if_10_iq_$name.txt] [list \
            "onoise_r.xdut.$tia.xrfp.x0.rbody = $feedback" \
            "onoise_r.xdut.$tia.xrfn.x0.rbody = $feedback" \
            "onoise_spectrum = [expr {$feedback * sqrt(2.0)}]"]
    }
    set iq [noise::iq_figures $folder $cells]
    list [format %.4f [figure $iq f_minus_1_iq_i]] [format %.4f [figure $iq f1_tia_feedback_iq_q]] \
        [format %.4f [figure $iq f1_tia_amplifier_iq_q]]
} -match glob -result {0.7266 0.7266 0.0000}

# R_F at 3 and 6 nV/rtHz and the amplifier at 1 nV/rtHz on the output, with
# 1 kohm of transimpedance, give TIA terms of 2 x 10e-24 / 0.8106e-20 and
# 2 x 37e-24 / 0.8106e-20.
test noise-iq-4 {the worse Q path is the figure} -body {
    set folder [noise_folder]
    iq_files $folder 3e-9 6e-9
    set iq [noise::iq_figures $folder $cells]
    list [format %.6f [figure $iq f1_tia_iq]] [format %.6f [figure $iq f1_tia_feedback_iq_q]] \
        [format %.4f [figure $iq nf_dsb_iq_915_db]] [format %.4f [figure $iq nf_dsb_iq_i_915_db]]
} -result {0.009129 0.008883 5.7624 5.7547}

test noise-iq-5 {the worse I path is the figure} -body {
    set folder [noise_folder]
    iq_files $folder 6e-9 3e-9
    set iq [noise::iq_figures $folder $cells]
    list [format %.6f [figure $iq f1_tia_iq]] [format %.6f [figure $iq f1_tia_feedback_iq_i]] \
        [format %.4f [figure $iq nf_dsb_iq_915_db]] [format %.4f [figure $iq nf_dsb_iq_q_915_db]]
} -result {0.009129 0.008883 5.7624 5.7547}

test noise-iq-cm-1 {the other path's common mode 60 mV above vcm gives no figure} -body {
    set folder [noise_folder]
    iq_files $folder 3e-9 3e-9 0.56
    noise::iq_figures $folder $cells
} -returnCodes error -match glob -result {*noise_op_iq_i.txt, other path: IF common mode is 60 mV from vcm*}

test noise-iq-cm-2 {an operating point without the other path's common mode fails} -body {
    set folder [noise_folder]
    write_lines [file join $folder noise_op_iq_q.txt] [list "if_cm = 0.5" "vcm = 0.5"]
    noise::iq_figures $folder $cells
} -returnCodes error -match glob -result {*noise_op_iq_q.txt: no other_cm}

test noise-iq-missing-1 {a missing Q path run fails} -body {
    set folder [noise_folder]
    file delete [file join $folder noise_if_10_iq_q.txt]
    noise::iq_figures $folder $cells
} -returnCodes error -match glob -result {*noise_if_10_iq_q.txt: no such file}

test noise-iq-garbled-1 {a garbled transimpedance fails} -body {
    set folder [noise_folder]
    file copy -force [file join $::cases garbled.txt] [file join $folder z_bb_915_iq_i.txt]
    noise::iq_figures $folder $cells
} -returnCodes error -match glob -result {*not a 'name = value' line*}

test noise-iq-deck-1 {the I/Q deck freezes lo_p for I and lo_qp for Q, both amplifiers on} -body {
    set deck [noise::iq_deck header.spice netlist.spice top.spice]
    list [regexp -line {^vlop lop_src 0 \{vdd\*\(quarter==1\)\}$} $deck] \
        [regexp -line {^vloqp loqp_src 0 \{vdd\*\(quarter==2\)\}$} $deck] \
        [regexp -line {^vlon lon_src 0 0$} $deck] [regexp -line {^vloqn loqn_src 0 0$} $deck] \
        [regexp -line {^venq en_q 0 \{dvdd\}$} $deck] [regexp -all -line {^alterparam quarter=[12]$} $deck] \
        [regexp -line {^noise v\(xdut.bb_qp, xdut.bb_qn\) vrf} $deck]
} -result {1 1 1 1 1 2 1}

# known answer through ngspice

# The bench's own source lines and its first front-end run, sensed at rf_in,
# with a 50 ohm load at the circuit temperature T in place of the mixer. The
# source is meant at 290 K, so F = 1 + T / 290 K, read by the bench's own code.
proc source_known_answer {celsius} {
    set deck [noise::deck header.spice netlist.spice "" 0]
    set source [regexp -all -inline -line {^(?:vrf|rrf) .*$} $deck]
    if {[llength $source] != 2} {
        error "the deck has no single vrf and rrf line: $source"
    }
    if {![regexp {\n(noise v\(xdut.bb_p, xdut.bb_n\) vrf lin 1 915e6 915e6 1\n.*?\ndestroy all)\n} $deck -> run]} {
        error "the deck has no 915 MHz front-end run"
    }
    set run [string map {"v(xdut.bb_p, xdut.bb_n)" "v(rf_in)"} $run]
    set folder [scratch]
    write_lines [file join $folder source.sp] [list \
        "known answer of the noise bench's source at $celsius C" ".temp $celsius" {*}$source \
        "rload rf_in 0 50" ".control" "set num_threads=1" $run ".endc" ".end"]
    set here [pwd]
    cd $folder
    set status [catch {post::ngspice source.sp source.log} message]
    cd $here
    if {$status} {
        error $message
    }
    lassign [noise::front_end [file join $folder noise_rf_915.txt] 1.0 {}] f_rf
    return [expr {$f_rf / (1.0 + ($celsius + 273.15) / 290.0)}]
}

test noise-source-1 {the source at 290 K against a load at 27 C, through ngspice, gives F = 1 + 300.15 / 290} -body {
    source_known_answer 27
} -match near -result {1.0 0.001}

test noise-source-2 {the same at -40 C gives F = 1 + 233.15 / 290} -body {
    source_known_answer -40
} -match near -result {1.0 0.001}

# nulled netlist

test noise-null-1 {every mim between cs_g and cg_s is returned to vss, nothing else moves} -body {
    set text [noise::nulled_netlist $cells]
    set lines [split $text \n]
    list [lsearch -inline -regexp $lines {^X4 }] [lsearch -inline -regexp $lines {^X5 }] \
        [lsearch -inline -regexp $lines {^C1 }] [lsearch -inline -regexp $lines {^X19 }] \
        [lsearch -inline -regexp $lines {^X6 }]
} -result [list \
    "X4 cs_g vss sky130_fd_pr__cap_mim_m3_1 w=15 l=30" \
    "X5 cs_g vss sky130_fd_pr__cap_mim_m3_1 w=15 l=30" \
    "C1 cs_g vss 2.1f" \
    "X19 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
    "X6 vb_cs cs_g vss sky130_fd_pr__res_high_po_0p69 l=9.5"]

test noise-null-2 {a mim with its top plate on cg_s is returned to vss as well} -body {
    set text [noise::nulled_netlist [string map {"X4 cs_g cg_s" "X4 cg_s cs_g"} $cells]]
    lsearch -inline -regexp [split $text \n] {^X4 }
} -result "X4 vss cs_g sky130_fd_pr__cap_mim_m3_1 w=15 l=30"

test noise-null-3 {a core without that mim fails} -body {
    noise::nulled_netlist [string map {"cs_g cg_s sky130" "cs_g cg_x sky130"} $cells]
} -returnCodes error -result {hm_core has no mim capacitor between cs_g and cg_s}

test noise-null-4 {a netlist without hm_core fails} -body {
    noise::nulled_netlist [string map {"subckt hm_core" "subckt hm_else"} $cells]
} -returnCodes error -result {no .subckt hm_core in the netlist}

# the command, with a stand-in for ngspice that writes a finished run

proc fake_ngspice {folder outputs} {
    set bin [file join $folder bin]
    file mkdir $bin
    set path [file join $bin ngspice]
    write_lines $path [list "#!/bin/sh" "cp '$outputs'/*.txt ." "echo 'Note: done'"]
    file attributes $path -permissions 0755
    return $bin
}

proc run_command {outputs} {
    set folder [scratch]
    set bin [fake_ngspice $folder $outputs]
    set run [file join $folder run]
    file mkdir $run
    write_lines [file join $folder header.spice] [list "* header"]
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $::cases noise_cells.spice]
    set status [catch {exec [info nameofexecutable] [file join $::root benches noise.tcl] 2>@1} output]
    set ::env(PATH) $path
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        unset ::env($name)
    }
    return [list $status $output]
}

test noise-command-1 {the command prints the figures of a good run} -body {
    lassign [run_command [noise_folder]] status output
    list $status [regexp -line {^nf_dsb_915_db = 5.75} $output] [regexp -line {^nf_dsb_915_nulled_db = } $output] \
        [regexp -line {^f1_r_g_433 = } $output] [regexp -line {^nf_dsb_iq_915_db = 5.75} $output] \
        [regexp -line {^note: I/Q mode: .*quad frozen in one quarter state} $output]
} -result {0 1 1 1 1 1}

test noise-command-2 {with the IF common mode 60 mV off, the command fails and prints no figure} -body {
    lassign [run_command [noise_folder 0.56]] status output
    list $status [regexp -line {=} $output] [string match "*common mode is 60 mV from vcm*" $output]
} -result {1 0 1}

test noise-command-3 {the command fails without its environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved { unset ::env($name) }
    set status [catch {exec [info nameofexecutable] [file join $root benches noise.tcl] 2>@1} output]
    foreach {name value} $saved { set ::env($name) $value }
    list $status [string match "*SIGNOFF_NETLIST is not set*" $output]
} -result {1 1}

cleanupTests
file delete -force $scratch_root
