drc off
snap internal
load hm_bleed
cellname delete (UNNAMED)
box 0 0 0 0

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

# one row of units, each a finger over its own degeneration resistor
# The replica sits on the axis and the cg slots sum to zero. The spare slot
# at -1 holds a dummy, which leaves cs off the axis by 1/24 of a slot.
set pitch 1.5
set cg_slots {-18 -15 -12 -9 -6 -4 1 3 6 9 12 15 18}
set dummy_slots {-20 -1 20}
set slots {}
for {set k -20} {$k <= 20} {incr k} {
    if {$k == 0} {
        dict set slots $k rb
    } elseif {$k in $dummy_slots} {
        dict set slots $k dummy
    } elseif {$k in $cg_slots} {
        dict set slots $k cg
    } else {
        dict set slots $k cs
    }
}

set finger {w 10 l 0.4 nf 1 guard 0}
set unit {l 18.72 guard 0}

# source, drain and resistor offsets from the finger centre
set xs -0.345
set xd 0.345
set yres -18.04

# metal3 rows: sources below the gate centre, drains above
set rows {
    bcg_s {-4.6 -3.4}
    bcs_s {-2.9 -1.7}
    cs_d {0.3 1.3}
    shield {1.65 2.15}
    cg_d {2.5 3.5}
    rd {3.85 4.65}
}
set source_net {cg bcg_s cs bcs_s rb {}}
set drain_net {cg cg_d cs cs_d rb rd}

set ygate 5.2
set ytap 6.7
set yvdd -29.0

proc via_column {layer x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect $layer [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc via2_on {net x} {
    global rows
    lassign [dict get $rows $net] bottom top
    rect via2 [expr {$x - 0.15}] [expr {$bottom + 0.2}] [expr {$x + 0.15}] [expr {$top - 0.2}]
}

dict for {k kind} $slots {
    set x [expr {$k * $pitch}]
    set x_source [expr {$x + $xs}]
    set x_drain [expr {$x + $xd}]

    # A dummy is drawn without its upper gate contact, so the gate rail passes
    # over it; the generator then centres it 0.18 um higher, which is undone here.
    if {$kind eq "dummy"} {
        place sky130_fd_pr__pfet_01v8_lvt M$k $x -0.18 [dict merge $finger {topc 0}]
    } else {
        place sky130_fd_pr__pfet_01v8_lvt M$k $x 0 $finger
    }
    place sky130_fd_pr__res_high_po_0p69 R$k $x_source $yres $unit

    # source down to the resistor head, drain up to the rows
    via_column via1 $x_source -4.75 -0.3
    via_column via1 $x_drain 0.3 1.2
    via_column via1 $x_source [expr {$yres + 9.6}] [expr {$yres + 11.1}]

    if {$kind eq "dummy"} {
        # source, drain and gate of a dummy on vdd, resistor shorted
        rect metal1 [expr {$x - 0.46}] -5.435 [expr {$x + 0.46}] -4.95
        rect metal2 [expr {$x_source - 0.25}] [expr {$yvdd - 1.8}] [expr {$x_source + 0.25}] -0.2
        rect metal2 [expr {$x_drain - 0.25}] 0.2 [expr {$x_drain + 0.25}] [expr {$ytap + 0.4}]
        via_column via1 $x_drain [expr {$ytap - 0.25}] [expr {$ytap + 0.25}]
        continue
    }
    # the lower gate contact alone is under the metal1 minimum area
    rect metal1 [expr {$x - 0.18}] -5.65 [expr {$x + 0.18}] -5.2
    rect metal2 [expr {$x_source - 0.25}] [expr {$yres + 9.45}] [expr {$x_source + 0.25}] -0.2
    # each drain stub stops at its own row to keep cg_d and cs_d apart
    set net [dict get $drain_net $kind]
    rect metal2 [expr {$x_drain - 0.25}] 0.2 [expr {$x_drain + 0.25}] [expr {[lindex [dict get $rows $net] 1] + 0.15}]
    via2_on $net $x_drain
    set net [dict get $source_net $kind]
    if {$net ne ""} {
        via2_on $net $x_source
    }
}

# metal3 rows along the group
set row_end [expr {19 * $pitch + 0.7}]
foreach net {bcg_s bcs_s cs_d cg_d} {
    lassign [dict get $rows $net] bottom top
    rect metal3 -$row_end $bottom $row_end $top
}
# vb_bleed between the two drain rows, which carry antiphase signals
lassign [dict get $rows shield] bottom top
rect metal3 -$row_end $bottom 33.6 $top
rect metal3 32.6 $bottom 33.6 [expr {$ygate + 0.7}]

pin bcg_s metal3 -20.0 -4.6 -19.0 -3.4
pin bcs_s metal3 -20.0 -2.9 -19.0 -1.7
pin rb_s metal2 -0.595 -6.2 -0.095 -5.6

# gate rail on metal1 over the upper contacts
rect metal1 -33.0 $ygate 33.6 [expr {$ygate + 0.4}]

# n-taps on vdd above the fingers and below the resistors
foreach y [list $ytap [expr {$yvdd - 1.8}]] {
    foreach {layer grow} {nsd 0.5 nsc 0.2 li 0.4 mcon 0.2 metal1 0.4} {
        rect $layer [expr {-30.3 - $grow}] [expr {$y - $grow}] [expr {30.3 + $grow}] [expr {$y + $grow}]
    }
}
rect nwell -31.5 [expr {$yvdd - 2.6}] 31.5 [expr {$ytap + 0.7}]

# vdd rail over the lower resistor heads and the lower tap
stack 1 3 -30.6 [expr {$yvdd - 2.0}] 30.6 [expr {$yvdd + 1.5}]
rect metal3 -1.0 [expr {$yvdd - 2.6}] 1.0 [expr {$yvdd - 1.9}]
pin vdd metal3 -1.0 [expr {$yvdd - 2.6}] 1.0 [expr {$yvdd - 2.1}] 1

# drains up to the edge facing the core
set ytop [expr {$ytap + 1.3}]
foreach {net x1 x2} {cg_d -3.0 -1.0 cs_d 1.0 3.0} {
    lassign [dict get $rows $net] bottom top
    rect via3 [expr {$x1 + 0.2}] [expr {$bottom + 0.2}] [expr {$x2 - 0.2}] [expr {$top - 0.2}]
    rect metal4 $x1 $bottom $x2 $ytop
}
pin cg_d metal4 -3.0 [expr {$ytop - 0.5}] -1.0 $ytop 2
pin cs_d metal4 1.0 [expr {$ytop - 0.5}] 3.0 $ytop 3

# rd and vb_bleed leave on the left edge
lassign [dict get $rows rd] bottom top
rect metal3 -33.0 $bottom 0.6 $top
pin rd metal3 -33.0 $bottom -32.0 $top 5
pin vb_bleed metal1 -33.0 $ygate -32.0 [expr {$ygate + 0.4}] 4

# gate decoupling beside the row, bottom plate on the vdd rail
set xcap 48.0
set ycap [expr {$yvdd - 2.1 + 15.2}]
place sky130_fd_pr__cap_mim_m3_1 Cbleed $xcap $ycap {w 30 l 30}
rect metal3 30.0 [expr {$yvdd - 2.1}] [expr {$xcap - 15.0}] [expr {$yvdd + 1.6}]
stack 1 4 32.7 [expr {$ygate - 0.2}] 33.5 [expr {$ygate + 0.6}]
rect metal4 32.6 [expr {$ycap + 13.0}] 33.6 [expr {$ygate + 0.7}]

finish hm_bleed
quit -noprompt
