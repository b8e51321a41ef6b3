drc off
snap internal
load hm_bias
cellname delete (UNNAMED)
box 0 0 0 0

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

proc ongrid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# trunks on metal3 across the rows, one column for each net
set trunk {}
set reach {}
set x 3.0
foreach net {ibias en pre vss vdd pbias ib_tia en_b dtop vcm tbias snk cs_t ota_t ota_b cs_d1 ota_d vb_bleed ib_tia_q en_q} {
    dict set trunk $net $x
    set x [expr {$x + 0.8}]
}
set x 66.0
foreach net {vb_cg vb_cs csr tgt rd} {
    dict set trunk $net $x
    set x [expr {$x + 1.0}]
}

proc tap {net y} {
    global trunk
    set x [dict get $trunk $net]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    extend $net $y
}

proc extend {net y} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}

proc bus {net y xa xb} {
    global trunk
    if {[dict exists $trunk $net]} {
        set xt [dict get $trunk $net]
        set xa [expr {min($xa, $xt - 0.3)}]
        set xb [expr {max($xb, $xt + 0.3)}]
        tap $net $y
    }
    rect metal2 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
}

proc nearest {x low high} {
    return [expr {min(max($x, $low), $high)}]
}

# one row of single-finger devices with their tops aligned
# A unit is {name w l source drain gate side}, and a dummy has no gate and
# ties every terminal to its source. Sources and drains drop onto one metal2
# track for each net, and gates are strapped on metal1 over runs of one net.
proc row {device x top gap units tracks} {
    global trunk
    set placed {}
    set xmin $x
    set first 1
    foreach unit $units {
        lassign $unit name w l source drain gate side
        set half [expr {$l / 2.0 + 0.29}]
        if {!$first} {
            set x [expr {$x + $gap}]
        }
        set xc [ongrid [expr {$x + $half}]]
        set params [list w $w l $l nf 1 guard 0 \
            topc [expr {$side ne "bottom"}] botc [expr {$side eq "bottom"}]]
        # with one gate contact the generator centres the cell, not the channel
        set shift [expr {[string match *pfet* $device] ? 0.18 : 0.155}]
        if {$side eq "bottom"} {
            set shift [expr {-$shift}]
        }
        place $device $name $xc [ongrid [expr {$top - $w / 2.0 + $shift}]] $params

        set offset [expr {$l / 2.0 + 0.145}]
        foreach net [list $source $drain] sx [list [expr {$xc - $offset}] [expr {$xc + $offset}]] {
            set ty [dict get $tracks $net]
            set low [expr {min($top - $w, $ty - 0.2)}]
            rect metal1 [expr {$sx - 0.13}] $low [expr {$sx + 0.13}] $top
            rect via1 [expr {$sx - 0.13}] [expr {$ty - 0.13}] [expr {$sx + 0.13}] [expr {$ty + 0.13}]
        }
        set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
        if {$gate eq ""} {
            rect metal1 [expr {$xc - $offset - 0.13}] [expr {$top - 0.3}] [expr {$xc - $pad + 0.1}] [expr {$top + 0.39}]
        }
        lappend placed [list $xc $pad $gate $side $w]
        set x [expr {$xc + $half}]
        set first 0
    }
    set xmax $x

    # gate runs, each on its own level of track
    set runs {}
    foreach side {top bottom} {
        set current {}
        foreach unit $placed {
            lassign $unit xc pad gate unit_side w
            if {$gate eq "" && $side eq "top"} {
                if {$current ne ""} { lappend runs $current }
                set current {}
                continue
            }
            if {$gate eq "" || $unit_side ne $side} continue
            if {$current ne "" && [lindex $current 1] eq $gate} {
                lset current 3 [expr {$xc + $pad}]
            } else {
                if {$current ne ""} { lappend runs $current }
                set current [list $side $gate [expr {$xc - $pad}] [expr {$xc + $pad}] $w]
            }
        }
        if {$current ne ""} { lappend runs $current }
    }
    set levels {top {} bottom {}}
    foreach run $runs {
        lassign $run side gate x1 x2 w
        if {![dict exists $levels $side $gate]} {
            dict set levels $side $gate [dict size [dict get $levels $side]]
        }
        set level [dict get $levels $side $gate]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set edge [expr {$side eq "top" ? $top : $top - $w}]
        set near [expr {$edge + $sign * 0.21}]
        set far [expr {$edge + $sign * 0.75}]
        rect metal1 $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
        set ybus [expr {$edge + $sign * (0.58 + 0.7 * $level)}]
        set xv [nearest [dict get $trunk $gate] [expr {$x1 + 0.15}] [expr {$x2 - 0.15}]]
        set end [expr {$ybus + $sign * 0.2}]
        rect metal1 [expr {$xv - 0.15}] [expr {min($near, $end)}] [expr {$xv + 0.15}] [expr {max($near, $end)}]
        rect via1 [expr {$xv - 0.13}] [expr {$ybus - 0.13}] [expr {$xv + 0.13}] [expr {$ybus + 0.13}]
        bus $gate $ybus [expr {$xv - 0.2}] [expr {$xv + 0.2}]
    }

    dict for {net ty} $tracks {
        bus $net $ty [expr {$xmin - 0.1}] [expr {$xmax + 0.1}]
    }
}

