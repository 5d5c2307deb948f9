# RC filter of the bias line: a 4 x 2 MIM array over a poly serpentine laid on its side
# In the macro the array also lies over the output mirrors and the core, which use no metal3, and
# its bottom plates on VDD shield them.
load bias_filter

proc bias_filter_draw {} {
    set rows {12.7 40.4}
    set columns {13.43 41.43 69.43 97.43}
    set column_pitch 28.0
    set bottom [expr {[lindex $rows 0] - 12.7}]
    set height [expr {[lindex $rows 1] + 12.7}]
    set width 111.85

    # Capacitor array
    set index 0
    foreach y $rows {
        foreach x $columns {
            place_device C[incr index] sky130_fd_pr__cap_mim_m3_1 {w 25 l 25} $x $y
        }
    }

    # Bottom plates: metal3 between the columns, which also joins the rows
    foreach x [lrange $columns 0 end-1] {
        paint_box metal3 [expr {$x + 13.43}] $bottom [expr {$x + $column_pitch - 13.43}] $height
    }

    # Top plates: a metal4 bar down each column and one along the gap between the rows
    # The bars keep 0.45 um from the ends of the bottom plates' metal4 strips.
    foreach x $columns {
        paint_box metal4 [expr {$x - 13.035}] [expr {[lindex $rows 0] + 12.2}] \
            [expr {$x + 11.575}] [expr {[lindex $rows 1] - 12.2}]
    }
    set bar_low [expr {[lindex $rows 0] + 13.09}]
    set bar_high [expr {[lindex $rows 1] - 13.09}]
    set island_y [expr {($bar_low + $bar_high) / 2.0}]
    paint_box metal4 0.395 $bar_low 111.5 $bar_high

    # PBIAS_F down from the bar, right of the array
    # The metal3 island keeps 1.34 um from the nearest MIM (capm.11), hence its place in the row gap.
    paint_box metal3 110.6 [expr {$island_y - 0.4}] $width [expr {$island_y + 0.4}]
    via_at via2 110.92 $island_y 0.28 0.28
    via_at via3 111.5 $island_y 0.32 0.32

    # Bottom plates out to a metal2 pad for VDD, below the island
    set vdd_y 25.3
    paint_box metal3 110.6 [expr {$vdd_y - 0.4}] $width [expr {$vdd_y + 0.3}]
    via_at via2 111.4 $vdd_y 0.28 0.28

    # Resistor row on its side: 20 segments and a dummy at each end, under the upper capacitors
    set segment 24
    set half [expr {$segment / 2.0}]
    set rx 90.0
    set ry 37.8
    place_device R sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $segment nx 22 viagb 100 viagt 100] \
        $rx $ry 90
    set pitch 0.83
    set body_low [expr {$ry - 8.715}]
    set left_end [expr {$rx - $half}]
    set right_end [expr {$rx + $half}]

    # Serpentine links, odd ones on the left, even ones on the right
    for {set k 1} {$k < 20} {incr k} {
        set y1 [expr {$body_low + $k * $pitch - 0.125}]
        set y2 [expr {$y1 + $pitch + 0.25}]
        if {$k % 2} {
            paint_box metal1 [expr {$left_end - 2.05}] $y1 [expr {$left_end + 0.055}] $y2
        } else {
            paint_box metal1 [expr {$right_end - 0.055}] $y1 [expr {$right_end + 2.05}] $y2
        }
    }

    # Dummies tied to the guard ring at both ends
    foreach k {0 21} {
        set y1 [expr {$body_low + $k * $pitch - 0.125}]
        paint_box metal1 [expr {$left_end - 2.6}] $y1 [expr {$left_end + 0.055}] [expr {$y1 + 0.25}]
        paint_box metal1 [expr {$right_end - 0.055}] $y1 [expr {$right_end + 2.6}] [expr {$y1 + 0.25}]
    }

    # Segment ends on the right: segment 1 to the island, segment 20 to the PBIAS pin
    set ends {}
    foreach k {1 20} {
        set y [expr {$body_low + $k * $pitch}]
        box values [expr {$right_end + 0.94}]um [expr {$y - 0.13}]um [expr {$right_end + 1.2}]um [expr {$y + 0.13}]um
        sky130::via1_draw
        lappend ends $y
    }
    lassign $ends pbias_f_y pbias_y
    set via_left [expr {$right_end + 0.9}]
    set via_right [expr {$right_end + 1.24}]
    paint_box metal2 [expr {min($via_left, 110.77)}] [expr {$pbias_f_y - 0.15}] \
        [expr {max($via_right, 111.07)}] [expr {$pbias_f_y + 0.15}]
    paint_box metal2 110.77 $island_y 111.07 [expr {$pbias_f_y + 0.15}]
    paint_box metal2 [expr {min($via_left, $width)}] [expr {$pbias_y - 0.15}] \
        [expr {max($via_right, $width)}] [expr {$pbias_y + 0.15}]

    # Ports
    set ring_left [expr {$left_end - 2.76}]
    port_pin VDD metal2 111.2 [expr {$vdd_y - 0.2}] 111.6 [expr {$vdd_y + 0.2}] 1 power inout
    port_pin VSS metal1 $ring_left [expr {$ry - 9.0}] [expr {$ring_left + 0.23}] [expr {$ry - 8.0}] 2 \
        ground inout
    port_pin PBIAS metal2 [expr {$width - 0.4}] [expr {$pbias_y - 0.15}] $width [expr {$pbias_y + 0.15}] 3 \
        analog input
    port_pin PBIAS_F metal2 110.77 [expr {$island_y - 0.15}] 111.07 [expr {$island_y + 0.15}] 4 \
        analog output
}

bias_filter_draw
