drc off
snap internal
load hm_core
cellname delete (UNNAMED)
box 0 0 0 0

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

# geometry
set pitch 33.06
set y1 20.0
set y2 [expr {$y1 + $pitch}]
set yccs 86.4
set yt 115.0
set yl 133.0
set yq 142.0

set mim {w 30 l 30}
set cg {w 6 l 0.18 nf 8 guard 0}
set cs {w 7 l 0.15 nf 12 guard 0}

# input dc block, two rows, the middle of the upper row left open for the cg_s strap
set n 0
foreach {row y} [list 1 $y1 2 $y2] {
    for {set k -4} {$k <= 4} {incr k} {
        if {$row == 2 && $k == 0} continue
        incr n
        set orient [expr {$k < 0 ? "h" : 0}]
        place sky130_fd_pr__cap_mim_m3_1 Cin$n [expr {$k * $pitch}] $y $mim $orient
    }
}

# bottom plates on rf_in
set xa [expr {4 * $pitch + 15.93}]
set xb [expr {$pitch - 15.93}]
rect metal3 -$xa [expr {$y1 - 15.2}] $xa [expr {$y1 + 15.2}]
rect metal3 -$xa [expr {$y1 + 15.2}] -$xb [expr {$y2 + 15.2}]
rect metal3 $xb [expr {$y1 + 15.2}] $xa [expr {$y2 + 15.2}]
pin rf_in metal3 -2 [expr {$y1 - 15.2}] 2 [expr {$y1 - 14.2}] 3

# top plates on cg_s, columns joined above the upper row
for {set k -4} {$k <= 4} {incr k} {
    set x [expr {$k * $pitch}]
    set ytop [expr {$k == 0 ? $y2 + 16.0 : $y2 - 14.0}]
    rect metal4 [expr {$x - 9}] [expr {$y1 + 14.0}] [expr {$x + 9}] $ytop
    if {$k != 0} {
        rect metal4 [expr {$x - 9}] [expr {$y2 + 14.0}] [expr {$x + 9}] [expr {$y2 + 16.0}]
    }
}
rect metal4 [expr {-4 * $pitch - 9}] [expr {$y2 + 15.6}] [expr {4 * $pitch + 9}] [expr {$y2 + 17.6}]

# cs gate coupling, one unit on the axis and one each side past the cg gate decoupling
set ybar [expr {$y2 + 15.6}]
set n 0
foreach x [list 0 [expr {-3 * $pitch}] [expr {3 * $pitch}]] {
    incr n
    set orient [expr {$x < 0 ? "h" : 0}]
    place sky130_fd_pr__cap_mim_m3_1 Ccs$n $x $yccs $mim $orient
    # bottom-plate tab ends 1.4 um above the input array capm, the capm.11 spacing to unrelated metal3
    rect metal3 [expr {$x - 10}] [expr {$ybar + 0.8}] [expr {$x + 10}] [expr {$yccs - 15.1}]
    rect via3 [expr {$x - 9.8}] [expr {$ybar + 1.0}] [expr {$x + 9.8}] [expr {$ybar + 1.8}]
}
pin cg_s metal4 -20 $ybar -18 [expr {$ybar + 2}]

# outer top plates joined to cs_g on metal5, across the cg_s strap and jogs
set ystrap [expr {$yccs + 16.0}]
foreach x [list [expr {-3 * $pitch}] [expr {3 * $pitch}]] {
    rect metal4 [expr {$x - 1.5}] [expr {$yccs + 10}] [expr {$x + 1.5}] [expr {$ystrap + 2.4}]
    rect via4 [expr {$x - 0.6}] [expr {$ystrap + 0.6}] [expr {$x + 0.6}] [expr {$ystrap + 1.8}]
}
rect via4 -0.6 [expr {$ystrap + 0.6}] 0.6 [expr {$ystrap + 1.8}]
rect metal5 [expr {-3 * $pitch - 1.5}] $ystrap [expr {3 * $pitch + 1.5}] [expr {$ystrap + 2.4}]

