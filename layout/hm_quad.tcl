namespace eval hm_quad {
    variable width 446.0
    variable height 56.0
    variable axis 223.0

    # half switches abut on their guard rings
    variable pitch 4.98
    variable row_y 39.9
    variable array_y 0.5
    variable order {a b c d d c b a}
    variable nets {
        a {q_cg lo_p bb_p}
        b {q_cg lo_n bb_n}
        c {q_cs lo_p bb_n}
        d {q_cs lo_n bb_p}
    }

    variable q_order {e f g h h g f e}
    variable q_nets {
        e {q_cg lo_qp bb_qp}
        f {q_cg lo_qn bb_qn}
        g {q_cs lo_qp bb_qn}
        h {q_cs lo_qn bb_qp}
    }

    # bus rows, bottom and top edge of each
    # The four lo rows lie together between the bb rows, so every gate stub
    # crosses all four and only the outer two have a bb neighbour.
    variable bus {
        q_cg {33.1 33.7}
        q_cs {35.0 35.6}
        bb_p {44.4 45.4}
        bb_qp {45.8 46.8}
        lo_p {47.2 48.2}
        lo_n {48.6 49.6}
        lo_qp {50.0 51.0}
        lo_qn {51.4 52.4}
        bb_n {52.8 53.8}
        bb_qn {54.2 55.2}
    }

    # entries from the top edge, by offset from the axis
    # Each bb pair's entries lie 12 um apart like hm_tia's bb pins, so the two
    # lines of a pair reach their amplifier with one length.
    variable entries {
        bb_p -20.0 bb_n -8.0 lo_p -4.5 lo_n -1.5
        lo_qp 1.5 lo_qn 4.5 bb_qp 8.0 bb_qn 20.0
    }

    variable origin {0 0}
}

proc hm_quad::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc hm_quad::rect {layer x1 y1 x2 y2} {
    variable origin
    lassign $origin x0 y0
    box values [snap [expr {$x0 + min($x1, $x2)}]] [snap [expr {$y0 + min($y1, $y2)}]] \
        [snap [expr {$x0 + max($x1, $x2)}]] [snap [expr {$y0 + max($y1, $y2)}]]
    paint $layer
}

proc hm_quad::label_net {name layer x1 y1 x2 y2} {
    variable origin
    lassign $origin x0 y0
    box values [snap [expr {$x0 + $x1}]] [snap [expr {$y0 + $y1}]] \
        [snap [expr {$x0 + $x2}]] [snap [expr {$y0 + $y2}]]
    label $name c $layer
}

