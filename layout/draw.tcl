proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {device name x y params {orient 0}} {
    set parameters [dict merge [sky130::${device}_defaults] $params]
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# vias from metal lo up to metal hi over one rectangle, metals grown by 0.1
proc stack {lo hi x1 y1 x2 y2} {
    set cut {"" mcon via1 via2 via3 via4}
    set metal {li metal1 metal2 metal3 metal4 metal5}
    for {set k $lo} {$k <= $hi} {incr k} {
        rect [lindex $metal $k] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set k [expr {$lo + 1}]} {$k <= $hi} {incr k} {
        rect [lindex $cut $k] $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2 {port 0}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# drc in magic's full rules on the loaded cell
proc drc_report {} {
    select top cell
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "drc errors: $errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]"
        }
    }
}

# drc, then every cell saved and the gds written
proc finish {cell} {
    drc_report
    writeall force

    # Write the GDS from the saved cells. Cells fresh from the generators come out
    # without RPM on res_high_po, which extraction then reads as res_generic_po.
    load scratch
    foreach name [cellname list allcells] {
        if {$name ne "scratch"} {
            cellname delete $name
        }
    }
    load $cell
    gds write $cell.gds
}