# cg_s up both sides of Ccs to the cg sources
set yjog [expr {$yt - 13.0}]
foreach side {-1 1} {
    set xo [expr {$side * 17.75}]
    rect metal4 [expr {$xo - 1.25}] $ybar [expr {$xo + 1.25}] [expr {$yjog + 2.0}]
    set xi [expr {$side * 12.0}]
    rect metal4 [expr {min($xo, $xi) - 2.05}] $yjog [expr {max($xo, $xi) + 2.05}] [expr {$yjog + 2.0}]
}

# cs_g from the Ccs top plate up the axis
rect metal4 -1.5 [expr {$yccs + 10}] 1.5 [expr {$yt - 4.0}]
pin cs_g metal4 -1.5 [expr {$yccs + 16}] 1.5 [expr {$yccs + 17}]

# one nfet of nf fingers centred on x: source columns joined below the centre,
# drain columns above, gate straps above and below, joined at both sides
proc fingers {name x y w nf params} {
    place sky130_fd_pr__nfet_01v8 $name $x $y $params
    set hw [expr {$w / 2.0}]
    set x0 [expr {$x - $nf * 0.24}]
    set xn [expr {$x + $nf * 0.24}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [expr {$x0 + 0.48 * $j}]
        rect metal1 [expr {$xj - 0.13}] [expr {$y - $hw}] [expr {$xj + 0.13}] [expr {$y + $hw}]
        if {$j % 2 == 0} {
            rect via1 [expr {$xj - 0.13}] [expr {$y - $hw + 0.2}] [expr {$xj + 0.13}] [expr {$y - 0.2}]
        } else {
            rect via1 [expr {$xj - 0.13}] [expr {$y + 0.2}] [expr {$xj + 0.13}] [expr {$y + $hw - 0.2}]
        }
    }
    set xl [expr {$x0 - 0.115 - 0.5}]
    set xr [expr {$xn + 0.115 + 0.5}]
    rect metal1 $xl [expr {$y + $hw + 0.16}] $xr [expr {$y + $hw + 0.39}]
    rect metal1 $xl [expr {$y - $hw - 0.39}] $xr [expr {$y - $hw - 0.16}]
    rect metal1 $xl [expr {$y - $hw - 0.39}] [expr {$xl + 0.3}] [expr {$y + $hw + 0.39}]
    rect metal1 [expr {$xr - 0.3}] [expr {$y - $hw - 0.39}] $xr [expr {$y + $hw + 0.39}]
    return [dict create x0 $x0 xn $xn xl $xl xr $xr hw $hw]
}

# transconductor, cg and cs halves placed A B B A, bars on metal2 and metal3
proc mosfet {name x y w nf params} {
    set device [fingers $name $x $y $w $nf $params]
    dict with device {}
    set x1 [expr {$x0 + 0.48}]
    set xm [expr {$xn - 0.48}]
    foreach {layer gap} {metal2 0.15 metal3 0.2} {
        rect $layer [expr {$x0 - 0.13}] [expr {$y - $hw + 0.1}] [expr {$xn + 0.13}] [expr {$y - $gap}]
        rect $layer [expr {$x1 - 0.13}] [expr {$y + $gap}] [expr {$xm + 0.13}] [expr {$y + $hw - 0.1}]
    }
    rect via2 [expr {$x0 - 0.1}] [expr {$y - $hw + 0.3}] [expr {$xn + 0.1}] [expr {$y - 0.3}]
    rect via2 [expr {$x1 - 0.1}] [expr {$y + 0.3}] [expr {$xm + 0.1}] [expr {$y + $hw - 0.3}]
    return [list $x0 $xn $x1 $xm $xl $xr $hw]
}

