# RC filter of the bias line: a poly serpentine under a 4 x 2 MIM array
load bias_filter

proc bias_filter_draw {} {
    set width 110.86
    set rows {15.0 42.7}
    set bottom [expr {[lindex $rows 0] - 12.7}]
    set height [expr {[lindex $rows 1] + 12.7}]

    # Capacitor array
    set column_pitch 28.0
    set index 0
    foreach y $rows {
        for {set i 0} {$i < 4} {incr i} {
            set x [expr {13.43 + $i * $column_pitch}]
            place_device C[incr index] sky130_fd_pr__cap_mim_m3_1 {w 25 l 25} $x $y
        }
    }

    # Bottom plates: metal3 between the columns, which also joins the rows
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {13.43 + $i * $column_pitch}]
        paint_box metal3 [expr {$x + 13.43}] $bottom [expr {$x + $column_pitch - 13.43}] $height
    }

    # Top plates: metal4 bar between the rows
    # The bar keeps 0.45 um from the ends of the bottom plates' metal4 strips.
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {13.43 + $i * $column_pitch}]
        paint_box metal4 [expr {$x - 13.035}] [expr {[lindex $rows 0] + 12.2}] \
            [expr {$x + 11.575}] [expr {[lindex $rows 1] - 12.2}]
    }
    paint_box metal4 0.395 [expr {[lindex $rows 0] + 13.09}] 109.005 [expr {[lindex $rows 1] - 13.09}]

    # Resistor row: 20 segments and a dummy at each end, ends 3.53 um above the bottom edge
    set segment 24
    set half [expr {$segment / 2.0}]
    set rx 10.5
    set ry [expr {$half + 3.53}]
    place_device R sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $segment nx 22 viagb 100 viagt 100] $rx $ry
    set pad_pitch 0.83
    set pad_left [expr {$rx - 8.84}]

    # Serpentine links at alternate ends
    for {set k 1} {$k < 20} {incr k} {
        set x1 [expr {$pad_left + $k * $pad_pitch}]
        set x2 [expr {$x1 + $pad_pitch + 0.25}]
        if {$k % 2} {
            paint_box metal1 $x1 [expr {$ry + $half - 0.055}] $x2 [expr {$ry + $half + 2.05}]
        } else {
            paint_box metal1 $x1 [expr {$ry - $half - 2.05}] $x2 [expr {$ry - $half + 0.055}]
        }
    }

    # Dummies tied to the guard ring
    foreach k {0 21} {
        set x1 [expr {$pad_left + $k * $pad_pitch}]
        paint_box metal1 $x1 [expr {$ry + $half - 0.055}] [expr {$x1 + 0.25}] [expr {$ry + $half + 2.6}]
        paint_box metal1 $x1 [expr {$ry - $half - 2.6}] [expr {$x1 + 0.25}] [expr {$ry - $half + 0.055}]
    }

    # Segment ends down to the bottom edge
    foreach k {1 20} {
        set xc [expr {$pad_left + $k * $pad_pitch + 0.125}]
        box values [expr {$xc - 0.13}]um [expr {$ry - $half - 1.2}]um [expr {$xc + 0.13}]um [expr {$ry - $half - 0.94}]um
        sky130::via1_draw
        paint_box metal2 [expr {$xc - 0.2}] 0 [expr {$xc + 0.2}] [expr {$ry - $half - 0.9}]
    }
    set pbias_x [expr {$pad_left + $pad_pitch + 0.125}]
    set pbias_f_x [expr {$pad_left + 20 * $pad_pitch + 0.125}]

    # PBIAS_F up to the top plates
    # The metal3 island keeps 1.34 um from the nearest MIM (capm.11), hence the gap under the array.
    box values [expr {$pbias_f_x - 0.14}]um 0.5um [expr {$pbias_f_x + 0.14}]um 0.78um
    sky130::via2_draw
    box values [expr {$pbias_f_x + 0.5}]um 0.48um [expr {$pbias_f_x + 0.82}]um 0.8um
    sky130::via3_draw
    paint_box metal3 [expr {$pbias_f_x - 0.3}] 0.3 [expr {$pbias_f_x + 1.0}] 1.0
    paint_box metal4 [expr {$pbias_f_x + 0.45}] 0.43 [expr {$pbias_f_x + 1.45}] [expr {$bottom + 0.5}]

    # VSS rail on the ring, VDD rail under the bottom plates
    paint_box metal1 0 0 $width 1.0
    paint_box metal2 0 [expr {$height - 1.0}] $width $height
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {13.43 + 14.0 + $i * $column_pitch}]
        box values [expr {$x - 0.14}]um [expr {$height - 0.75}]um [expr {$x + 0.14}]um [expr {$height - 0.25}]um
        sky130::via2_draw
    }

    # Ports
    port_pin VDD metal2 0 [expr {$height - 1.0}] 1.0 $height 1
    port_pin VSS metal1 0 0 1.0 1.0 2
    port_pin PBIAS metal2 [expr {$pbias_x - 0.2}] 0 [expr {$pbias_x + 0.2}] 0.4 3
    port_pin PBIAS_F metal2 [expr {$pbias_f_x - 0.2}] 0 [expr {$pbias_f_x + 0.2}] 0.4 4
}

bias_filter_draw
