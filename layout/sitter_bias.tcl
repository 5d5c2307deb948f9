# sitter_bias macro: the output mirrors, the core and the start-up stacked, the filter's MIM array
# over the lower two, and the nets between the blocks through a channel on the right
foreach part {bias_core bias_startup bias_filter bias_outputs} {
    source layout/$part.tcl
}
load sitter_bias

proc sitter_bias_draw {} {
    # Block origins (um); bias_outputs is mirrored so that its bias inputs face the channel
    set outputs_width 90.6
    set core_y 26.6
    set startup_y 67.4
    set height [expr {$startup_y + 26.7}]
    foreach {block x y} [list bias_outputs 0 0 bias_core 0 $core_y bias_startup 0 $startup_y \
                             bias_filter 0 0] {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $block child 0 0
        identify x$block
    }
    select cell xbias_outputs
    sideways
    select clear

    # Channel: one metal4 trunk a net, power trunks at the far right
    array set trunk {NBIAS 112.6 PCORE 113.6 VCASP 114.6 PWDD 115.6 PWDBD 116.6 VCASN 117.6
                     PBIAS 118.6 PBIAS_F 119.6}
    set vss_x {120.5 122.5}
    set vdd_x {123.3 125.3}
    set right 125.3

    # Pin heights in the macro (um)
    set core_pins {PCORE 27.8 NBIAS 28.5 VCASP 29.2 VCASN 29.9 PBIAS 30.6 PWDD 32.7 PWDBD 33.4}
    set startup_pins {PWDD 25.675 PWDBD 16.3 PCORE 23.2 VCASP 22.4 NBIAS 26.3}
    set outputs_pins {PBIAS_F 19.05 VCASP 14.16 VCASN 10.47 PWDD 12.31}
    set filter_pins {PBIAS 111.45 45.685 PBIAS_F 110.92 26.55}
    set reach [dict create]

    # Metal2 stubs from the blocks' pins to their trunks
    foreach {net y} $core_pins {
        sitter_bias_stub $net 62.9 [expr {$core_y + $y}] $trunk($net) reach
    }
    foreach {net y} $startup_pins {
        sitter_bias_stub $net 111.655 [expr {$startup_y + $y}] $trunk($net) reach
    }
    foreach {net y} $outputs_pins {
        sitter_bias_stub $net [expr {$outputs_width - 0.3}] $y $trunk($net) reach
    }
    foreach {net x y} $filter_pins {
        sitter_bias_stub $net $x $y $trunk($net) reach
    }

    # Trunks from the lowest to the highest stub of each net
    dict for {net heights} $reach {
        set heights [lsort -real $heights]
        paint_box metal4 [expr {$trunk($net) - 0.25}] [expr {[lindex $heights 0] - 0.3}] \
            [expr {$trunk($net) + 0.25}] [expr {[lindex $heights end] + 0.3}]
    }

    # Supply rails out to the power trunks
    set vss_rails [list 0.0 0.5 $core_y [expr {$core_y + 1.0}] [expr {$startup_y + 26.2}] $height]
    set vdd_rails [list 25.05 25.55 [expr {$core_y + 39.2}] [expr {$core_y + 40.2}] \
                       $startup_y [expr {$startup_y + 0.5}]]
    foreach {y1 y2} $vss_rails {
        sitter_bias_rail $y1 $y2 $vss_x
    }
    foreach {y1 y2} $vdd_rails {
        sitter_bias_rail $y1 $y2 $vdd_x
    }
    paint_box metal4 [lindex $vss_x 0] 0.0 [lindex $vss_x 1] $height
    paint_box metal4 [lindex $vdd_x 0] 0.0 [lindex $vdd_x 1] $height

    # Filter supplies: its VDD pad down onto the outputs' rail, its ring up from the core's rail
    via_at via1 111.4 25.3
    paint_box metal1 75.0 [expr {$core_y + 0.9}] 75.47 29.0

    # Macro pins: PWD, ISRC0 and ISNK0 run out to the right edge, ISRC1 and ISNK1 are at the left
    set pwd_y [expr {$core_y + 31.3}]
    paint_box metal2 62.9 [expr {$pwd_y - 0.15}] $right [expr {$pwd_y + 0.15}]
    foreach y {16.3 7.85} {
        paint_box metal2 [expr {$outputs_width - 0.3}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    set number 0
    foreach {name use direction layer x1 y1 x2 y2} [list \
            VDD power inout metal4 [lindex $vdd_x 0] 0.0 [lindex $vdd_x 1] $height \
            VSS ground inout metal4 [lindex $vss_x 0] 0.0 [lindex $vss_x 1] $height \
            PWD signal input metal2 [expr {$right - 0.3}] [expr {$pwd_y - 0.15}] $right [expr {$pwd_y + 0.15}] \
            ISRC0 analog output metal2 [expr {$right - 0.3}] 16.15 $right 16.45 \
            ISRC1 analog output metal2 0.0 16.15 0.3 16.45 \
            ISNK0 analog output metal2 [expr {$right - 0.3}] 7.7 $right 8.0 \
            ISNK1 analog output metal2 0.0 7.7 0.3 8.0] {
        port_pin $name $layer $x1 $y1 $x2 $y2 [incr number] $use $direction
    }

    # Metal5 obstruction over the filter block, which keeps the chip's wires and its metal5 fill
    # off the array's top plates (PBIAS_F). It stops short of the supply trunks, so that the
    # chip's grid can still land on them from metal5. The kit locks its obstruction layers and
    # Magic silently paints nothing on a locked layer, so the script unlocks obsm5 first.
    tech unlock obsm5
    paint_box obsm5 0.0 0.0 111.85 53.1

    # Outline of the abstract: the generators' pwell, which is not written to GDS, reaches 0.04 um
    # past the left edge, so the LEF takes the drawn outline instead of Magic's bounding box.
    box values 0 0 ${right}um ${height}um
    property FIXED_BBOX [box values]
}

# Metal2 from a pin at x, y to the net's trunk, with the via2 and via3 on the trunk; the metal3
# between the two vias is widened to the layer's least area
proc sitter_bias_stub {net x y trunk_x reach_name} {
    upvar $reach_name reach
    paint_box metal2 $x [expr {$y - 0.15}] $trunk_x [expr {$y + 0.15}]
    paint_box metal3 [expr {$trunk_x - 0.3}] [expr {$y - 0.25}] [expr {$trunk_x + 0.3}] [expr {$y + 0.25}]
    via_at via2 $trunk_x $y 0.32 0.32
    via_at via3 $trunk_x $y 0.32 0.32
    dict lappend reach $net $y
}

# A block's metal1 supply rail extended from x = 60 um to a power trunk, with the via stack there
proc sitter_bias_rail {y1 y2 trunk} {
    lassign $trunk x1 x2
    paint_box metal1 60.0 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    set width [expr {$x2 - $x1 - 0.2}]
    set height [expr {min($y2 - $y1 - 0.1, 0.8)}]
    foreach kind {via1 via2 via3} {
        via_at $kind $x $y $width $height
    }
}

sitter_bias_draw