set yvbcg [expr {$yt + 4.1}]
set ycsg [expr {$yt - 4.6}]
set yvss [expr {$yt - 8.0}]
foreach {name x} {Mcga -12.0 Mcgb 12.0} {
    lassign [mosfet $name $x $yt 6 8 $cg] x0 xn x1 xm xl xr hw
    # cg_s: source bar to metal4 and down
    rect via3 [expr {$x0 - 0.05}] [expr {$yt - $hw + 0.35}] [expr {$xn + 0.05}] [expr {$yt - 0.35}]
    rect metal4 [expr {$x - 2.05}] $yjog [expr {$x + 2.05}] [expr {$yt - 0.2}]
    # cg_d: drain trunk up to the metal4 bar
    rect metal3 [expr {$x1 - 0.13}] [expr {$yt + 0.2}] [expr {$xm + 0.13}] [expr {$yt + 12.0}]
    rect via3 [expr {$x1 - 0.05}] [expr {$yt + 10.2}] [expr {$xm + 0.05}] [expr {$yt + 11.8}]
    # vb_cg: gate strap up to the rail
    rect metal1 $xl [expr {$yt + $hw + 0.16}] $xr [expr {$yvbcg + 0.5}]
    rect via1 [expr {$xl + 0.1}] [expr {$yvbcg + 0.05}] [expr {$xr - 0.1}] [expr {$yvbcg + 0.45}]
}
rect metal4 -14.0 [expr {$yt + 10.0}] 14.0 [expr {$yt + 12.0}]

foreach {name x} {Mcsa -4.5 Mcsb 4.5} {
    lassign [mosfet $name $x $yt 7 12 $cs] x0 xn x1 xm xl xr hw
    # vss: source trunk down to the vss bar
    rect metal3 [expr {$x0 - 0.13}] [expr {$yt - 8.0}] [expr {$xn + 0.13}] [expr {$yt - 0.2}]
    # cs_d: drain trunk up to the bar
    rect metal3 [expr {$x1 - 0.13}] [expr {$yt + 0.2}] [expr {$xm + 0.13}] [expr {$yt + 8.0}]
    # cs_g: gate strap down to the rail
    rect metal1 $xl $ycsg $xr [expr {$yt - $hw - 0.16}]
    rect via1 [expr {$xl + 0.1}] [expr {$ycsg + 0.05}] [expr {$xr - 0.1}] [expr {$ycsg + 0.45}]
}
rect metal3 -7.0 [expr {$yt + 6.0}] 7.0 [expr {$yt + 8.0}]

# gate bias replicas, one finger at each end of the group
# Each grows outwards from its inner column, and the tap ring follows its outer edge.
proc replica {name xin side w params} {
    global yt
    set nf [dict get $params nf]
    set x [expr {$xin + $side * $nf * 0.24}]
    set device [fingers $name $x $yt $w $nf $params]
    dict with device {}
    set xd [expr {$x0 + 0.48 * ($nf - 1 + $nf % 2)}]
    set xs [expr {$x0 + 0.48 * ($nf - $nf % 2)}]
    rect metal2 [expr {$x0 - 0.13}] [expr {$yt - $hw + 0.1}] [expr {$xs + 0.13}] [expr {$yt - 0.15}]
    rect metal2 [expr {$x0 + 0.35}] [expr {$yt + 0.15}] [expr {$xd + 0.13}] [expr {$yt + $hw - 0.1}]
    return [dict create xl $xl xr $xr hw $hw source $x0 drain [expr {$x0 + 0.48}]]
}

# cg replica left of xmcga, gate and drains on vb_cg, source over rb x 16 to vss
set rcg [replica Mrcg -16.26 -1 6 {w 6 l 0.18 nf 1 guard 0}]
dict with rcg {
    rect metal1 $xl [expr {$yt + $hw + 0.16}] $xr [expr {$yvbcg + 0.5}]
    rect via1 [expr {$xl + 0.1}] [expr {$yvbcg + 0.05}] [expr {$xr - 0.1}] [expr {$yvbcg + 0.45}]
    rect metal2 [expr {$drain - 0.13}] [expr {$yt + $hw - 0.2}] [expr {$drain + 0.13}] [expr {$yvbcg + 0.2}]
}

