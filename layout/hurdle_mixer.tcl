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

set ports {vdd vss rf_in lo_p lo_n if_p if_n ibias en pre}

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
# hm_tia sits over the core on its axis with the bb pins facing. hm_bleed is turned
# to face its drains down at the core, and hm_bias is mirrored so that its lines to
# the core leave on the side towards hm_tia.
set width 473.0
set height 443.5
set axis [expr {$width / 2.0}]
set ycore 13.5
set ytia 223.625
set xbleed [expr {$axis - 137.0}]
set ybleed 230.0
set xbias [expr {$axis + 195.625}]
set ybias 323.925
leaf hm_core xcore $axis $ycore
leaf hm_tia xtia $axis $ytia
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
# 6 um of metal5 over a substrate tap: the core's 3.0 mA comes in at both sides and
# hm_tia's 4.2 mA at the top, 7.5 mA in all out of the vss pin.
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

# bb_p and bb_n
set ycore_top [core 192.4]
set ytia_bottom [expr {$ytia - 1.625}]
foreach x {-6.0 6.0} {
    rect metal4 [at [expr {$x - 0.5}]] $ycore_top [at [expr {$x + 0.5}]] $ytia_bottom
}

# lo_p and lo_n, mirrored
# Lines beside the two risers keep beyond Magic's 8 um side halo, so lo_p and lo_n
# see the same neighbours; only hm_tia's controls cross lo_n, on metal2 and metal3.
set ylo 217.5
set xlo 90.0
set ytop_band [expr {$ytia + 198.125}]
set ylo_turn [expr {$ytop_band + 2.05}]
foreach side {-1 1} name {lo_p lo_n} {
    set xq [at [expr {$side * 2.0}]]
    set xv [at [expr {$side * $xlo}]]
    rect metal4 [expr {$xq - 0.5}] $ycore_top [expr {$xq + 0.5}] $ylo
    via4 [expr {$xq - 0.6}] [expr {$ylo - 0.6}] [expr {$xq + 0.6}] [expr {$ylo + 0.6}]
    rect metal5 [expr {min($xq, $xv) - 0.8}] [expr {$ylo - 1.0}] [expr {max($xq, $xv) + 0.8}] [expr {$ylo + 1.0}]
    rect metal5 [expr {$xv - 0.8}] [expr {$ylo - 1.0}] [expr {$xv + 0.8}] $ylo_turn
    via4 [expr {$xv - 0.6}] [expr {$ylo_turn - 1.4}] [expr {$xv + 0.6}] [expr {$ylo_turn - 0.2}]
    rect metal4 [expr {$xv - 0.8}] [expr {$ylo_turn - 1.4}] [expr {$xv + 0.8}] $height
    port_pin $name metal4 [expr {$xv - 0.8}] [expr {$height - 0.5}] [expr {$xv + 0.8}] $height input signal
}

# if_p and if_n
foreach x {-43.0 43.0} name {if_p if_n} {
    rect metal4 [at [expr {$x - 0.4}]] $ytop_band [at [expr {$x + 0.4}]] $height
    port_pin $name metal4 [at [expr {$x - 0.4}]] [expr {$height - 0.5}] [at [expr {$x + 0.4}]] $height output signal
}

# vdd strap, 8 um of metal5 for the macro's 7.5 mA
set yvdd1 [expr {$ytop_band + 5.75}]
set yvdd2 [expr {$yvdd1 + 8.0}]
set xvdd_west [expr {$xbleed - 4.0}]
set xvdd_east [at 191.0]
rect metal5 $xvdd_west $yvdd1 $xvdd_east $yvdd2
rect metal4 [at -30.0] [expr {$yvdd1 + 0.2}] [at -20.0] $height
via4 [at -29.6] [expr {$yvdd1 + 0.4}] [at -20.4] [expr {$yvdd2 - 0.4}]
port_pin vdd metal4 [at -30.0] [expr {$height - 0.5}] [at -20.0] $height inout power
port_pin vss metal5 [at 20.0] [expr {$height - 0.5}] [at 30.0] $height inout ground

# hm_tia vdd, 4.2 mA
rect metal4 [at -7.6] $ytop_band [at -6.8] [expr {$yvdd1 + 0.5}]
rect metal4 [at -8.4] [expr {$yvdd1 + 0.2}] [at -6.0] [expr {$yvdd2 - 0.2}]
via4 [at -8.2] [expr {$yvdd1 + 0.4}] [at -6.2] [expr {$yvdd2 - 0.4}]

# hm_tia vss, under the strap
set yring_tia [expr {$ytia + 197.5}]
foreach x {-76.0 -60.0 -15.0 15.0 36.0 62.0 76.0} {
    set xc [at $x]
    stack 1 4 [expr {$xc - 2.0}] [expr {$yring_tia - 0.2}] [expr {$xc + 2.0}] [expr {$yring_tia + 0.2}]
    rect metal4 [expr {$xc - 2.0}] [expr {$yring_tia - 0.3}] [expr {$xc + 2.0}] [expr {$height - 1.0}]
    via4 [expr {$xc - 1.8}] [expr {$height - $band + 0.6}] [expr {$xc + 1.8}] [expr {$height - 1.2}]
}

