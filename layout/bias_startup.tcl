# Start-up: high-threshold keeper serpentine, kick and reset devices, coupling capacitor on CTRL
load bias_startup

# NMOS with guard 0, placed by the left end and top of its diffusion
# The gate contact on one side moves the diffusion 0.155 um off the cell origin.
proc bias_startup_nmos {name w l gate_side left top} {
    if {$gate_side eq "top"} {
        set params [list w $w l $l nf 1 guard 0 topc 1 botc 0]
        set offset 0.155
    } else {
        set params [list w $w l $l nf 1 guard 0 topc 0 botc 1]
        set offset -0.155
    }
    set x [expr {$left + $l / 2.0 + 0.29}]
    set y [expr {$top - $w / 2.0 + $offset}]
    place_device $name sky130_fd_pr__nfet_01v8 $params $x $y
}

proc bias_startup_draw {} {
    set columns 5
    set rows 30
    set x_pitch 20.29
    set y_pitch 0.8
    set x0 11.11
    set y0 1.2
    set x_last [expr {$x0 + ($columns - 1) * $x_pitch}]
    set y_last [expr {$y0 + ($rows - 1) * $y_pitch}]
    set c0 104.9
    set width [expr {$c0 + 7.255}]
    set height 26.7

    # Keeper: 20 um devices abutted into rows, neighbours share their source and drain
    # Only the top row has gate contacts, which move its diffusion 0.18 um below the cell
    # origin; poly between the rows ties every gate to them.
    set keeper_device sky130_fd_pr__pfet_01v8_hvt
    set inner ""
    set contacted ""
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r * $y_pitch}]
        for {set j 0} {$j < $columns} {incr j} {
            set x [expr {$x0 + $j * $x_pitch}]
            set name xk_${r}_$j
            if {$r < $rows - 1} {
                if {$inner eq ""} {
                    set inner [place_device $name $keeper_device {w 0.5 l 20 nf 1 guard 0 topc 0 botc 0} $x $y]
                } else {
                    place_copy $inner $name $x $y
                }
                paint_box poly [expr {$x - 10}] [expr {$y + 0.3}] [expr {$x + 10}] [expr {$y + $y_pitch - 0.3}]
            } elseif {$contacted eq ""} {
                set contacted [place_device $name $keeper_device {w 0.5 l 20 nf 1 guard 0 topc 1 botc 0} $x [expr {$y + 0.18}]]
            } else {
                place_copy $contacted $name $x [expr {$y + 0.18}]
            }
        }
    }

    # Serpentine: row 0 starts at VDD on the right, links alternate left and right
    for {set r 0} {$r < $rows - 1} {incr r} {
        set y [expr {$y0 + $r * $y_pitch}]
        if {$r % 2} {
            set x [expr {$x_last + 10.03}]
        } else {
            set x [expr {$x0 - 10.26}]
        }
        paint_box metal1 $x [expr {$y - 0.25}] [expr {$x + 0.23}] [expr {$y + $y_pitch + 0.25}]
    }
    paint_box metal1 [expr {$x_last + 10.03}] 0.3 [expr {$x_last + 10.26}] [expr {$y0 + 0.25}]

    # Keeper gates to the VSS rail
    set gate_low [expr {$y_last + 0.455}]
    set gate_high [expr {$y_last + 0.685}]
    paint_box metal1 [expr {$x0 - 9.98}] $gate_low [expr {$x_last + 9.98}] $gate_high
    paint_box metal1 [expr {$x0 - 9.98}] $gate_low [expr {$x0 - 9.6}] $height

    # Keeper well and n-tap ring on the VDD rail
    paint_box nwell 0.07 0.07 [expr {$x_last + 11.04}] [expr {$y_last + 1.485}]
    tap_ring nsubdiff nsubdiffcont 0.25 0.25 [expr {$x_last + 10.86}] [expr {$y_last + 1.305}] {bottom}

    # Threshold device and reset, drains on CTRL in the middle
    bias_startup_nmos xmt 1 4 top $c0 25.4
    bias_startup_nmos xmr 0.5 1 top [expr {$c0 + 4.88}] 25.4
    paint_box metal1 [expr {$c0 + 4.32}] 24.9 [expr {$c0 + 5.14}] 25.4
    paint_box metal1 [expr {$c0 + 4.32}] 23.66 [expr {$c0 + 4.55}] 24.4
    paint_box metal1 [expr {$c0 - 0.93}] 24.7 [expr {$c0 + 0.26}] 25.1
    paint_box metal1 [expr {$c0 + 6.2}] 24.95 [expr {$c0 + 7.19}] 25.35

    # Kick devices, gates on one CTRL bar along their top
    bias_startup_nmos xmk1 2 1 top $c0 23.5
    bias_startup_nmos xmk2 0.5 4 top [expr {$c0 + 1.88}] 23.5
    paint_box metal1 [expr {$c0 - 0.48}] 23.66 [expr {$c0 + 6.15}] 23.89

    # Enables under them, gates on one PWDBD bar along their bottom
    bias_startup_nmos xme1 2 0.5 bottom [expr {$c0 + 0.5}] 21.0
    bias_startup_nmos xme2 2 0.5 bottom [expr {$c0 + 1.88}] 21.0
    paint_box metal1 [expr {$c0 + 0.81}] 18.61 [expr {$c0 + 2.65}] 18.84
    paint_box metal1 [expr {$c0 + 1.32}] 21.0 [expr {$c0 + 1.55}] 21.5
    paint_box metal1 [expr {$c0 + 1.91}] 21.0 [expr {$c0 + 2.14}] 23.0
    paint_box metal1 [expr {$c0 - 0.93}] 19.6 [expr {$c0 + 0.76}] 20.0
    paint_box metal1 [expr {$c0 + 2.7}] 19.6 [expr {$c0 + 7.19}] 20.0

    # NMOS p-tap ring, its top side in the VSS rail
    tap_ring psubdiff psubdiffcont [expr {$c0 - 0.87}] 18.09 [expr {$c0 + 7.13}] 26.43 {left right top}

    # Coupling capacitor under the NMOS group, its top and left edges fixed
    # The generator draws the plate 0.73 um left of the cell's centre.
    set cap_side 4
    set cap_top 15.5
    set cap_left [expr {$c0 - 0.97}]
    set cx [expr {$cap_left + $cap_side / 2.0 + 0.73}]
    set cy [expr {$cap_top - $cap_side / 2.0}]
    place_device xcc sky130_fd_pr__cap_mim_m3_1 [list w $cap_side l $cap_side] $cx $cy

    # Bypass from the first row (k1) to CTRL, gate on the second (k2), in its own well on VDD
    set bx [expr {$c0 + 1.6}]
    set by 2.6
    place_device xkf sky130_fd_pr__pfet_01v8 {w 0.5 l 1 nf 1 guard 1 topc 1 botc 0 viagb 100} $bx $by
    paint_box metal1 [expr {$bx - 1.0}] 0.3 [expr {$bx + 1.0}] [expr {$by - 0.85}]
    set k1_y [expr {$y0 + 1.5 * $y_pitch}]
    set k2_y [expr {$y0 + 3.5 * $y_pitch}]
    paint_box metal1 [expr {$x_last + 10.03}] [expr {$k1_y - 0.15}] [expr {$bx - 0.53}] [expr {$k1_y + 0.15}]
    paint_box metal1 [expr {$x_last + 10.03}] [expr {$k2_y - 0.15}] [expr {$bx + 0.3}] [expr {$k2_y + 0.15}]
    paint_box metal1 [expr {$bx - 0.3}] [expr {$by + 0.275}] [expr {$bx + 0.3}] [expr {$k2_y + 0.15}]
    paint_box metal1 [expr {$bx + 0.53}] [expr {$k1_y - 0.15}] [expr {$bx + 1.95}] [expr {$k1_y + 0.15}]
    via_at via1 [expr {$bx + 1.8}] $k1_y

    # CTRL: keeper end, metal2 spine, kick gates and the top plate
    # The metal3 island keeps 1.34 um from the MIM (capm.2b), hence the gap under the NMOS ring.
    set spine [expr {$c0 - 0.3}]
    via_at via1 [expr {$x_last + 10.145}] $y_last
    paint_box metal2 [expr {$x_last + 10.145}] [expr {$y_last - 0.15}] [expr {$spine + 0.15}] [expr {$y_last + 0.15}]
    paint_box metal2 [expr {$spine - 0.15}] 17.11 [expr {$spine + 0.15}] [expr {max($y_last, 23.775) + 0.15}]
    paint_box metal2 [expr {$spine - 0.15}] 4.85 [expr {$spine + 0.15}] 17.41
    paint_box metal2 [expr {$spine - 0.15}] 4.85 [expr {$bx + 1.95}] 5.15
    paint_box metal2 [expr {$bx + 1.65}] [expr {$k1_y - 0.15}] [expr {$bx + 1.95}] 5.15
    via_at via1 $spine 23.775
    box values [expr {$spine - 0.14}]um 17.11um [expr {$spine + 0.14}]um 17.39um
    sky130::via2_draw
    box values [expr {$c0 + 0.2}]um 17.09um [expr {$c0 + 0.52}]um 17.41um
    sky130::via3_draw
    paint_box metal3 [expr {$c0 - 0.6}] 16.95 [expr {$c0 + 0.7}] 17.55
    paint_box metal4 [expr {$c0 + 0.195}] [expr {$cap_top - 0.3}] [expr {$c0 + 0.8}] 17.415

    # PWDBD: enable gates down to a tab on the bottom plate
    via_at via1 [expr {$c0 + 2.42}] 18.725
    paint_box metal3 [expr {$c0 + 2.2}] $cap_top [expr {$c0 + 2.9}] 16.6
    box values [expr {$c0 + 2.28}]um 16.16um [expr {$c0 + 2.56}]um 16.44um
    sky130::via2_draw
    paint_box metal2 [expr {$c0 + 2.27}] 16.15 [expr {$c0 + 2.57}] 18.9
    paint_box metal2 [expr {$c0 + 2.27}] 16.15 $width 16.45

    # Port tracks to the right edge
    via_at via1 [expr {$c0 + 2.29}] 25.675
    paint_box metal2 [expr {$c0 + 2.14}] 25.675 [expr {$c0 + 2.44}] 26.45
    paint_box metal2 [expr {$c0 + 2.14}] 26.15 $width 26.45
    via_at via1 [expr {$c0 + 5.67}] 25.675
    paint_box metal2 [expr {$c0 + 5.54}] 25.52 $width 25.83
    via_at via1 [expr {$c0 + 0.145}] 23.2
    paint_box metal2 [expr {$c0 + 0.015}] 23.05 $width 23.35
    paint_box metal1 [expr {$c0 + 6.2}] 22.27 [expr {$c0 + 6.43}] 23.0
    via_at via1 [expr {$c0 + 6.315}] 22.4
    paint_box metal2 [expr {$c0 + 6.185}] 22.25 $width 22.55

    # Rails and ports in the subcircuit's order
    port_pin VDD metal1 0 0 $width 0.5 1 power inout
    port_pin VSS metal1 0 [expr {$height - 0.5}] $width $height 2 ground inout
    set edge [expr {$width - 0.5}]
    port_pin PWDD metal2 $edge 25.52 $width 25.83 3 signal input
    port_pin PWDBD metal2 $edge 16.15 $width 16.45 4 signal input
    port_pin PCORE metal2 $edge 23.05 $width 23.35 5 analog inout
    port_pin VCASP metal2 $edge 22.25 $width 22.55 6 analog inout
    port_pin NBIAS metal2 $edge 26.15 $width 26.45 7 analog input
}

bias_startup_draw
