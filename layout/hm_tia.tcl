drc off
snap internal
load hm_tia
cellname delete (UNNAMED)
box 0 0 0 0

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

# A mosfet unit: every source column is joined on metal2 over the source half and every
# drain column over the other half, and the gates are strapped on metal1 past the
# source end. flip puts the sources in the upper half; parity picks the source columns.
proc unit {model name x y w l nf {flip 0} {parity 0}} {
    place sky130_fd_pr__$model $name $x $y [list w $w l $l nf $nf guard 0]
    set pitch [expr {$l + 0.29}]
    set hw [expr {$w / 2.0}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set low [list [expr {$y - $hw + 0.1}] [expr {$y - 0.15}]]
    set high [list [expr {$y + 0.15}] [expr {$y + $hw - 0.1}]]
    if {$flip} {
        set source $high
        set drain $low
        set strap [list [expr {$y + $hw + 0.16}] [expr {$y + $hw + 0.6}]]
    } else {
        set source $low
        set drain $high
        set strap [list [expr {$y - $hw - 0.6}] [expr {$y - $hw - 0.16}]]
    }

    set sources {}
    set drains {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [expr {$x0 + $j * $pitch}]
        rect metal1 [expr {$xj - 0.13}] [expr {$y - $hw}] [expr {$xj + 0.13}] [expr {$y + $hw}]
        if {$j % 2 == $parity} {
            lappend sources $xj
            set half $source
        } else {
            lappend drains $xj
            set half $drain
        }
        lassign $half ya yb
        if {$ya > $y} {
            rect via1 [expr {$xj - 0.13}] [expr {$ya + 0.05}] [expr {$xj + 0.13}] [expr {$yb - 0.1}]
        } else {
            rect via1 [expr {$xj - 0.13}] [expr {$ya + 0.1}] [expr {$xj + 0.13}] [expr {$yb - 0.05}]
        }
    }
    set sx [list [expr {$x0 - 0.13}] [expr {$xn + 0.13}]]
    set dx $sx
    rect metal2 [lindex $sx 0] [lindex $source 0] [lindex $sx 1] [lindex $source 1]
    rect metal2 [lindex $dx 0] [lindex $drain 0] [lindex $dx 1] [lindex $drain 1]

    set gx [list [expr {$x0 - 0.2}] [expr {$xn + 0.2}]]
    rect metal1 [lindex $gx 0] [lindex $strap 0] [lindex $gx 1] [lindex $strap 1]
    return [dict create x $x y $y hw $hw x0 $x0 xn $xn sx $sx dx $dx \
        source $source drain $drain strap $strap gx $gx]
}

# gate strap to a metal3 track at yt, on a metal2 stub
proc gate {u x yt} {
    lassign [dict get $u strap] ya yb
    rect via1 [expr {$x - 0.15}] [expr {$ya + 0.09}] [expr {$x + 0.15}] [expr {$yb - 0.09}]
    if {$ya > [dict get $u y]} {
        set ya [expr {$ya + 0.04}]
    } else {
        set yb [expr {$yb - 0.04}]
    }
    rect metal2 [expr {$x - 0.25}] [expr {min($ya, $yt - 0.24)}] [expr {$x + 0.25}] [expr {max($yb, $yt + 0.24)}]
    stack 2 3 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
}

# drain plate to the metal3 track over it
proc drain_via {u ya yb} {
    lassign [dict get $u dx] xa xb
    lassign [dict get $u drain] da db
    rect via2 [expr {$xa + 0.1}] [expr {max($ya, $da) + 0.1}] [expr {$xb - 0.1}] [expr {min($yb, $db) - 0.1}]
}

# drain plate out to yt on a metal2 stub
proc spout {u x yt} {
    lassign [dict get $u drain] da db
    rect metal2 [expr {$x - 0.25}] [expr {min($da, $yt - 0.24)}] [expr {$x + 0.25}] [expr {max($db, $yt + 0.24)}]
    stack 2 3 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
}

proc track {x1 x2 y {half 0.4}} {
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# metal4 riser joined to metal3 at each level in ys
proc riser {x y1 y2 ys} {
    rect metal4 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    foreach y $ys {
        stack 3 4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# single-finger switch with its diffusion from ybase up, gate contact below only
# Returns its terminals on metal2: source on the side of hand (-1 left, 1 right), gate
# below, drain above.
proc single {model name x ybase w {hand -1}} {
    set pmos [string match p* $model]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    place sky130_fd_pr__$model $name $x [expr {$ybase + $w / 2.0 - $shift}] \
        [list w $w l 0.15 nf 1 guard 0 topc 0]
    set pad [expr {$pmos ? 0.435 : 0.39}]
    set xs [expr {$x + 0.22 * $hand}]
    set xd [expr {$x - 0.22 * $hand}]
    set ytop [expr {$ybase + max($w, 1.0)}]

    rect metal1 [expr {$x - 0.145}] [expr {$ybase - $pad - 0.5}] [expr {$x + 0.145}] [expr {$ybase - $pad + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$ybase - $pad - 0.45}] [expr {$x + 0.13}] [expr {$ybase - $pad - 0.19}]
    rect metal2 [expr {$x - 0.2}] [expr {$ybase - $pad - 0.52}] [expr {$x + 0.2}] [expr {$ybase - $pad - 0.12}]

    rect metal1 [expr {$xs - 0.13}] $ybase [expr {$xs + 0.13}] [expr {$ybase + $w}]
    rect via1 [expr {$xs - 0.13}] [expr {$ybase + 0.12}] [expr {$xs + 0.13}] [expr {$ybase + 0.38}]
    rect metal2 [expr {min($xs - 0.13, $xs + 0.9 * $hand)}] [expr {$ybase + 0.05}] [expr {max($xs + 0.13, $xs + 0.9 * $hand)}] [expr {$ybase + 0.45}]

    rect metal1 [expr {$xd - 0.13}] $ybase [expr {$xd + 0.13}] [expr {$ytop + 0.62}]
    rect via1 [expr {$xd - 0.13}] [expr {$ytop + 0.3}] [expr {$xd + 0.13}] [expr {$ytop + 0.56}]
    rect metal2 [expr {$xd - 0.2}] [expr {$ytop + 0.23}] [expr {$xd + 0.2}] [expr {$ytop + 0.63}]

    return [dict create s [list [expr {$xs + 0.6 * $hand}] [expr {$ybase + 0.25}]] \
        g [list $x [expr {$ybase - $pad - 0.32}]] \
        d [list $xd [expr {$ytop + 0.43}]]]
}

# metal2 point to the metal3 track at yt straight above or below it
proc to_track {point yt} {
    lassign $point x y
    rect metal2 [expr {$x - 0.2}] [expr {min($y, $yt)}] [expr {$x + 0.2}] [expr {max($y, $yt)}]
    stack 2 3 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
}

# tap column, n in a well or p in the substrate, with metal1 on top
proc tap {kind x y1 y2} {
    set layers [expr {$kind eq "n" ? {nsd 0.3 nsc 0.1} : {psd 0.3 psc 0.1}}]
    foreach {layer g} [concat $layers {li 0.2 mcon 0.1 metal1 0.2}] {
        rect $layer [expr {$x - $g}] [expr {$y1 - $g}] [expr {$x + $g}] [expr {$y2 + $g}]
    }
}

# metal2 source bar down onto a tap column's metal1
proc tie {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# resistor columns a and b and the inner edge of the capacitor plates, each side
set xcol_a 49.0
set xcol_b 54.7
set xplate 59.5

# finger widths of the output-source and tail rows, which set the cell's height
# Wide fingers keep the extracted cell's device count, and so the benches' run time, down.
set wsource 13.0
set wtail 12.5

# vss ring round the cell, drawn first: tap contacts painted later would take the
# metal2 out of vias already stacked on it
set xring 86.0
set yring -1.0
set ytop_ring [expr {181.0 + ($wsource - 5.0) + ($wtail - 4.0)}]
set yedge_low [expr {$yring - 0.625}]
set yedge_high [expr {$ytop_ring + 0.625}]
foreach {layer g} {psd 0.5 psc 0.2 li 0.4 mcon 0.2 metal1 0.4} {
    rect $layer [expr {-$xring - $g}] [expr {$yring - $g}] [expr {$xring + $g}] [expr {$yring + $g}]
    rect $layer [expr {-$xring - $g}] [expr {$ytop_ring - $g}] [expr {$xring + $g}] [expr {$ytop_ring + $g}]
    rect $layer [expr {-$xring - $g}] [expr {$yring - $g}] [expr {-$xring + $g}] [expr {$ytop_ring + $g}]
    rect $layer [expr {$xring - $g}] [expr {$yring - $g}] [expr {$xring + $g}] [expr {$ytop_ring + $g}]
}

# input pair, 2d cross
# XMIP1 XMIN1 above, XMIN2 XMIP2 below, the lower row flipped so that both rows
# face the gate tracks between them.
set pair {w 25 l 0.75 nf 32}
set xpair 17.9
set yl 52.0
set yu [expr {$yl + 30.6}]
set ybbn [expr {$yl + 14.3}]
set ybbp [expr {$yl + 15.9}]

set ul [unit pfet_01v8_lvt XMIP1 -$xpair $yu 25 0.75 32]
set ur [unit pfet_01v8_lvt XMIN1 $xpair $yu 25 0.75 32]
set ll [unit pfet_01v8_lvt XMIN2 -$xpair $yl 25 0.75 32 1]
set lr [unit pfet_01v8_lvt XMIP2 $xpair $yl 25 0.75 32 1]

# gate tracks
track -26.5 26.5 $ybbn
track -26.5 26.5 $ybbp
foreach dx {-8 8} {
    gate $ul [expr {-$xpair + $dx}] $ybbp
    gate $lr [expr {$xpair + $dx / 2}] $ybbp
    gate $ur [expr {$xpair + $dx}] $ybbn
    gate $ll [expr {-$xpair + $dx / 2}] $ybbn
}

# drain tracks, gp to the left riser and gn to the right one
set xgp -39.2
set xgn 39.2
set ygpl [expr {$yl - 3.0}]
set ygnl [expr {$yl - 3.0}]
set ygpu [expr {$yu + 3.0}]
set ygnu [expr {$yu + 7.0}]
track [expr {-$xcol_b - 0.3}] -0.6 $ygpl 1.0
track 0.6 [expr {$xcol_b + 0.3}] $ygnl 1.0
track $xgp 35.0 $ygpu 1.0
track -35.0 $xgn $ygnu 1.0
drain_via $ll [expr {$ygpl - 1.0}] [expr {$ygpl + 1.0}]
drain_via $lr [expr {$ygnl - 1.0}] [expr {$ygnl + 1.0}]
drain_via $ur [expr {$ygpu - 1.0}] [expr {$ygpu + 1.0}]
drain_via $ul [expr {$ygnu - 1.0}] [expr {$ygnu + 1.0}]

# tail: source bars across both rows, taps at the ends and on the axis
set xtap 36.6
foreach u [list $ul $ll] {
    lassign [dict get $u source] ya yb
    rect metal2 -41.5 $ya 41.5 $yb
    foreach x [list -$xtap 0 $xtap] {
        tie $x [expr {$ya + 0.1}] [expr {$yb - 0.1}]
    }
}
foreach x [list -$xtap 0 $xtap] {
    tap n $x [expr {$yl - 13.6}] [expr {$yu + 13.6}]
}
# well ties along both rows and between them, for the latch-up distance
foreach y [list [expr {$yl - 13.6}] [expr {($ybbn + $ybbp) / 2.0}] [expr {$yu + 13.6}]] {
    foreach {layer g} {nsd 0.3 nsc 0.1 li 0.2} {
        rect $layer [expr {-$xtap - $g}] [expr {$y - $g}] [expr {$xtap + $g}] [expr {$y + $g}]
    }
}
rect nwell [expr {-$xtap - 0.8}] [expr {$yl - 14.3}] [expr {$xtap + 0.8}] [expr {$yu + 14.3}]

# first-stage loads, output devices and sinks, each pair interleaved A B B A about the axis
# p taps on the axis, between the output devices and the loads, and at both ends
# The gate tracks run above the pair's drain plates, whose metal2 the gate stubs
# would otherwise cross. cdrv keeps 1.6 um from cmid: coupling between them costs
# common-mode phase margin.
set yc [expr {$yu + 30.5}]
set ygp2 [expr {$yu + 13.4}]
set ygn2 [expr {$yu + 14.6}]
set ycmid [expr {$yu + 15.8}]
set ycdrv [expr {$yu + 17.8}]
set yifp [expr {$yc + 1.0}]
set yifn [expr {$yc + 2.4}]
set ygp3 [expr {$yc + 3.8}]
set ygn3 [expr {$yc + 5.2}]
set nmos_taps {0 18.8 35.66}
foreach side {-1 1} {
    set mirror [expr {$side > 0}]
    set name [expr {$side < 0 ? 1 : 2}]
    foreach {device x w nf gate_track drain_track} [list \
            XMON 4.75 23.8 10 $ygn2 $yifn \
            XMOP 14.05 23.8 10 $ygp2 $yifp \
            XMLN 21.575 23 5 $ycmid $ygn3 \
            XMLP 26.925 23 5 $ycmid $ygp3 \
            XMONS 31.09 15 2 $ycdrv $yifn \
            XMOPS 34.07 15 2 $ycdrv $yifp] {
        set parity [expr {$mirror ? $nf % 2 : 0}]
        set u [unit nfet_01v8 $device$name [expr {$side * $x}] $yc $w 0.5 $nf 0 $parity]
        gate $u [expr {$side * $x}] $gate_track
        drain_via $u [expr {$drain_track - 0.5}] [expr {$drain_track + 0.5}]
    }
}
set xnt [lindex $nmos_taps end]
rect metal2 -47.0 [expr {$yc - 7.4}] [expr {$xnt + 0.3}] [expr {$yc - 0.15}]
foreach x $nmos_taps {
    foreach sx [lsort -unique [list -$x $x]] {
        tap p $sx [expr {$yc - 11.9}] [expr {$yc + 11.9}]
        tie $sx [expr {$yc - 7.3}] [expr {$yc - 0.25}]
    }
}
track [expr {-$xcol_b - 0.3}] 14.5 $ygp2
track -5.2 [expr {$xcol_b + 0.3}] $ygn2
track [expr {-$xcol_b - 0.3}] [expr {$xcol_b + 0.3}] $ycmid
track [expr {-$xcol_a - 0.3}] [expr {$xcol_a + 0.3}] $ycdrv
track -$xplate 35.0 $yifp 0.5
track -35.0 $xplate $yifn 0.5
track [expr {-$xcol_b - 0.3}] 29.3 $ygp3 0.5
track -29.3 [expr {$xcol_b + 0.3}] $ygn3 0.5

# output sources, A B B A, drains facing the output tracks below
set yd1 [expr {$yc + 14.5 + $wsource / 2.0}]
set yd2 [expr {$yd1 + ($wsource + $wtail) / 2.0 + 2.0}]
set yifp1 [expr {$yd1 - 1.85}]
set yifn1 [expr {$yd1 - 0.75}]
foreach side {-1 1} {
    set name [expr {$side < 0 ? 1 : 2}]
    foreach {device x drain_track} [list XMONL 10.97 $yifn1 XMOPL 32.91 $yifp1] {
        set u [unit pfet_01v8 $device$name [expr {$side * $x}] $yd1 $wsource 0.5 10 1]
        drain_via $u [expr {$drain_track - 0.4}] [expr {$drain_track + 0.4}]
    }
}
track -$xplate 44.0 $yifp1
track -44.0 $xplate $yifn1

# tail halves with the bias diode and the cmfb tail between them
set xt 23.23
set ytail [expr {$yd2 + 1.0}]
set tl [unit pfet_01v8 XMT1 -$xt $yd2 $wtail 0.5 16]
set tr [unit pfet_01v8 XMT2 $xt $yd2 $wtail 0.5 16]
set mb [unit pfet_01v8 XMB -1.685 $yd2 4 0.5 1]
set mct [unit pfet_01v8 XMCT 0.895 $yd2 4 0.5 3]
track -43.4 43.4 $ytail 0.5
drain_via $tl [expr {$ytail - 0.5}] [expr {$ytail + 0.5}]
drain_via $tr [expr {$ytail - 0.5}] [expr {$ytail + 0.5}]

# ib_tia band between the two rows, vdd bars, well ties along the drain edges
set hsource [expr {$wsource / 2.0}]
set htail [expr {$wtail / 2.0}]
rect metal1 -43.4 [expr {$yd1 + $hsource + 0.16}] 43.4 [expr {$yd2 - $htail - 0.16}]
foreach {x1 x2} {-2.28 -1.09 -0.49 2.28} {
    rect metal1 $x1 [expr {$yd2 - $htail - 0.2}] $x2 [expr {$yd2 - 2.16}]
}
rect metal2 -44.8 [expr {$yd1 + 0.15}] 44.8 [expr {$yd1 + $hsource - 0.1}]
rect metal2 -44.8 [expr {$yd2 - $htail + 0.1}] 44.8 [expr {$yd2 - 0.15}]
set xvt 44.5
foreach x [list -$xvt $xvt] {
    tap n $x [expr {$yd1 - $hsource - 1.1}] [expr {$yd1 + $hsource - 0.1}]
    tap n $x [expr {$yd2 - $htail + 0.1}] [expr {$yd2 + $htail + 1.1}]
    tie $x [expr {$yd1 + 0.25}] [expr {$yd1 + $hsource - 0.2}]
    tie $x [expr {$yd2 - $htail + 0.2}] [expr {$yd2 - 0.25}]
}
foreach y [list [expr {$yd1 - $hsource - 1.1}] [expr {$yd2 + $htail + 1.1}]] {
    foreach {layer g} {nsd 0.3 nsc 0.1 li 0.2} {
        rect $layer [expr {-$xvt - $g}] [expr {$y - $g}] [expr {$xvt + $g}] [expr {$y + $g}]
    }
}
rect nwell [expr {-$xvt - 0.8}] [expr {$yd1 - $hsource - 1.8}] [expr {$xvt + 0.8}] [expr {$yd2 + $htail + 1.8}]

# cmfb pair A B B A in its own well on ctail, mirror diodes outside it
set ytop2 [expr {$yd2 + $htail - 2.0}]
set yib [expr {$ytop2 + 4.4}]
set yctail [expr {$ytop2 + 5.6}]
set yvcmg [expr {$ytop2 + 6.8}]
set ysense [expr {$ytop2 + 8.0}]
set ye [expr {$ytop2 + 22.2}]
set ycdrv2 [expr {$ye + 0.75}]
set ycmir [expr {$ye + 1.8}]
foreach side {-1 1} {
    set name [expr {$side < 0 ? "A" : "B"}]
    foreach {device x gate_track drain_track} [list XMC2 1.49 $yvcmg $ycdrv2 XMC1 4.47 $ysense $ycmir] {
        set u [unit pfet_01v8 $device$name [expr {$side * $x}] $ye 25 0.5 2]
        gate $u [expr {$side * $x}] $gate_track
        drain_via $u [expr {$drain_track - 0.35}] [expr {$drain_track + 0.35}]
    }
}
rect metal2 -7.0 [expr {$ye - 12.4}] 7.0 [expr {$ye - 0.15}]
foreach x {-6.06 6.06} {
    tap n $x [expr {$ye - 12.5}] [expr {$ye + 12.5}]
    tie $x [expr {$ye - 12.3}] [expr {$ye - 0.25}]
}
rect nwell -6.86 [expr {$ye - 13.4}] 6.86 [expr {$ye + 13.4}]
track -12.4 9.6 $ycmir 0.35
track -2.5 12.4 $ycdrv2 0.35

# ctail from the tail of the mirror up to the pair's sources
spout $mct 1.3 $yctail
rect metal2 6.55 $yctail 7.05 [expr {$ye - 11.0}]
stack 2 3 6.66 [expr {$yctail - 0.14}] 6.94 [expr {$yctail + 0.14}]
spout $mb -1.29 $yib

# mirror diodes, gates up to cmir beside each device
foreach side {-1 1} {
    set name [expr {$side < 0 ? 1 : 2}]
    set x [expr {$side * 8.1}]
    set u [unit nfet_01v8 XMCD$name $x $ye 5 1 1 0 [expr {$side > 0}]]
    set drain_track [expr {$side < 0 ? $ycmir : $ycdrv2}]
    drain_via $u [expr {$drain_track - 0.35}] [expr {$drain_track + 0.35}]
    set xg [expr {$side * 9.3}]
    rect metal1 [expr {$xg - 0.15}] [expr {$ye - 3.1}] [expr {$xg + 0.15}] [expr {$ycmir + 0.3}]
    rect metal1 [expr {min($xg, $side * 8.1)}] [expr {$ye - 3.1}] [expr {max($xg, $side * 8.1)}] [expr {$ye - 2.66}]
    stack 1 3 [expr {$xg - 0.15}] [expr {$ycmir - 0.15}] [expr {$xg + 0.15}] [expr {$ycmir + 0.15}]
    set xs [expr {$side * 10.4}]
    rect metal2 [expr {min($xs, $x) - 0.3}] [expr {$ye - 2.4}] [expr {max($xs, $x) + 0.3}] [expr {$ye - 0.15}]
    tap p $xs [expr {$ye - 2.5}] [expr {$ye + 2.5}]
    tie $xs [expr {$ye - 2.3}] [expr {$ye - 0.25}]
}

track -3.9 -0.9 $yib
track -18.4 7.2 $yctail
track -1.9 18.4 $yvcmg
track -$xplate $xplate $ysense

# power-down clamps along the top, each drain on the riser of the net it clamps
set yk [expr {$ye + 16.2}]
set yvssk [expr {$yk + 0.25}]
set yenb [expr {$yk - 1.5}]
set yen [expr {$yk - 2.4}]
set yvcm [expr {$yk - 3.3}]
set risers [dict create if_p -43.0 tail -41.0 gp $xgp cmid -24.0 ctail -18.0 cmir -12.0 \
    ib_tia -3.5 cdrv 12.0 vcmg 18.0 gn $xgn if_n 43.0]
set clamps {}
foreach {device net w} {XMKP if_p 2 XMKT tail 1 XMKGP gp 1 XMKC cmid 1 XMKU ctail 1 XMKE cmir 1
        XMKD cdrv 1 XMKV vcmg 1 XMKGN gn 1 XMKN if_n 2} {
    set x [expr {[dict get $risers $net] - 0.22}]
    set sw [single nfet_01v8 $device $x $yk $w]
    to_track [dict get $sw s] $yvssk
    to_track [dict get $sw g] $yenb
    dict set clamps $net $sw
}

# enable inverter and the reference gate switch
set men [single nfet_01v8 XMEN 26.0 $yk 0.5]
to_track [dict get $men s] $yvssk
to_track [dict get $men g] $yen
set mvg [single nfet_01v8 XMVG 20.0 $yk 4]
to_track [dict get $mvg s] $yvcm
to_track [dict get $mvg g] $yen
lassign [dict get $mvg d] xa ya
lassign [dict get [dict get $clamps vcmg] d] xb yb
rect metal2 [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xa + 0.2}] [expr {$ya + 0.2}]
rect metal2 [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$ya + 0.2}]

set xmep -5.72
set mep [single pfet_01v8 XMEP $xmep $yk 1]
set mki [single pfet_01v8 XMKI -3.72 $yk 2]
foreach sw [list $mep $mki] {
    to_track [dict get $sw s] $yvssk
    to_track [dict get $sw g] $yen
}
tap n -2.3 [expr {$yk - 0.2}] [expr {$yk + 2.2}]
rect nwell -7.4 [expr {$yk - 1.3}] -1.5 [expr {$yk + 3.6}]

track -47.0 -8.0 $yvssk 0.3
track -7.7 -2.0 $yvssk 0.3
track -1.2 44.0 $yvssk 0.3
track -44.0 47.3 $yenb 0.3
track -8.0 46.6 $yen 0.3
track 19.0 45.9 $yvcm 0.3

# risers, each tapping its net's tracks on the way up to its clamp
proc land {point} {
    lassign $point x y
    stack 2 4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    return $y
}
set ytl [expr {($yl + $yl + 12.4) / 2.0}]
set ytu [expr {($yu - 12.4 + $yu) / 2.0}]
foreach {net ys} [list \
        gp [list $ygpl $ygpu $ygp2 $ygp3] \
        gn [list $ygnl $ygnu $ygn2 $ygn3] \
        tail [list $ytail] \
        cmid [list $ycmid] \
        ctail [list $yctail] \
        cmir [list $ycmir] \
        cdrv [list $ycdrv $ycdrv2] \
        vcmg [list $yvcmg] \
        if_p [list $yifp $yifp1] \
        if_n [list $yifn $yifn1]] {
    set x [dict get $risers $net]
    set ytop [land [dict get [dict get $clamps $net] d]]
    riser $x [lindex $ys 0] $ytop $ys
}
foreach x {-41.0 41.0} {
    riser $x $ytl $ytail {}
    foreach y [list $ytl $ytu] {
        stack 2 4 [expr {$x - 0.3}] [expr {$y - 2.0}] [expr {$x + 0.3}] [expr {$y + 2.0}]
    }
}

# ib_tia from the gate band up past the diode's drain to the clamp and the top edge
set yband [expr {($yd1 + $hsource + $yd2 - $htail) / 2.0}]
stack 1 4 -3.8 [expr {$yband - 0.5}] -3.2 [expr {$yband + 0.5}]
set xib [dict get $risers ib_tia]
riser $xib $yband [land [dict get $mki d]] [list $yib]

# enb from the inverter's drains down to its track
foreach sw [list $mep $men] {
    lassign [dict get $sw d] x y
    land [list $x $y]
    riser $x $yenb $y [list $yenb]
}

# input capacitor between bb_p and bb_n on the axis
# bb_p runs through its top plate, bb_n joins its bottom plate by the plate's own strip.
set ycd 21.0
place sky130_fd_pr__cap_mim_m3_1 XCD 0 $ycd {w 30 l 30}
rect metal4 -6.5 $yedge_low -5.5 [expr {$ycd - 14.5}]
rect metal4 -6.5 [expr {$ycd + 14.5}] -5.5 [expr {$ybbp + 0.3}]
stack 3 4 -6.16 [expr {$ybbp - 0.16}] -5.84 [expr {$ybbp + 0.16}]
rect metal4 5.5 $yedge_low 6.5 4.5
rect metal4 5.5 3.7 15.91 4.5
rect metal4 15.43 3.7 15.91 [expr {$ycd - 15.0}]
rect metal4 15.43 [expr {$ycd + 15.0}] 15.91 [expr {$ycd + 16.6}]
rect metal4 5.5 [expr {$ycd + 15.8}] 15.91 [expr {$ycd + 16.6}]
rect metal4 5.5 [expr {$ycd + 15.8}] 6.5 [expr {$ybbn + 0.3}]
stack 3 4 5.84 [expr {$ybbn - 0.16}] 6.16 [expr {$ybbn + 0.16}]

# precharge switches and input clamps beside it, control tracks below it
set ysw 8.0
set ybus 12.45
set controls [dict create vcm 1.0 en 2.0 pre 3.0 enb 4.0]
set channel [dict create vcm 45.6 en 46.3 enb 47.0 pre 47.7]
dict for {net y} $controls {
    track -34.0 [expr {[dict get $channel $net] + 0.3}] $y 0.3
}
foreach side {-1 1} {
    set tag [expr {$side < 0 ? "P" : "N"}]
    set bb [expr {$side < 0 ? "bb_p" : "bb_n"}]
    set pep [single nfet_01v8 XMPE$tag [expr {$side * 32.5}] $ysw 4 $side]
    set pp [single nfet_01v8 XMP$tag [expr {$side * 28.5}] $ysw 4 $side]
    set kb [single nfet_01v8 XMKB$tag [expr {$side * 24.5}] $ysw 1 $side]
    to_track [dict get $pep g] [dict get $controls en]
    to_track [dict get $pep s] [dict get $controls vcm]
    to_track [dict get $pp g] [dict get $controls pre]
    to_track [dict get $kb g] [dict get $controls enb]

    # pc node from the enable switch's drain over to the precharge switch's source
    lassign [dict get $pep d] xa ya
    lassign [dict get $pp s] xb yb
    set xj [expr {$xb + 0.3 * $side}]
    rect metal2 [expr {min($xa, $xj) - 0.2}] [expr {$ya - 0.2}] [expr {max($xa, $xj) + 0.2}] [expr {$ya + 0.2}]
    rect metal2 [expr {$xj - 0.2}] [expr {$yb - 0.2}] [expr {$xj + 0.2}] [expr {$ya + 0.2}]

    # clamp source down to the ring
    lassign [dict get $kb s] x y
    rect metal2 [expr {$x - 0.2}] [expr {$yring - 0.3}] [expr {$x + 0.2}] $y
    stack 1 2 [expr {$x - 0.13}] [expr {$yring - 0.2}] [expr {$x + 0.13}] [expr {$yring + 0.2}]

    # bb bus from the capacitor to the switches and on to the C_M top plate
    land [dict get $pp d]
    lassign [dict get $kb d] x y
    land [list $x $y]
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $ybus
}
rect metal4 [expr {-$xplate - 0.7}] [expr {$ybus - 0.45}] -15.0 [expr {$ybus + 0.45}]
rect metal4 16.2 [expr {$ybus - 0.45}] [expr {$xplate + 0.7}] [expr {$ybus + 0.45}]
rect metal4 15.43 [expr {$ybus - 0.45}] 16.2 [expr {$ybus + 0.45}]

# resistors in columns a and b, the capacitors in one column beyond them
# Resistor ends sit l/2 + 1 um from the centre. Every plate's inner edge is at
# xplate; the left column is flipped, so its bottom-plate strips face outwards.
proc resistor {model name x y l} {
    place sky130_fd_pr__res_high_po_$model $name $x $y [list l $l]
    set reach [expr {$l / 2.0 + 1.0}]
    return [list [expr {$y + $reach}] [expr {$y - $reach}]]
}

proc contact {x y hi} {
    stack 1 $hi [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# from a resistor end to a plate at the column's edge
proc plate_stub {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.3}] [expr {max($x1, $x2)}] [expr {$y + 0.3}]
}

# bottom and top of a capacitor's metal3
proc span {centres key} {
    lassign [dict get $centres $key] x y w
    return [list [expr {$y - $w / 2.0 - 0.2}] [expr {$y + $w / 2.0 + 0.2}]]
}

set caps {M "" 22 3.0 F 1 21 1.6 F 2 21 1.6 K "" 22 1.6 C 1 22 1.6 C 2 22 1.8 S "" 24 0}
foreach side {-1 1} {
    set tag [expr {$side < 0 ? "P" : "N"}]
    set half [expr {$side < 0 ? "p" : "n"}]
    set x_a [expr {$side * $xcol_a}]
    set x_b [expr {$side * $xcol_b}]
    set x_plate [expr {$side * $xplate}]
    set x_top [expr {$side * ($xplate + 0.7)}]
    set orient [expr {$side < 0 ? "h" : 0}]
    set g_low [expr {$side < 0 ? $ygpl : $ygnl}]
    set g_rc [expr {$side < 0 ? $ygp2 : $ygn2}]
    set g_rz [expr {$side < 0 ? $ygp3 : $ygn3}]

    # capacitor column, plate bottoms from 0.4 um up
    set ybottom 0.4
    set centres {}
    foreach {kind index w gap} $caps {
        set yc_cap [expr {$ybottom + $w / 2.0 + 0.2}]
        set xc_cap [expr {$side * ($xplate + $w / 2.0 + 0.93)}]
        place sky130_fd_pr__cap_mim_m3_1 XC$kind$tag$index $xc_cap $yc_cap [list w $w l $w] $orient
        dict set centres $kind$index [list $xc_cap $yc_cap $w]
        set ybottom [expr {$ybottom + $w + 0.4 + $gap}]
    }

    # one bottom plate on the output under C_F, C_K and both Miller units
    set x_outer [expr {$side * ($xplate + 23.86)}]
    rect metal3 $x_plate [lindex [span $centres F1] 0] $x_outer [lindex [span $centres C2] 1]

    # top plates: bb from C_M through both C_F, zp across the Miller units
    foreach {lower upper} {M F1 F1 F2 C1 C2} {
        rect metal4 [expr {$side * 62.0}] [expr {[lindex [span $centres $lower] 1] - 0.6}] \
            [expr {$side * 75.0}] [expr {[lindex [span $centres $upper] 0] + 0.6}]
    }

    # C_S top plate to the output through the strip of the upper Miller unit
    rect metal4 [expr {$side * ($xplate + 23.36)}] [expr {[lindex [span $centres C2] 1] - 0.2}] \
        [expr {$side * ($xplate + 23.84)}] [expr {[lindex [span $centres S] 0] + 0.6}]

    # R_L, gate node to vss on the ring, which takes the C_M bottom plate too
    lassign [resistor 5p73 XRL$tag $x_b [expr {$g_low - 11.25}] 20.5] high low
    contact $x_b $high 3
    contact $x_b $low 2
    rect metal2 [expr {$x_b - 0.3}] [expr {$yring - 0.3}] [expr {$x_b + 0.3}] $low
    stack 1 2 [expr {$x_b - 0.16}] [expr {$yring - 0.16}] [expr {$x_b + 0.16}] [expr {$yring + 0.16}]
    rect metal3 $x_plate 4.0 [expr {$x_b - $side * 0.3}] 5.0
    stack 2 3 [expr {$x_b - 0.16}] 4.34 [expr {$x_b + 0.16}] 4.66

    # R_F, output to the C_F top plates
    lassign [resistor 1p41 XRF$tag $x_a 62.0 5.41] high low
    contact $x_a $high 3
    plate_stub metal3 $x_a $x_plate $high
    contact $x_a $low 4
    plate_stub metal4 $x_a $x_top $low

    # R_C, gate node to cmid
    lassign [resistor 0p35 XRC$tag $x_b [expr {$ycmid - 6.25}] 10.5] high low
    contact $x_b $high 3
    contact $x_b $low 2
    rect metal2 [expr {$x_b - 0.25}] $low [expr {$x_b + 0.25}] $g_rc
    stack 2 3 [expr {$x_b - 0.16}] [expr {$g_rc - 0.16}] [expr {$x_b + 0.16}] [expr {$g_rc + 0.16}]

    # R_K, cdrv to the C_K top plate, which ends below the resistor
    lassign [resistor 0p35 XRK$tag $x_a [expr {$ycdrv - 3.0}] 4] high low
    contact $x_a $high 3
    contact $x_a $low 4
    set x_jog [expr {$side * 57.0}]
    plate_stub metal4 $x_a $x_jog $low
    rect metal4 [expr {$x_jog - 0.3}] 91.2 [expr {$x_jog + 0.3}] [expr {$low + 0.3}]
    plate_stub metal4 $x_jog $x_top 91.5
    pin k$half metal4 [expr {$x_jog - 0.2}] 91.3 [expr {$x_jog + 0.2}] 91.7

    # R_Z, gate node to the Miller top plates
    lassign [resistor 5p73 XRZ$tag $x_b 112.5 10] high low
    contact $x_b $low 4
    plate_stub metal4 $x_b $x_top $low
    pin z$half metal4 [expr {$side * 57.5 - 0.2}] [expr {$low - 0.2}] [expr {$side * 57.5 + 0.2}] [expr {$low + 0.2}]
    contact $x_b $high 2
    rect metal2 [expr {$x_b - 0.3}] [expr {min($high, $g_rz)}] [expr {$x_b + 0.3}] [expr {max($high, $g_rz)}]
    stack 2 3 [expr {$x_b - 0.16}] [expr {$g_rz - 0.16}] [expr {$x_b + 0.16}] [expr {$g_rz + 0.16}]

    # R_S, output to sense
    lassign [resistor 0p35 XRS$tag $x_a [expr {$ysense - 11.5}] 21] high low
    contact $x_a $high 3
    contact $x_a $low 3
    plate_stub metal3 $x_a $x_plate $low
}

# vss column up the left side to the nmos row and the clamps
rect metal2 -47.0 [expr {$yring - 0.3}] -46.0 [expr {$ytop_ring + 0.3}]
foreach y [list $yring $ytop_ring] {
    stack 1 2 -46.8 [expr {$y - 0.2}] -46.2 [expr {$y + 0.2}]
}
stack 2 3 -46.8 [expr {$yvssk - 0.2}] -46.2 [expr {$yvssk + 0.2}]
rect metal2 29.8 [expr {$yvssk - 0.3}] 30.2 [expr {$ytop_ring + 0.3}]
stack 2 3 29.86 [expr {$yvssk - 0.14}] 30.14 [expr {$yvssk + 0.14}]
stack 1 2 29.87 [expr {$ytop_ring - 0.2}] 30.13 [expr {$ytop_ring + 0.2}]

# mirror diode sources up to the clamps' vss track
foreach x {-10.4 10.4} {
    rect metal2 [expr {$x - 0.35}] [expr {$ye - 2.3}] [expr {$x + 0.35}] [expr {$yvssk + 0.24}]
    stack 2 3 [expr {$x - 0.14}] [expr {$yvssk - 0.14}] [expr {$x + 0.14}] [expr {$yvssk + 0.14}]
}

# vdd: both source bars, the inverter's supply and well, on up to the top edge
set xvdd -7.2
rect metal4 [expr {$xvdd - 0.4}] [expr {$yd1 + 0.5}] [expr {$xvdd + 0.4}] $yedge_high
foreach y [list [expr {$yd1 + 1.3}] [expr {$yd2 - 1.0}]] {
    stack 2 4 [expr {$xvdd - 0.2}] [expr {$y - 0.5}] [expr {$xvdd + 0.2}] [expr {$y + 0.5}]
}
stack 3 4 [expr {$xvdd - 0.16}] [expr {$yvssk - 0.16}] [expr {$xvdd + 0.16}] [expr {$yvssk + 0.16}]
stack 1 3 -2.44 [expr {$yvssk - 0.16}] -2.16 [expr {$yvssk + 0.16}]

# controls from the switches below up the right side to the top edge
dict for {net x} $channel {
    set ybottom [dict get $controls $net]
    set ytop [expr {$net eq "enb" ? $yenb : $yedge_high}]
    rect metal2 [expr {$x - 0.2}] [expr {$ybottom - 0.2}] [expr {$x + 0.2}] $ytop
    stack 2 3 [expr {$x - 0.14}] [expr {$ybottom - 0.14}] [expr {$x + 0.14}] [expr {$ybottom + 0.14}]
}
foreach {net y} [list vcm $yvcm en $yen enb $yenb] {
    set x [dict get $channel $net]
    stack 2 3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# outputs and bias up to the top edge
foreach net {if_p if_n ib_tia} {
    set x [dict get $risers $net]
    rect metal4 [expr {$x - 0.4}] [expr {$ytop_ring - 4.0}] [expr {$x + 0.4}] $yedge_high
}

# ports in the order of the schematic
pin vdd metal4 [expr {$xvdd - 0.4}] [expr {$yedge_high - 0.5}] [expr {$xvdd + 0.4}] $yedge_high 1
pin vss metal1 -31.0 [expr {$ytop_ring - 0.4}] -29.0 [expr {$ytop_ring + 0.4}] 2
pin bb_p metal4 -6.5 $yedge_low -5.5 [expr {$yedge_low + 0.5}] 3
pin bb_n metal4 5.5 $yedge_low 6.5 [expr {$yedge_low + 0.5}] 4
set index 5
foreach net {if_p if_n ib_tia} {
    set x [dict get $risers $net]
    pin $net metal4 [expr {$x - 0.4}] [expr {$yedge_high - 0.5}] [expr {$x + 0.4}] $yedge_high $index
    incr index
}
foreach net {vcm en pre} {
    set x [dict get $channel $net]
    pin $net metal2 [expr {$x - 0.2}] [expr {$yedge_high - 0.5}] [expr {$x + 0.2}] $yedge_high $index
    incr index
}

# inner nets that the benches reach
foreach {net y x} [list tail $ytail -30.0 gp $ygp2 -30.0 gn $ygn2 30.0 cmid $ycmid -20.0 \
        cdrv $ycdrv 20.0 sense $ysense 0.0 ctail $yctail 0.0 cmir $ycmir -11.0 vcmg $yvcmg 10.0 \
        enb $yenb -20.0] {
    pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
pin pcp metal2 -31.2 12.3 -30.8 12.55
pin pcn metal2 30.8 12.3 31.2 12.55

finish hm_tia
quit -noprompt