# hm_tia controls
# pre, en and vcm leave hm_tia 0.3 um apart on metal2, so each turns east above the
# one east of it.
set ycontrol [dict create pre [expr {$ytop_band + 1.05}] en [expr {$ytop_band + 2.05}] vcm [expr {$ytop_band + 3.05}]]
set xcontrol {pre 47.7 en 46.3 vcm 45.6}
set xbias_pin [dict create vcm [bias 10.2] ib_tia [bias 7.8] vdd [bias 6.2]]
foreach net {pre en vcm} {
    set x [at [dict get $xcontrol $net]]
    set y [dict get $ycontrol $net]
    rect metal2 [expr {$x - 0.2}] $ytop_band [expr {$x + 0.2}] [expr {$y + 0.2}]
}
set yib [expr {$ytop_band + 4.15}]
rect metal4 [at -3.9] $ytop_band [at -3.1] [expr {$yib + 0.4}]
stack 3 4 [at -3.7] [expr {$yib - 0.2}] [at -3.3] [expr {$yib + 0.2}]
rect metal3 [at -3.8] [expr {$yib - 0.3}] [dict get $xbias_pin ib_tia] [expr {$yib + 0.3}]

# hm_bias top pins
set x [dict get $xbias_pin vcm]
set y [dict get $ycontrol vcm]
rect metal2 [at 45.4] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect metal3 [expr {$x - 0.2}] [expr {$ytop_band - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.2}]
stack 2 3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
set x [dict get $xbias_pin ib_tia]
rect metal3 [expr {$x - 0.2}] [expr {$ytop_band - 0.4}] [expr {$x + 0.2}] [expr {$yib + 0.3}]
set x [dict get $xbias_pin vdd]
rect metal3 [expr {$x - 0.2}] [expr {$ytop_band - 0.4}] [expr {$x + 0.2}] [expr {$yvdd1 + 1.0}]
stack 3 4 [expr {$x - 0.5}] [expr {$yvdd1 + 0.3}] [expr {$x + 0.5}] [expr {$yvdd1 + 1.3}]
via4 [expr {$x - 0.6}] [expr {$yvdd1 + 0.3}] [expr {$x + 0.6}] [expr {$yvdd1 + 1.5}]

# ibias, en and pre
set xbias_east [bias -0.225]
set ybias_pin {ibias 81.0 en 78.0 pre 21.58}
set xriser {en 206.0 pre 203.0}
foreach net {ibias en pre} {
    set y [expr {$ybias + [dict get $ybias_pin $net]}]
    rect metal4 $xbias_east [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    port_pin $net metal4 [expr {$width - 0.5}] [expr {$y - 0.3}] $width [expr {$y + 0.3}] input signal
    if {$net eq "ibias"} continue
    set x [at [dict get $xriser $net]]
    set yc [dict get $ycontrol $net]
    stack 3 4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$yc + 0.3}]
    stack 2 3 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
    set xt [at [dict get $xcontrol $net]]
    rect metal2 [expr {$xt - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.3}] [expr {$yc + 0.2}]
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
set ydrain 218.0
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
set strip {vdd {101.5 1.5} vb_cg {105.8 0.8} vb_cs {109.0 0.8} csr {112.2 0.8}}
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
set yrd 214.7
set yvb 213.3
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
set ymid [expr {($ycore_top + $ytia_bottom) / 2.0}]
pin bb_p metal4 [at -6.5] $ymid [at -5.5] [expr {$ymid + 0.5}]
pin bb_n metal4 [at 5.5] $ymid [at 6.5] [expr {$ymid + 0.5}]
foreach net {cg_d cs_d} x [list $xcg $xcs] {
    pin $net metal4 [expr {$x - 1.0}] [expr {$ydrain + 1.0}] [expr {$x + 1.0}] [expr {$ydrain + 1.5}]
}
foreach net {vb_cg vb_cs csr} {
    lassign [dict get $channel $net] y1 y2
    set xi [at [dict get $inner $net]]
    pin $net metal4 [expr {$xi - 0.6}] [core $y1] $xi [core $y2]
}
set y [dict get $ycontrol vcm]
pin vcm metal2 [at 50.0] [expr {$y - 0.2}] [at 50.4] [expr {$y + 0.2}]
pin ib_tia metal3 [at 10.0] [expr {$yib - 0.3}] [at 10.4] [expr {$yib + 0.3}]
pin rd metal3 [expr {$xbleed + 40.0}] [expr {$yrd - 0.3}] [expr {$xbleed + 40.4}] [expr {$yrd + 0.3}]
pin vb_bleed metal2 [expr {$xbleed + 40.0}] [expr {$yvb - 0.3}] [expr {$xbleed + 40.4}] [expr {$yvb + 0.3}]

# The gds is written before the drc run. Written after it, the res_high_po cells
# lose their rpm layer and extract as res_generic_po.
gds write hurdle_mixer.gds
drc_report
lef write hurdle_mixer -hide
quit -noprompt
