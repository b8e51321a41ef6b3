drc off
snap internal

# leaves from their saved cells
foreach leaf {hm_core hm_tia hm_bias hm_bleed} {
    addpath ../$leaf
}
load hurdle_mixer
cellname delete (UNNAMED)
box 0 0 0 0

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

set ports {vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q}

proc leaf {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# via4 with its metal5 enclosure
proc via4 {x1 y1 x2 y2} {
    rect via4 $x1 $y1 $x2 $y2
    rect metal5 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

proc port_pin {name layer x1 y1 x2 y2 class use} {
    global ports
    pin $name $layer $x1 $y1 $x2 $y2 [expr {[lsearch $ports $name] + 1}]
    port class $class
    port use $use
}

# floorplan
# The two hm_tia sit over the core side by side, I west and Q east of the core's
# axis, so that each bb pair leaves the quad towards its own amplifier and the
# four lo lines come straight down the gap between them. hm_bleed is turned to
# face its drains down at the core west of the I amplifier, and hm_bias is
# mirrored east of the Q amplifier so that its lines to the core leave on the
# side towards the amplifiers.
set axis 297.0
set tia_offset 95.125
set ycore 13.5
set ytia 231.25
set xtia [expr {$axis - $tia_offset}]
set xtia_q [expr {$axis + $tia_offset}]
set xbleed [expr {$axis - 224.75}]
set ybleed 237.625
set xbias [expr {$xtia_q + 195.625}]
set ytop_band [expr {$ytia + 198.125}]
set ybias [expr {$ytop_band - 100.425}]
set width [expr {$xbias + 19.25}]
set yvdd1 [expr {$ytop_band + 6.5}]
set yvdd2 [expr {$yvdd1 + 12.0}]
set height [expr {$yvdd2 + 7.75}]
leaf hm_core xcore $axis $ycore
leaf hm_tia xtia $xtia $ytia
leaf hm_tia xtia_q $xtia_q $ytia
leaf hm_bleed xbleed $xbleed $ybleed 180
leaf hm_bias xbias $xbias $ybias h

proc core {y} {
    global ycore
    return [expr {$ycore + $y}]
}
proc at {dx} {
    global axis
    return [expr {$axis + $dx}]
}
proc bias {x} {
    global xbias
    return [expr {$xbias - $x}]
}

# vss ring
# 6 um of metal5 over a substrate tap: the core's 3.0 mA comes in at both sides
# and each hm_tia's 4.15 mA at the top on its own side of the vss pin, so no
# stretch of the band carries more than about 5.7 mA.
set band 6.0
set inset 3.0
set xl $inset
set xr [expr {$width - $inset}]
set yb $inset
set yt [expr {$height - $inset}]
foreach {layer g} {psd 0.5 psc 0.2 li 0.4 mcon 0.2 metal1 0.4} {
    rect $layer [expr {$xl - $g}] [expr {$yb - $g}] [expr {$xr + $g}] [expr {$yb + $g}]
    rect $layer [expr {$xl - $g}] [expr {$yt - $g}] [expr {$xr + $g}] [expr {$yt + $g}]
    rect $layer [expr {$xl - $g}] [expr {$yb - $g}] [expr {$xl + $g}] [expr {$yt + $g}]
    rect $layer [expr {$xr - $g}] [expr {$yb - $g}] [expr {$xr + $g}] [expr {$yt + $g}]
}
rect metal5 0 0 $width $band
rect metal5 0 [expr {$height - $band}] $width $height
rect metal5 0 0 $band $height
rect metal5 [expr {$width - $band}] 0 $width $height

# ring taps, clear of the pins
proc tie_across {x y} {
    stack 1 4 [expr {$x - 1.5}] [expr {$y - 0.2}] [expr {$x + 1.5}] [expr {$y + 0.2}]
    via4 [expr {$x - 1.5}] [expr {$y - 0.6}] [expr {$x + 1.5}] [expr {$y + 0.6}]
}
proc tie_along {x y} {
    stack 1 4 [expr {$x - 0.2}] [expr {$y - 1.5}] [expr {$x + 0.2}] [expr {$y + 1.5}]
    via4 [expr {$x - 0.6}] [expr {$y - 1.5}] [expr {$x + 0.6}] [expr {$y + 1.5}]
}
foreach x [list 8.0 [at -150.0] [at 150.0] [expr {$width - 8.0}]] {
    tie_across $x $yb
    tie_across $x $yt
}
foreach y {60.0 220.0 300.0} {
    tie_along $xl $y
    tie_along $xr $y
}

# core vss bar to the ring
foreach {x1 x2} [list 0.5 [at -228.0] [at 228.0] [expr {$width - 0.5}]] {
    rect metal3 $x1 [core 107.0] $x2 [core 109.0]
}
foreach x [list $inset [expr {$width - $inset}]] {
    stack 3 4 [expr {$x - 2.0}] [core 107.3] [expr {$x + 2.0}] [core 108.7]
    via4 [expr {$x - 1.8}] [core 107.4] [expr {$x + 1.8}] [core 108.6]
}

# rf_in to the south edge
rect metal3 [at -2.0] 0 [at 2.0] [core 5.8]
port_pin rf_in metal3 [at -2.0] 0 [at 2.0] 0.5 input signal

# bb pairs, each to its own amplifier
# Every line rises from its quad entry, turns outwards and rises again into its
# amplifier's pin. The entries lie 12 um apart like the pins, and each pair's
# inner line turns above its outer one. The outer line steps up to the inner
# one's level between the two pins, so both lines have one length and the same
# last rise into hm_tia, which costs more for each um than the rest of the route.
set yentry [core 198.0]
set ytia_bottom [expr {$ytia - 1.625}]
set yturn_outer [expr {$yentry + 12.625}]
set yturn_inner [expr {$yturn_outer + 1.5}]
foreach net {bb_p bb_n bb_qp bb_qn} entry {-20.0 -8.0 8.0 20.0} target [list \
        [expr {$xtia - 6.0}] [expr {$xtia + 6.0}] [expr {$xtia_q - 6.0}] [expr {$xtia_q + 6.0}]] {
    set x [at $entry]
    if {$net in {bb_n bb_qp}} {
        set y $yturn_inner
        set xstep $target
    } else {
        set y $yturn_outer
        set xstep [expr {$target + ($x > $target ? 6.0 : -6.0)}]
    }
    rect metal4 [expr {$x - 0.5}] $yentry [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal4 [expr {min($x, $xstep) - 0.5}] [expr {$y - 0.5}] [expr {max($x, $xstep) + 0.5}] [expr {$y + 0.5}]
    rect metal4 [expr {$xstep - 0.5}] [expr {$y - 0.5}] [expr {$xstep + 0.5}] [expr {$yturn_inner + 0.5}]
    rect metal4 [expr {min($xstep, $target) - 0.5}] [expr {$yturn_inner - 0.5}] [expr {max($xstep, $target) + 0.5}] [expr {$yturn_inner + 0.5}]
    rect metal4 [expr {$target - 0.5}] [expr {$yturn_inner - 0.5}] [expr {$target + 0.5}] $ytia_bottom
}

# lo lines straight up the gap between the amplifiers
# All four cross the same lines on the way, so they differ only in their neighbours.
foreach net {lo_p lo_n lo_qp lo_qn} entry {-4.5 -1.5 1.5 4.5} {
    set x [at $entry]
    rect metal4 [expr {$x - 0.5}] $yentry [expr {$x + 0.5}] $height
    port_pin $net metal4 [expr {$x - 0.5}] [expr {$height - 0.5}] [expr {$x + 0.5}] $height input signal
}

# if pairs
foreach center [list $xtia $xtia_q] names {{if_p if_n} {if_qp if_qn}} {
    foreach x {-43.0 43.0} name $names {
        set xc [expr {$center + $x}]
        rect metal4 [expr {$xc - 0.4}] $ytop_band [expr {$xc + 0.4}] $height
        port_pin $name metal4 [expr {$xc - 0.4}] [expr {$height - 0.5}] [expr {$xc + 0.4}] $height output signal
    }
}

# vdd strap, 12 um of metal5 for the macro's 11.5 mA with both amplifiers on
set xvdd_west [expr {$xbleed - 4.0}]
set xvdd_east [expr {[bias 6.2] + 1.0}]
rect metal5 $xvdd_west $yvdd1 $xvdd_east $yvdd2
rect metal4 [at -26.0] [expr {$yvdd1 + 0.2}] [at -14.0] $height
via4 [at -25.6] [expr {$yvdd1 + 0.4}] [at -14.4] [expr {$yvdd2 - 0.4}]
port_pin vdd metal4 [at -26.0] [expr {$height - 0.5}] [at -14.0] $height inout power
port_pin vss metal5 [at 14.0] [expr {$height - 0.5}] [at 26.0] $height inout ground

# each hm_tia's vdd, 4.15 mA, and its vss under the strap
set yring_tia [expr {$ytia + 197.5}]
foreach center [list $xtia $xtia_q] {
    rect metal4 [expr {$center - 7.6}] $ytop_band [expr {$center - 6.8}] [expr {$yvdd1 + 0.5}]
    rect metal4 [expr {$center - 8.4}] [expr {$yvdd1 + 0.2}] [expr {$center - 6.0}] [expr {$yvdd2 - 0.2}]
    via4 [expr {$center - 8.2}] [expr {$yvdd1 + 0.4}] [expr {$center - 6.2}] [expr {$yvdd2 - 0.4}]
    foreach x {-76.0 -60.0 -15.0 15.0 36.0 60.0} {
        set xc [expr {$center + $x}]
        stack 1 4 [expr {$xc - 2.0}] [expr {$yring_tia - 0.2}] [expr {$xc + 2.0}] [expr {$yring_tia + 0.2}]
        rect metal4 [expr {$xc - 2.0}] [expr {$yring_tia - 0.3}] [expr {$xc + 2.0}] [expr {$height - 1.0}]
        via4 [expr {$xc - 1.8}] [expr {$height - $band + 0.6}] [expr {$xc + 1.8}] [expr {$height - 1.2}]
    }
}

# control tracks on metal3 above the amplifiers, the stubs that join them on metal2
# A track that ends further east lies higher, so no riser from hm_bias or from the
# pins crosses another track.
set ytrack [dict create \
    ib_tia_q [expr {$ytop_band + 1.0}] vcm [expr {$ytop_band + 1.8}] ib_tia [expr {$ytop_band + 2.6}] \
    en_q [expr {$ytop_band + 3.4}] en [expr {$ytop_band + 4.2}] pre [expr {$ytop_band + 5.0}]]
set xriser [dict create en_q [bias -5.0] en [bias -8.0] pre [bias -11.0]]
set xbias_pin [dict create ib_tia_q [bias 17.4] vcm [bias 10.2] ib_tia [bias 7.8] vdd [bias 6.2]]
set stubs [dict create \
    vcm [list [expr {$xtia + 45.6}] [expr {$xtia_q + 45.6}]] \
    en [list [expr {$xtia + 46.3}]] en_q [list [expr {$xtia_q + 46.3}]] \
    pre [list [expr {$xtia + 47.7}] [expr {$xtia_q + 47.7}]]]
dict for {net xs} $stubs {
    set y [dict get $ytrack $net]
    foreach x $xs {
        rect metal2 [expr {$x - 0.2}] $ytop_band [expr {$x + 0.2}] [expr {$y + 0.2}]
        stack 2 3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}
foreach net {ib_tia ib_tia_q} center [list $xtia $xtia_q] {
    set x [expr {$center - 3.5}]
    set y [dict get $ytrack $net]
    rect metal4 [expr {$x - 0.4}] $ytop_band [expr {$x + 0.4}] [expr {$y + 0.4}]
    stack 3 4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
dict for {net y} $ytrack {
    set west [expr {$net in {ib_tia_q en_q} ? $xtia_q : $xtia}]
    set west [expr {$west + ([string match ib_* $net] ? -3.8 : 45.4)}]
    if {[dict exists $xbias_pin $net]} {
        set east [dict get $xbias_pin $net]
        rect metal3 [expr {$east - 0.2}] [expr {$ytop_band - 0.4}] [expr {$east + 0.2}] [expr {$y + 0.2}]
    } else {
        set east [dict get $xriser $net]
    }
    rect metal3 $west [expr {$y - 0.2}] [expr {$east + 0.2}] [expr {$y + 0.2}]
}

# hm_bias vdd up to the strap
set x [dict get $xbias_pin vdd]
rect metal3 [expr {$x - 0.2}] [expr {$ytop_band - 0.4}] [expr {$x + 0.2}] [expr {$ytop_band + 0.3}]
stack 3 4 [expr {$x - 0.5}] [expr {$ytop_band - 0.1}] [expr {$x + 0.5}] [expr {$ytop_band + 0.5}]
via4 [expr {$x - 0.6}] [expr {$ytop_band - 0.1}] [expr {$x + 0.6}] [expr {$ytop_band + 1.1}]
rect metal5 [expr {$x - 0.8}] [expr {$ytop_band - 0.3}] [expr {$x + 0.8}] $yvdd2

# ibias, en, pre and en_q
set xbias_east [bias -0.225]
set ybias_pin {ibias 81.0 en 78.0 pre 21.58 en_q 84.0}
foreach net {ibias en pre en_q} {
    set y [expr {$ybias + [dict get $ybias_pin $net]}]
    rect metal4 $xbias_east [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    port_pin $net metal4 [expr {$width - 0.5}] [expr {$y - 0.3}] $width [expr {$y + 0.3}] input signal
    if {$net eq "ibias"} continue
    set x [dict get $xriser $net]
    set yc [dict get $ytrack $net]
    stack 3 4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$yc + 0.2}]
}

# hm_bias vss
set y [expr {$ybias + 41.0}]
rect metal1 [bias 0.4] [expr {$y - 1.0}] $xr [expr {$y + 1.0}]

# hm_bleed vdd, 0.8 mA
set yrail [expr {$ybleed + 29.25}]
stack 3 4 [expr {$xbleed - 3.8}] [expr {$yrail - 1.35}] [expr {$xbleed + 3.8}] [expr {$yrail + 1.35}]
via4 [expr {$xbleed - 3.6}] [expr {$yrail - 1.2}] [expr {$xbleed + 3.6}] [expr {$yrail + 1.2}]
rect metal5 [expr {$xbleed - 4.0}] [expr {$yrail - 1.45}] [expr {$xbleed + 4.0}] $yvdd2

# channel under the output coupling arrays
# Lines come down over the arrays on metal5 and run along the free band beneath them
# to the core's inner pins, each below those whose pin lies west of its own, so no
# two cross on one metal.

# hm_bleed drains
set xcg [expr {$xbleed + 2.0}]
set xcs [expr {$xbleed - 2.0}]
set ydrain [expr {$ytia_bottom - 4.0}]
foreach x [list $xcg $xcs] {
    rect metal4 [expr {$x - 1.0}] [expr {$ydrain - 0.6}] [expr {$x + 1.0}] [expr {$ybleed - 7.5}]
    via4 [expr {$x - 0.6}] [expr {$ydrain - 0.6}] [expr {$x + 0.6}] [expr {$ydrain + 0.6}]
}
rect metal5 [expr {$xcs - 1.0}] [core 131.3] [expr {$xcs + 1.0}] [expr {$ydrain + 0.8}]
rect metal5 [expr {$xcs - 1.0}] [core 131.3] [at 2.0] [core 133.3]
rect metal5 [at 0.2] [core 131.3] [at 2.0] [core 140.8]
via4 [at 0.4] [core 139.4] [at 1.6] [core 140.6]
rect metal5 [expr {$xcg - 1.0}] [core 137.2] [expr {$xcg + 1.0}] [expr {$ydrain + 0.8}]
via4 [expr {$xcg - 0.6}] [core 137.4] [expr {$xcg + 0.6}] [core 138.6]
rect metal4 [expr {$xcg - 1.0}] [core 137.0] [at -12.0] [core 139.0]

# hm_bias lines and core vdd, 2.2 mA
set strip [dict create vdd [list [expr {$tia_offset + 101.5}] 1.5] vb_cg [list [expr {$tia_offset + 105.8}] 0.8] \
    vb_cs [list [expr {$tia_offset + 109.0}] 0.8] csr [list [expr {$tia_offset + 112.2}] 0.8]]
set channel {vb_cg {130.7 132.3} vb_cs {133.1 134.7} vdd {135.5 138.0} csr {138.8 140.4}}
set inner {vb_cg 50.0 vb_cs 27.0 vdd 19.1 csr 16.74}
set ybias_west {vb_cg 70.0 vb_cs 60.0 csr 52.0}
dict for {net column} $strip {
    lassign $column xs half
    set x [at $xs]
    lassign [dict get $channel $net] y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set xi [at [dict get $inner $net]]
    rect metal4 [expr {$xi - 0.6}] [core $y1] [expr {$x + 0.8}] [core $y2]
    via4 [expr {$x - 0.6}] [core [expr {$ym - 0.6}]] [expr {$x + 0.6}] [core [expr {$ym + 0.6}]]
    if {$net eq "vdd"} {
        rect metal5 [expr {$x - $half}] [core [expr {$ym - 0.8}]] [expr {$x + $half}] $yvdd2
        continue
    }
    set y [expr {$ybias + [dict get $ybias_west $net]}]
    rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [bias 77.225] [expr {$y + 0.6}]
    via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect metal5 [expr {$x - $half}] [core [expr {$ym - 0.8}]] [expr {$x + $half}] [expr {$y + 0.8}]
}

# core inner pins
rect metal4 [at 50.0] [core 129.5] [at 52.0] [core 132.3]
stack 1 4 [at 26.8] [core 98.5] [at 27.2] [core 99.8]
rect metal4 [at 26.4] [core 98.4] [at 27.6] [core 134.7]
stack 2 4 [at 18.5] [core 135.5] [at 19.7] [core 136.6]
rect metal3 [at 16.5] [core 123.0] [at 16.98] [core 140.2]
stack 3 4 [at 16.54] [core 139.1] [at 16.94] [core 140.1]

# rd and vb_bleed
set yrd [expr {$yentry + 7.6}]
set yvb [expr {$yentry + 6.2}]
set xrd_bias [bias 70.0]
set xvb_bias [bias 16.6]
set ybias_bottom [expr {$ybias - 0.225}]
rect metal3 [expr {$xrd_bias - 0.3}] [expr {$yrd - 0.3}] [expr {$xrd_bias + 0.3}] $ybias_bottom
rect metal3 [expr {$xbleed + 36.0}] [expr {$yrd - 0.3}] [expr {$xrd_bias + 0.3}] [expr {$yrd + 0.3}]
rect metal3 [expr {$xbleed + 36.0}] [expr {$yrd - 0.3}] [expr {$xbleed + 36.6}] [expr {$ybleed - 3.85}]
rect metal3 [expr {$xbleed + 32.5}] [expr {$ybleed - 4.65}] [expr {$xbleed + 36.6}] [expr {$ybleed - 3.85}]
rect metal3 [expr {$xvb_bias - 0.3}] [expr {$yvb - 0.3}] [expr {$xvb_bias + 0.3}] $ybias_bottom
stack 2 3 [expr {$xvb_bias - 0.15}] [expr {$yvb - 0.15}] [expr {$xvb_bias + 0.15}] [expr {$yvb + 0.15}]
rect metal2 [expr {$xbleed + 34.2}] [expr {$yvb - 0.3}] [expr {$xvb_bias + 0.3}] [expr {$yvb + 0.3}]
rect metal2 [expr {$xbleed + 34.2}] [expr {$yvb - 0.3}] [expr {$xbleed + 34.8}] [expr {$ybleed - 5.2}]
stack 1 2 [expr {$xbleed + 34.37}] [expr {$ybleed - 5.55}] [expr {$xbleed + 34.63}] [expr {$ybleed - 5.25}]
rect metal1 [expr {$xbleed + 32.5}] [expr {$ybleed - 5.6}] [expr {$xbleed + 34.8}] [expr {$ybleed - 5.2}]

# inner nets named for the benches
foreach net {bb_p bb_n bb_qp bb_qn} entry {-20.0 -8.0 8.0 20.0} {
    set x [at $entry]
    pin $net metal4 [expr {$x - 0.5}] [expr {$yentry + 3.0}] [expr {$x + 0.5}] [expr {$yentry + 3.5}]
}
foreach net {cg_d cs_d} x [list $xcg $xcs] {
    pin $net metal4 [expr {$x - 1.0}] [expr {$ydrain + 1.0}] [expr {$x + 1.0}] [expr {$ydrain + 1.5}]
}
foreach net {vb_cg vb_cs csr} {
    lassign [dict get $channel $net] y1 y2
    set xi [at [dict get $inner $net]]
    pin $net metal4 [expr {$xi - 0.6}] [core $y1] $xi [core $y2]
}
foreach net {vcm ib_tia ib_tia_q} x [list [at 60.0] [at 20.0] [expr {$xtia_q + 20.0}]] {
    set y [dict get $ytrack $net]
    pin $net metal3 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
}
pin rd metal3 [expr {$xbleed + 40.0}] [expr {$yrd - 0.3}] [expr {$xbleed + 40.4}] [expr {$yrd + 0.3}]
pin vb_bleed metal2 [expr {$xbleed + 40.0}] [expr {$yvb - 0.3}] [expr {$xbleed + 40.4}] [expr {$yvb + 0.3}]

# The gds is written before the drc run. Written after it, the res_high_po cells
# lose their rpm layer and extract as res_generic_po.
gds write hurdle_mixer.gds
drc_report
lef write hurdle_mixer -hide
quit -noprompt