# The resistor hangs from its top head, so the bottom head's strap to the vss bar
# follows any length.
set xrr -30.5
set lrr 24.5
set yrtop [expr {$yt - 1.5}]
set yrr [expr {$yrtop - $lrr / 2.0 - 1.0}]
set yrbot [expr {$yrr - $lrr / 2.0 - 1.0}]
place sky130_fd_pr__res_high_po_1p41 Rrb $xrr $yrr [list l $lrr guard 0]
rect via1 [expr {$xrr - 0.13}] [expr {$yrtop - 0.13}] [expr {$xrr + 0.13}] [expr {$yrtop + 0.13}]
rect metal2 [expr {$xrr - 0.3}] [expr {$yrtop - 0.2}] [expr {[dict get $rcg source] + 0.13}] [expr {$yrtop + 0.2}]
pin rcg_s metal2 [expr {$xrr + 2.0}] [expr {$yrtop - 0.2}] [expr {$xrr + 2.4}] [expr {$yrtop + 0.2}]
stack 1 3 [expr {$xrr - 0.14}] [expr {$yrbot - 0.14}] [expr {$xrr + 0.14}] [expr {$yrbot + 0.14}]
rect metal3 [expr {$xrr - 0.3}] [expr {min($yrbot, $yvss) - 0.3}] [expr {$xrr + 0.3}] [expr {max($yrbot, $yvss + 1.0) + 0.3}]

# cs replica right of xmcgb, gate on vb_cs, drains on csr
set rcs [replica Mrcs 16.26 1 7 {w 7 l 0.15 nf 1 guard 0}]
set xrg 27.0
set yrg [expr {$ycsg + 0.25 - 5.75}]
dict with rcs {
    stack 2 3 [expr {$source - 0.14}] [expr {$yt - 2.0}] [expr {$source + 0.14}] [expr {$yt - 1.0}]
    rect metal3 [expr {$source - 0.24}] [expr {$yvss + 1.0}] [expr {$source + 0.24}] [expr {$yt - 1.0}]
    stack 2 3 [expr {$drain - 0.14}] [expr {$yt + 1.0}] [expr {$drain + 0.14}] [expr {$yt + 2.0}]
    rect metal3 [expr {$drain - 0.24}] [expr {$yt + 1.0}] [expr {$drain + 0.24}] [expr {$yt + 9.0}]
    pin csr metal3 [expr {$drain - 0.24}] [expr {$yt + 8.0}] [expr {$drain + 0.24}] [expr {$yt + 9.0}] 12
    rect metal1 [expr {$xr - 0.3}] [expr {$yrg - 6.05}] $xr [expr {$yt - $hw - 0.16}]
    rect metal1 [expr {$xr - 0.3}] [expr {$yrg - 6.05}] $xrg [expr {$yrg - 5.45}]
}

# tap ring round the transconductor and its replicas
set xring [expr {max(-[dict get $rcg xl], [dict get $rcs xr]) + 1.2}]
foreach {layer g} {psd 0.3 psc 0.1 li 0.2} {
    rect $layer [expr {-$xring - $g}] [expr {$yt - 5.6 - $g}] [expr {$xring + $g}] [expr {$yt - 5.6 + $g}]
    rect $layer [expr {-$xring - $g}] [expr {$yt + 5.6 - $g}] [expr {$xring + $g}] [expr {$yt + 5.6 + $g}]
    rect $layer [expr {-$xring - $g}] [expr {$yt - 5.6 - $g}] [expr {-$xring + $g}] [expr {$yt + 5.6 + $g}]
    rect $layer [expr {$xring - $g}] [expr {$yt - 5.6 - $g}] [expr {$xring + $g}] [expr {$yt + 5.6 + $g}]
}

# gate rails
rect metal2 -33.0 $yvbcg 33.0 [expr {$yvbcg + 0.5}]
rect metal2 -8.0 $ycsg [expr {$xrg + 0.4}] [expr {$ycsg + 0.5}]
rect metal2 -0.6 $ycsg 0.6 [expr {$yt - 3.9}]
stack 2 4 -0.5 [expr {$ycsg + 0.05}] 0.5 [expr {$ycsg + 0.55}]

# vss bar, joined to the cs sources, the decoupling plates and the ring
rect metal3 -226.0 $yvss 226.0 [expr {$yvss + 2.0}]
pin vss metal3 -1 $yvss 1 [expr {$yvss + 2}] 2