# place a generated device with its bounding box centred on (x, y)
proc hm_quad::device {generator name parameters x y {orientation {}}} {
    variable origin
    lassign $origin x0 y0
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::$generator $name \
        {*}[dict merge [sky130::${generator}_defaults] $parameters]
    select cell $name
    switch -- $orientation {
        mirror {sideways}
        up {rotate 270}
    }
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x0 + $x - ($x2 - $x1) / 2.0}]] [snap [expr {$y0 + $y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc hm_quad::bus_span {net} {
    variable bus
    return [dict get $bus $net]
}

proc hm_quad::via {layer x net {half_width 0.15} {half_height 0.3}} {
    lassign [bus_span $net] bottom top
    set middle [expr {($bottom + $top) / 2.0}]
    rect $layer [expr {$x - $half_width}] [expr {$middle - $half_height}] \
        [expr {$x + $half_width}] [expr {$middle + $half_height}]
}

# one half switch centred at (x, y), mirrored when side is -1
proc hm_quad::half {name x y side q lo bb} {
    # Source metal covers the upper 80 % of each strip and drain metal the lower
    # 80 %. That takes 0.6 fF of drain to source coupling off each half, which
    # q_cg and q_cs need with sixteen halves, for about 1 % more on-resistance in
    # the local interconnect.
    set mos_params {w 6 l 0.15 nf 8 guard 1 viasrc -80 viadrn +80}
    device sky130_fd_pr__nfet_01v8_lvt $name $mos_params $x $y \
        [expr {$side < 0 ? "mirror" : ""}]

    # gate straps over the alternating poly contacts, joined at one side
    rect m1 [expr {$x - $side * 1.345}] [expr {$y + 3.16}] [expr {$x + $side * 2.34}] [expr {$y + 3.48}]
    rect m1 [expr {$x - $side * 1.825}] [expr {$y - 3.39}] [expr {$x + $side * 2.34}] [expr {$y - 3.16}]
    rect m1 [expr {$x + $side * 2.20}] [expr {$y - 3.39}] [expr {$x + $side * 2.34}] [expr {$y + 3.48}]

    # sources on the five outer strips, drains on the four inner ones
    # The strips are narrower than a via1, so each via gets its own m1 surround.
    foreach offset {-1.92 -0.96 0 0.96 1.92} {
        rect m1 [expr {$x + $offset - 0.13}] [expr {$y + 1.47}] [expr {$x + $offset + 0.13}] [expr {$y + 2.53}]
        rect via1 [expr {$x + $offset - 0.13}] [expr {$y + 1.5}] [expr {$x + $offset + 0.13}] [expr {$y + 2.5}]
    }
    rect m2 [expr {$x - 2.08}] [expr {$y + 1.3}] [expr {$x + 2.08}] [expr {$y + 2.7}]
    foreach offset {-1.44 -0.48 0.48 1.44} {
        rect m1 [expr {$x + $offset - 0.13}] [expr {$y - 2.53}] [expr {$x + $offset + 0.13}] [expr {$y - 1.47}]
        rect via1 [expr {$x + $offset - 0.13}] [expr {$y - 2.5}] [expr {$x + $offset + 0.13}] [expr {$y - 1.5}]
    }
    rect m2 [expr {$x - 1.60}] [expr {$y - 2.7}] [expr {$x + 1.60}] [expr {$y - 1.3}]

    # gate stub to the lo rows, source stub to the bb rows
    # Every gate stub runs to the top lo row and every source stub to the top bb
    # row, so the four lo lines (and the four bb lines) carry equal lengths and
    # equal crossings.
    set gate_x [expr {$x - $side * 0.96}]
    rect via1 [expr {$gate_x - 0.13}] [expr {$y + 3.19}] [expr {$gate_x + 0.13}] [expr {$y + 3.45}]
    rect m2 [expr {$gate_x - 0.25}] [expr {$y + 3.16}] [expr {$gate_x + 0.25}] [lindex [bus_span lo_qn] 1]
    via via2 $gate_x $lo

    set source_x [expr {$x + $side * 0.96}]
    rect m2 [expr {$source_x - 0.25}] [expr {$y + 1.3}] [expr {$source_x + 0.25}] [lindex [bus_span bb_qn] 1]
    via via2 $source_x $bb

    # drain stub down to its q row
    rect m2 [expr {$x - 0.25}] [lindex [bus_span $q] 0] [expr {$x + 0.25}] [expr {$y - 1.3}]
    via via2 $x $q 0.15 0.2
}

proc hm_quad::draw {x y} {
    variable width
    variable height
    variable axis
    variable pitch
    variable row_y
    variable array_y
    variable order
    variable nets
    variable q_order
    variable q_nets
    variable entries
    variable origin
    set origin [list $x $y]
    set saved_units [units]
    units microns

    # output coupling arrays, bottom-plate strips toward the quad
    # A column of seven turned by 270 degrees is 221.2 x 31.86, with the generator's
    # bottom-plate strip from 31.36 to 31.84 above its lower edge.
    set mim_params {w 30 l 30 nx 1 ny 7}
    set array_middle [expr {$array_y + 15.93}]
    device sky130_fd_pr__cap_mim_m3_1 cqcg $mim_params [expr {$axis - 112.0}] $array_middle up
    device sky130_fd_pr__cap_mim_m3_1 cqcs $mim_params [expr {$axis + 112.0}] $array_middle up

    # top plates reached from below
    rect m4 [expr {$axis - 5.5}] 0 [expr {$axis - 4.5}] 2.0
    rect m4 [expr {$axis + 4.5}] 0 [expr {$axis + 5.5}] 2.0

    # both quads in one row, a e b f c g d h h d g c f b e a
    # I and Q alternate and each half meets its twin mirrored about the axis, so
    # both quads are common-centroid about it and only the middle pair is of one
    # quad. Every second half is mirrored, so the gate jumpers face each other in
    # pairs and no lo line runs beside a source strip of another half.
    set row {}
    foreach i_kind [lrange $order 0 3] q_kind [lrange $q_order 0 3] {
        lappend row $i_kind $q_kind
    }
    foreach i_kind [lrange $order 4 7] q_kind [lrange $q_order 4 7] {
        lappend row $q_kind $i_kind
    }
    set all_nets [dict merge $nets $q_nets]
    set count [expr {[llength $row] / 2}]
    set seen {}
    set index 0
    foreach kind $row {
        set center [expr {$axis + ($index - ($count - 0.5)) * $pitch}]
        set side [expr {$index % 2 == 0 ? 1 : -1}]
        lassign [dict get $all_nets $kind] q lo bb
        dict incr seen $kind
        half "mq${kind}[dict get $seen $kind]" $center $row_y $side $q $lo $bb
        incr index
    }
    set row_half [expr {($count - 0.5) * $pitch}]

    # bus rows
    foreach net {bb_p bb_qp lo_p lo_n lo_qp lo_qn bb_n bb_qn} {
        lassign [bus_span $net] bottom top
        rect m3 [expr {$axis - $row_half - 1.2}] $bottom [expr {$axis + $row_half + 1.2}] $top
    }
    lassign [bus_span q_cg] bottom top
    rect m3 [expr {$axis - $row_half - 0.4}] $bottom [expr {$axis + $row_half + 0.4}] $top
    set inner_half [expr {($count / 2 - 0.5) * $pitch}]
    lassign [bus_span q_cs] bottom top
    rect m3 [expr {$axis - $inner_half - 0.4}] $bottom [expr {$axis + $inner_half + 0.4}] $top

    # q rows down to the bottom-plate strips
    set strip_bottom [expr {$array_y + 31.36}]
    rect m4 [expr {$axis - 5.5}] $strip_bottom [expr {$axis - 4.5}] [lindex [bus_span q_cg] 1]
    via via3 [expr {$axis - 5.0}] q_cg 0.3 0.2
    rect m4 [expr {$axis + 4.5}] $strip_bottom [expr {$axis + 5.5}] [lindex [bus_span q_cs] 1]
    via via3 [expr {$axis + 5.0}] q_cs 0.3 0.2

    # entries from the top edge
    # Each entry runs on to the lowest row of its kind, so all four lo entries
    # have one length, and all four bb entries another.
    dict for {net offset} $entries {
        set entry_x [expr {$axis + $offset}]
        set lower [expr {[string match lo_* $net] ? "lo_p" : "bb_p"}]
        rect m4 [expr {$entry_x - 0.5}] [lindex [bus_span $lower] 0] [expr {$entry_x + 0.5}] $height
        via via3 $entry_x $net 0.3 0.3
    }

    # guard rings to vss along the top and bottom rows and the outer sides
    set ring [expr {$count * $pitch}]
    set left [expr {$axis - $ring}]
    set right [expr {$axis + $ring}]
    foreach sign {1 -1} {
        rect mcon [expr {$left - 0.085}] [expr {$row_y + $sign * 3.70}] [expr {$right + 0.085}] [expr {$row_y + $sign * 3.87}]
        rect m1 [expr {$left - 0.115}] [expr {$row_y + $sign * 3.64}] [expr {$right + 0.115}] [expr {$row_y + $sign * 3.93}]
    }
    foreach edge [list $left $right] {
        rect mcon [expr {$edge - 0.085}] [expr {$row_y - 3.39}] [expr {$edge + 0.085}] [expr {$row_y + 3.39}]
        rect m1 [expr {$edge - 0.115}] [expr {$row_y - 3.93}] [expr {$edge + 0.115}] [expr {$row_y + 3.93}]
    }
    rect m1 0 [expr {$row_y - 0.5}] $left [expr {$row_y + 0.5}]
    rect m1 $right [expr {$row_y - 0.5}] $width [expr {$row_y + 0.5}]

    # internal nets that benches probe
    foreach net {q_cg q_cs} offset {-10.0 5.0} {
        lassign [bus_span $net] bottom top
        label_net $net m3 [expr {$axis + $offset}] $bottom [expr {$axis + $offset + 1.0}] $top
    }

    units {*}$saved_units
    set points [dict create \
        cg_d [list m4 [expr {$x + $axis - 5.0}] $y] \
        cs_d [list m4 [expr {$x + $axis + 5.0}] $y] \
        vss [list m1 $x [expr {$y + $row_y}]]]
    dict for {net offset} $entries {
        dict set points $net [list m4 [expr {$x + $axis + $offset}] [expr {$y + $height}]]
    }
    return [dict merge [dict create width $width height $height] $points]
}