# tap stripes, p-taps on vss outside the wells and n-taps on vdd inside
proc stripe {kind x1 x2 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {layer g inset} [list $diffusion 0.5 0 $contact 0.2 0.2 li 0.4 0.1 mcon 0.2 0.2 metal1 0.4 0] {
        rect $layer [expr {$x1 + $inset}] [expr {$y - $g}] [expr {$x2 - $inset}] [expr {$y + $g}]
    }
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

# bleed replica sink, nd in the middle of snk
set units {}
foreach {name drain} {Mdnd1 vss Msnk1 rd Msnk2 rd Mnd snk Msnk3 rd Msnk4 rd Mdnd2 vss} {
    set gate [expr {$drain eq "vss" ? "" : "snk"}]
    lappend units [list $name 8 4 vss $drain $gate top]
}
row $nfet 2.0 9.5 0.32 $units {vss 8.7 snk 7.2 rd 5.7}

# tail mirror from tbias, ntb in the middle, and the tail boost switch
set units [list {Mdtb1 8 0.5 vss vss "" top}]
set n 0
foreach kind {b t2 b b tail b ntb b tail b b t2 b} {
    set drain [dict get {b ota_b t2 cs_t tail ota_t ntb tbias} $kind]
    lappend units [list M$kind[incr n] 8 0.5 vss $drain tbias top]
}
lappend units {Mdtb2 8 0.5 vss vss "" top}
lappend units {Mtsw 4 0.15 ota_t ota_b pre top}
row $nfet 2.0 20.3 0.32 $units {vss 19.85 tbias 19.15 cs_t 18.45 ota_t 17.75 ota_b 17.05}

# servo input pairs, in1 in2 in2 in1 and i3 i4 i4 i3
set units {}
foreach {name source drain gate side} {
    Mdin1 vss vss "" top  Min1a ota_t ota_d rd top  Min2a ota_t vb_bleed tgt bottom
    Min2b ota_t vb_bleed tgt bottom  Min1b ota_t ota_d rd top  Mdin2 vss vss "" top
    Mdi1 vss vss "" top  Mi3a cs_t cs_d1 csr top  Mi4a cs_t vb_cs tgt bottom
    Mi4b cs_t vb_cs tgt bottom  Mi3b cs_t cs_d1 csr top  Mdi2 vss vss "" top
} {
    lappend units [list $name 10 1 $source $drain $gate $side]
}
row $nfet 2.0 34.6 0.42 $units {vss 34.0 ota_t 33.3 ota_d 32.6 vb_bleed 31.9 cs_t 31.2 cs_d1 30.5 vb_cs 29.8}

# servo loads in the same pattern
set units {}
foreach {name drain gate} {
    Mdld1 vdd ""  Mld1a ota_d ota_d  Mld2a vb_bleed ota_d  Mld2b vb_bleed ota_d  Mld1b ota_d ota_d  Mdld2 vdd ""
    Mdl1 vdd ""  Ml3a cs_d1 cs_d1  Ml4a vb_cs cs_d1  Ml4b vb_cs cs_d1  Ml3b cs_d1 cs_d1  Mdl2 vdd ""
} {
    lappend units [list $name 5 1 vdd $drain $gate top]
}
row $lvt 2.0 44.2 0.42 $units {vdd 43.7 ota_d 43.0 vb_bleed 42.3 cs_d1 41.6 vb_cs 40.9}

# pmos mirror from pbias, mirrored about the middle with pcg and ptb beside it
set half {pcs pcg pcs pref pcg px pcs pcg pcs}
set order [concat $half pcg ptb [lreverse $half]]
set units [list {Mdp1 10 1 vdd vdd "" top}]
set n 0
foreach kind $order {
    set drain [dict get {pref pbias ptb tbias pcs csr pcg vb_cg px snk} $kind]
    lappend units [list M$kind[incr n] 10 1 vdd $drain pbias top]
}
lappend units {Mdp2 10 1 vdd vdd "" top}
row $pfet 2.0 57.8 0.42 $units {vdd 57.2 pbias 56.5 tbias 55.8 csr 55.1 vb_cg 54.4 snk 53.7}

# pmos clamps, enable inverter pmos and the divider switch
set units {
    {Moffp 1 0.15 vdd pbias en top}
    {Moffbl 2 0.15 vdd vb_bleed en top}
    {Mofftia 2 0.15 vdd ib_tia en top}
    {Mofftiaq 2 0.15 vdd ib_tia_q en_q top}
    {Menp 1 0.15 vdd en_b en top}
    {Mdiv1 10 0.5 vdd dtop en_b top}
    {Mdiv2 10 0.5 vdd dtop en_b top}
}
row $pfet 2.0 70.8 0.47 $units {vdd 68.3 pbias 67.6 vb_bleed 66.9 ib_tia 66.2 en_b 65.5 dtop 64.8 ib_tia_q 64.1}

# reference mirror, ref in the middle and both tia sinks about it, then their
# enable switches, the nmos clamps and the enable inverter nmos
set units {
    {Mdr1 2 1 vss vss "" top}
    {Mtiaq1 2 1 tiaq_s ib_tia_q ibias top}
    {Mtia1 2 1 tia_s ib_tia ibias top}
    {Mnp1 2 1 vss pbias ibias top}
    {Mref 2 1 vss ibias ibias top}
    {Mnp2 2 1 vss pbias ibias top}
    {Mtia2 2 1 tia_s ib_tia ibias top}
    {Mtiaq2 2 1 tiaq_s ib_tia_q ibias top}
    {Mdr2 2 1 vss vss "" top}
    {Mtias 4 0.15 vss tia_s en top}
    {Mtiaqs 4 0.15 vss tiaq_s en_q top}
    {Menn 0.5 0.15 vss en_b en top}
    {Moffref 1 0.15 vss ibias en_b top}
    {Mofftb 1 0.15 vss tbias en_b top}
    {Moffcs 1 0.15 vss vb_cs en_b top}
    {Moffcg 1 0.15 vss vb_cg en_b top}
    {Moffvcm 2 0.15 vss vcm en_b top}
}
row $nfet 2.0 85.3 0.42 $units {vss 82.7 ibias 82.0 pbias 81.3 ib_tia 80.6 ib_tia_q 79.9 tia_s 79.2 tiaq_s 78.5 en_b 77.8 tbias 77.1 vb_cs 76.4 vb_cg 75.7 vcm 75.0}

# well and taps
rect nwell 1.5 37.0 48.0 72.5
foreach y {38.0 46.7 59.6} {
    stripe n 1.8 47.7 $y
}
foreach y {11.3 73.8 89.0} {
    stripe p 0.0 40.0 $y
}
stripe p 0.0 63.0 22.8

# vcm and tgt divider, 31 equal units and a shorted dummy at each end
# The upper and middle legs (14 and 8 units) are split in halves mirrored
# about the lower leg's 9 units, so every leg is centred on the row and a
# linear gradient leaves both ratios alone.
set ydiv 93.9
set xdiv 32.945
set pitch 1.89
place sky130_fd_pr__res_high_po_1p41 Rdiv $xdiv $ydiv {l 0.74 nx 33 guard 0}
proc bar {position} {
    global xdiv pitch
    return [expr {$xdiv + ($position - 15) * $pitch}]
}
set pad_low 0.315
set pad_high 2.42

# chain from dtop to vss, by position in the row
set chain {0 1 2 3 4 5 6 24 25 26 27 28 29 30 23 22 21 20 10 9 8 7 11 12 13 14 15 16 17 18 19}
set node_names {}
set count 0
for {set k 1} {$k < 31} {incr k} {
    if {$k == 14} {
        lappend node_names tgt
    } elseif {$k == 22} {
        lappend node_names vcm
    } else {
        lappend node_names div[incr count]
    }
}

# a track above or below the heads, reached by a riser from each head
proc divider_track {net side level positions} {
    global ydiv pad_high
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {$ydiv + $sign * ($pad_high + 0.55 + 0.7 * $level)}]
    set xs {}
    foreach position $positions {
        set x [bar $position]
        lappend xs $x
        set inner [expr {$ydiv + $sign * ($pad_high - 0.3)}]
        set outer [expr {$y + $sign * 0.2}]
        rect metal1 [expr {$x - 0.2}] [expr {min($inner, $outer)}] [expr {$x + 0.2}] [expr {max($inner, $outer)}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    bus $net $y [expr {$x1 - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[string match div* $net]} {
        pin $net metal2 [expr {$x1 + 0.5}] [expr {$y - 0.2}] [expr {$x1 + 0.9}] [expr {$y + 0.2}]
    }
}

# neighbours joined over their heads, the jumps between halves on tracks
set side top
set jumps {}
for {set k 0} {$k < 30} {incr k} {
    set from [lindex $chain $k]
    set to [lindex $chain [expr {$k + 1}]]
    set side [expr {$side eq "top" ? "bottom" : "top"}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set net [lindex $node_names $k]
    if {abs($from - $to) == 1} {
        set x1 [expr {[bar [expr {min($from, $to)}]] - 0.655}]
        set x2 [expr {[bar [expr {max($from, $to)}]] + 0.655}]
        set ya [expr {$ydiv + $sign * ($pad_low + 0.6)}]
        set yb [expr {$ydiv + $sign * ($pad_high - 0.6)}]
        rect metal1 $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
        if {[string match div* $net]} {
            pin $net metal1 [expr {$x1 + 0.8}] [expr {min($ya, $yb)}] [expr {$x1 + 1.2}] [expr {max($ya, $yb)}]
        }
    } else {
        lappend jumps $net $side $from $to
    }
}
set level_of {tgt 0 div17 0 vcm 1 div7 0}
foreach {net side from to} $jumps {
    divider_track $net $side [dict get $level_of $net] [list $from $to]
}
divider_track dtop top 2 {0}

# the dummies shorted over their whole length, to vss with the chain's end
foreach position {-1 31} {
    set x [bar $position]
    rect metal1 [expr {$x - 0.655}] [expr {$ydiv - $pad_high}] [expr {$x + 0.655}] [expr {$ydiv + $pad_high}]
}
divider_track vss bottom 1 {-1 19 31}

# cs servo capacitor beside the servo rows, bottom plate on vss
set xmim 46.5
set ymim 26.7
place sky130_fd_pr__cap_mim_m3_1 Ccsb $xmim $ymim {w 30 l 30}

# bottom plate down to the tap stripe beside the capm edge, top plate over to the vb_cs trunk
stack 1 3 [expr {$xmim + 14.5}] 22.6 [expr {$xmim + 15.1}] 23.0
set ystrap [expr {$ymim + 15.6}]
rect metal4 [expr {$xmim + 5.0}] [expr {$ymim + 14.0}] [expr {$xmim + 7.0}] [expr {$ystrap + 1.0}]
rect metal4 [expr {$xmim + 5.0}] $ystrap [expr {[dict get $trunk vb_cs] + 0.3}] [expr {$ystrap + 1.0}]

# a stack from a metal1 tap stripe up to a trunk
proc drop {net y} {
    global trunk
    set x [dict get $trunk $net]
    stack 1 3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    tap $net $y
}
foreach y {38.0 46.7 59.6} {
    drop vdd $y
}
foreach y {11.3 22.8 73.8 89.0} {
    drop vss $y
}

# via1 on a resistor head, with metal1 of its own for the enclosure
proc contact {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# resistor column on the east edge
set xring 77.0
set xres 71.8

# bleed replica load from vdd to rd
set yrl 18.94
place sky130_fd_pr__res_high_po_0p69 Rrl $xres $yrl {l 30.12 guard 0}
rect metal1 47.7 37.6 [expr {$xres + 0.295}] 38.4
rect metal1 [expr {$xres - 0.295}] [expr {$yrl + 16.0}] [expr {$xres + 0.295}] 38.4
contact $xres 2.9
bus rd 2.9 [expr {$xres - 0.2}] [expr {$xres + 0.2}]

# csr to tgt
set ycsr 46.5
place sky130_fd_pr__res_high_po_0p69 Rcsr $xres $ycsr {l 9.5 guard 0}
contact $xres [expr {$ycsr - 5.75}]
bus tgt [expr {$ycsr - 5.75}] [expr {$xres - 0.2}] [expr {$xres + 0.2}]
contact $xres [expr {$ycsr + 5.75}]
bus csr [expr {$ycsr + 5.75}] [expr {$xres - 0.2}] [expr {$xres + 0.2}]

# substrate ring on vss
set yring 99.8
foreach {layer g inset} {psd 0.5 0 psc 0.2 0.2 li 0.4 0.1 mcon 0.2 0.2 metal1 0.4 0} {
    set x1 [expr {0.0 - $g + $inset}]
    set x2 [expr {$xring + $g - $inset}]
    set y1 [expr {0.0 - $g + $inset}]
    set y2 [expr {$yring + $g - $inset}]
    rect $layer $x1 [expr {0.0 - $g}] $x2 [expr {0.0 + $g}]
    rect $layer $x1 [expr {$yring - $g}] $x2 [expr {$yring + $g}]
    rect $layer [expr {0.0 - $g}] $y1 [expr {0.0 + $g}] $y2
    rect $layer [expr {$xring - $g}] $y1 [expr {$xring + $g}] $y2
}

# ports at the edges, trunks out through the ring and side ports on metal4
# The ring's implant sets the cell's edge, 0.625 outside its centre line.
set north [expr {$yring + 0.625}]
set south -0.625
set west -0.625
set east [expr {$xring + 0.625}]
set index {}
foreach net {vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr en_q ib_tia_q} {
    dict set index $net [expr {[dict size $index] + 1}]
}

rect metal1 30.0 $south 32.0 0.0
pin vss metal1 30.0 $south 32.0 [expr {$south + 0.4}] [dict get $index vss]
foreach net {vdd ib_tia vcm ib_tia_q} {
    extend $net [expr {$north - 0.2}]
    set x [dict get $trunk $net]
    pin $net metal3 [expr {$x - 0.2}] [expr {$north - 0.4}] [expr {$x + 0.2}] $north [dict get $index $net]
}
foreach net {vb_bleed rd} {
    extend $net [expr {$south + 0.2}]
    set x [dict get $trunk $net]
    pin $net metal3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$south + 0.4}] [dict get $index $net]
}
foreach {net y} {ibias 81.0 en 78.0 pre 21.58 en_q 84.0} {
    set x [dict get $trunk $net]
    stack 3 4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 $west [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    extend $net $y
    pin $net metal4 $west [expr {$y - 0.3}] [expr {$west + 0.4}] [expr {$y + 0.3}] [dict get $index $net]
}
foreach {net y} {vb_cg 70.0 vb_cs 60.0 csr 52.0} {
    set x [dict get $trunk $net]
    stack 3 4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 $x [expr {$y - 0.3}] $east [expr {$y + 0.3}]
    extend $net $y
    pin $net metal4 [expr {$east - 0.4}] [expr {$y - 0.3}] $east [expr {$y + 0.3}] [dict get $index $net]
}
set x [dict get $trunk vb_cs]
stack 3 4 [expr {$x - 0.2}] [expr {$ystrap + 0.3}] [expr {$x + 0.2}] [expr {$ystrap + 0.7}]

# trunks
dict for {net span} $reach {
    lassign $span low high
    set x [dict get $trunk $net]
    set high [expr {max($high, $low + 0.4)}]
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# inner nets on their trunks
foreach net {en_b pbias dtop tgt tbias cs_t cs_d1 snk ota_t ota_b ota_d} {
    set xt [dict get $trunk $net]
    lassign [dict get $reach $net] low high
    set y [expr {($low + $high) / 2.0}]
    pin $net metal3 [expr {$xt - 0.2}] [expr {$y - 0.2}] [expr {$xt + 0.2}] [expr {$y + 0.2}]
}

finish hm_bias
quit -noprompt