# cg gate decoupling, bottom plates on vss
place sky130_fd_pr__cap_mim_m3_1 Cgatea -52.0 $yt $mim h
place sky130_fd_pr__cap_mim_m3_1 Cgateb 52.0 $yt $mim
foreach side {-1 1} {
    set xs [expr {$side * 32.0}]
    rect metal4 [expr {min($xs, $side * 45.0) - 1.0}] [expr {$yvbcg - 0.5}] [expr {max($xs, $side * 45.0) + 1.0}] [expr {$yvbcg + 1.0}]
    stack 2 4 [expr {$xs - 0.8}] [expr {$yvbcg - 0.3}] [expr {$xs + 0.8}] [expr {$yvbcg + 0.8}]
}
pin vb_cg metal2 -33.0 $yvbcg -31.0 [expr {$yvbcg + 0.5}] 10

# r_b from cg_s to vss
set xrb -24.0
set yrb [expr {$yt - 14.0}]
place sky130_fd_pr__res_high_po_5p73 Rb $xrb $yrb {l 5.25}
stack 1 3 [expr {$xrb - 2.6}] [expr {$yrb + 2.75}] [expr {$xrb + 2.6}] [expr {$yrb + 4.5}]
rect metal3 [expr {$xrb - 2.7}] [expr {$yrb + 2.65}] [expr {$xrb + 2.7}] [expr {$yvss + 1.0}]
stack 1 4 [expr {$xrb - 2.6}] [expr {$yrb - 4.5}] [expr {$xrb + 2.6}] [expr {$yrb - 2.75}]
rect metal4 [expr {$xrb - 2.7}] [expr {$yrb - 4.6}] -16.5 [expr {$yrb - 2.65}]

# r_g from vb_cs to cs_g
place sky130_fd_pr__res_high_po_0p69 Rg $xrg $yrg {l 9.5}
rect via1 [expr {$xrg - 0.17}] [expr {$ycsg + 0.05}] [expr {$xrg + 0.17}] [expr {$ycsg + 0.45}]
rect metal1 [expr {$xrg - 0.29}] [expr {$yrg - 6.8}] [expr {$xrg + 0.29}] [expr {$yrg - 4.72}]
pin vb_cs metal1 [expr {$xrg - 0.29}] [expr {$yrg - 6.7}] [expr {$xrg + 0.29}] [expr {$yrg - 4.8}] 11

# loads: dummy, R_Lcg, R_Lcs, R_Lcg, dummy
place sky130_fd_pr__res_high_po_2p85 Rl 0 $yl {l 4.13 nx 5 viagl 100 viagr 100}
set ptop [list [expr {$yl + 2.2}] [expr {$yl + 3.9}]]
set pbot [list [expr {$yl - 3.9}] [expr {$yl - 2.2}]]
foreach side {-1 1} {
    foreach pad [list $ptop $pbot] {
        lassign $pad ya yb
        rect metal1 [expr {$side * 8.765}] $ya [expr {$side * 7.9}] $yb
    }
}
# vdd on the tops of the right R_Lcg unit and R_Lcs
rect metal2 -1.4 [lindex $ptop 0] 20.0 [lindex $ptop 1]
rect via1 2.06 [expr {[lindex $ptop 0] + 0.1}] 4.6 [expr {[lindex $ptop 1] - 0.1}]
rect via1 -1.27 [expr {[lindex $ptop 0] + 0.1}] 1.27 [expr {[lindex $ptop 1] - 0.1}]
pin vdd metal2 18.0 [lindex $ptop 0] 20.0 [lindex $ptop 1] 1

# series node of R_Lcg across the bottom on metal4
stack 1 4 -4.5 [expr {[lindex $pbot 0] + 0.1}] -2.16 [expr {[lindex $pbot 1] - 0.1}]
stack 1 4 2.16 [expr {[lindex $pbot 0] + 0.1}] 4.5 [expr {[lindex $pbot 1] - 0.1}]
rect metal4 -4.6 [lindex $pbot 0] 4.6 [lindex $pbot 1]

# quad and output coupling
source [file join $here hm_quad.tcl]
set quad [hm_quad::draw -223.0 $yq]
set yqtop [expr {$yq + [dict get $quad height]}]

# cs_d into the bottom of R_Lcs and on up to its coupling array
stack 1 3 -1.1 [expr {[lindex $pbot 0] + 0.1}] 1.1 [expr {[lindex $pbot 1] - 0.1}]
rect metal3 -1.2 [expr {$yt + 6.0}] 1.2 [expr {$yq - 1.0}]
rect via3 -1.0 [expr {$yq - 2.8}] 1.0 [expr {$yq - 1.2}]
lassign [dict get $quad cs_d] layer xcs ycs
rect metal4 -1.2 [expr {$yq - 3.0}] [expr {$xcs + 0.5}] [expr {$yq - 1.0}]
rect metal4 [expr {$xcs - 0.5}] [expr {$yq - 3.0}] [expr {$xcs + 0.5}] [expr {$ycs + 0.5}]
pin cs_d metal3 -1.2 [expr {$yq - 5.0}] 1.2 [expr {$yq - 4.0}] 9

# cg_d into the top of the left R_Lcg unit and on up to its coupling array
stack 1 4 -4.5 [expr {[lindex $ptop 0] + 0.1}] -2.16 [expr {[lindex $ptop 1] - 0.1}]
rect metal4 -13.0 [lindex $ptop 0] -2.06 [lindex $ptop 1]
rect metal4 -13.0 [expr {$yt + 10.0}] -10.5 [expr {$yq - 1.0}]
lassign [dict get $quad cg_d] layer xcg ycg
rect metal4 -13.0 [expr {$yq - 3.0}] [expr {$xcg + 0.5}] [expr {$yq - 1.0}]
rect metal4 [expr {$xcg - 0.5}] [expr {$yq - 3.0}] [expr {$xcg + 0.5}] [expr {$ycg + 0.5}]
pin cg_d metal4 -13.0 [expr {$yq - 5.0}] -10.5 [expr {$yq - 4.0}] 8

# quad ports on the edge facing the amplifiers, the Q pair on the Q side
foreach {net index} {lo_p 4 lo_n 5 bb_p 6 bb_n 7 lo_qp 13 lo_qn 14 bb_qp 15 bb_qn 16} {
    lassign [dict get $quad $net] layer px py
    pin $net metal4 [expr {$px - 0.4}] [expr {$py - 0.8}] [expr {$px + 0.4}] $py $index
}

# substrate ring on vss
set rx 228.0
set ry0 -5.0
set ry1 [expr {$yqtop + 5.0}]
foreach {layer g} {psd 0.5 psc 0.2 li 0.4 mcon 0.2 metal1 0.4} {
    rect $layer [expr {-$rx - $g}] [expr {$ry0 - $g}] [expr {$rx + $g}] [expr {$ry0 + $g}]
    rect $layer [expr {-$rx - $g}] [expr {$ry1 - $g}] [expr {$rx + $g}] [expr {$ry1 + $g}]
    rect $layer [expr {-$rx - $g}] [expr {$ry0 - $g}] [expr {-$rx + $g}] [expr {$ry1 + $g}]
    rect $layer [expr {$rx - $g}] [expr {$ry0 - $g}] [expr {$rx + $g}] [expr {$ry1 + $g}]
}
foreach side {-1 1} {
    set xs [expr {$side * $rx}]
    stack 1 3 [expr {$xs - 0.3}] [expr {$yvss + 0.2}] [expr {$xs + 0.3}] [expr {$yvss + 1.8}]
    rect metal3 [expr {min($xs, $side * 226.0) - 0.4}] $yvss [expr {max($xs, $side * 226.0) + 0.4}] [expr {$yvss + 2.0}]
}
lassign [dict get $quad vss] layer xv yv
rect metal1 [expr {-$rx}] [expr {$yv - 0.5}] $xv [expr {$yv + 0.5}]
rect metal1 [expr {-$xv}] [expr {$yv - 0.5}] $rx [expr {$yv + 0.5}]

finish hm_core
quit -noprompt
