# Output mirrors: common-centroid PMOS and NMOS rows with their cascodes
load bias_outputs

proc bias_outputs_draw {} {
    set cx 45.3
    set width [expr {2 * $cx}]
    set pmos_pitch 8.4
    set nmos_pitch 8.9
    set yn 3.45
    set yk 7.85
    set yc 16.3
    set yp 21.2
    set edge_via 0.4

    # Row order D F A B F F B A F D, and the drain net of each unit
    set pmos_units {xmpd1 xmf1 xms0a xms1a xmf2 xmf3 xms1b xms0b xmf4 xmpd2}
    set pmos_drains {VDD sf s0 s1 sf sf s1 s0 sf VDD}
    set nmos_units {xmnd1 xmd1 xmk0a xmk1a xmd2 xmd3 xmk1b xmk0b xmd4 xmnd2}
    set nmos_drains {VSS kd k0 k1 kd kd k1 k0 kd VSS}

    # PMOS row, sources on the left of every unit
    set pmos_tracks [dict create sf [expr {$yp + 2.3}] s0 [expr {$yp + 2.9}] s1 [expr {$yp + 3.5}]]
    set rail_bottom [expr {$yp + 3.85}]
    set cell ""
    for {set k 0} {$k < 10} {incr k} {
        set xu [expr {$cx + ($k - 4.5) * $pmos_pitch}]
        set name [lindex $pmos_units $k]
        set drain [lindex $pmos_drains $k]
        if {$cell eq ""} {
            set cell [place_device $name sky130_fd_pr__pfet_01v8 \
                {w 3 l 7.5 nf 1 guard 0 topc 0 botc 1} $xu $yp]
        } else {
            place_copy $cell $name $xu $yp
        }
        paint_box metal1 [expr {$xu - 4.01}] [expr {$yp + 1.68}] [expr {$xu - 3.78}] [expr {$rail_bottom + 0.05}]
        if {$drain eq "VDD"} {
            # Dummy: drain to the rail, gate to its source
            paint_box metal1 [expr {$xu + 3.78}] [expr {$yp + 1.68}] [expr {$xu + 4.01}] [expr {$rail_bottom + 0.05}]
            paint_box metal1 [expr {$xu - 4.01}] [expr {$yp - 1.755}] [expr {$xu - 3.6}] [expr {$yp - 1.32}]
        } else {
            paint_box metal1 [expr {$xu + 3.78}] [expr {$yp + 1.68}] [expr {$xu + 4.01}] [expr {$yp + 3.63}]
            via_at via1 [expr {$xu + 3.895}] [dict get $pmos_tracks $drain]
        }
    }

    # PMOS drain tracks, nested so that each leaves the row without crossing another
    set x2 [expr {$cx - 3.5 * $pmos_pitch + 3.895}]
    set x9 [expr {$cx + 3.5 * $pmos_pitch + 3.895}]
    set x3 [expr {$cx - 2.5 * $pmos_pitch + 3.895}]
    set x4 [expr {$cx - 1.5 * $pmos_pitch + 3.895}]
    set x7 [expr {$cx + 1.5 * $pmos_pitch + 3.895}]
    set x8 [expr {$cx + 2.5 * $pmos_pitch + 3.895}]
    set s0_x [expr {$cx - 4.5 * $pmos_pitch}]
    set s1_x [expr {$cx + 4.5 * $pmos_pitch}]
    foreach {net x1 x2} [list sf [expr {$x2 - 0.13}] [expr {$x9 + 0.13}] \
            s0 [expr {$s0_x - 0.15}] [expr {$x8 + 0.13}] \
            s1 [expr {$x4 - 0.13}] [expr {$s1_x + 0.15}]] {
        set y [dict get $pmos_tracks $net]
        paint_box metal2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    }

    # PBIAS_F gate line, and its tail under the left dummy to the edge
    set gate_low [expr {$yp - 1.755}]
    set gate_high [expr {$yp - 1.525}]
    set x_left [expr {$cx - 3.5 * $pmos_pitch - 3.73}]
    paint_box metal1 $x_left $gate_low [expr {$cx + 3.5 * $pmos_pitch + 3.73}] $gate_high
    paint_box metal1 $x_left [expr {$yp - 2.3}] [expr {$x_left + 0.43}] $gate_high
    paint_box metal1 [expr {$edge_via - 0.18}] [expr {$yp - 2.3}] [expr {$x_left + 0.43}] [expr {$yp - 2.0}]
    via_at via1 $edge_via [expr {$yp - 2.15}]

    # PMOS cascodes: xmfc under the centre, xmsc0 and xmsc1 under the outer tracks
    set lvt sky130_fd_pr__pfet_01v8_lvt
    place_device xmfc $lvt {w 4 l 1 nf 2 guard 0 topc 0 botc 1} $cx $yc
    place_device xmsc0 $lvt {w 4 l 1 nf 1 guard 0 topc 0 botc 1} [expr {$s0_x - 0.645}] $yc
    place_device xmsc1 $lvt {w 4 l 1 nf 1 guard 0 topc 0 botc 1} [expr {$s1_x + 0.645}] $yc
    set source_y [expr {$yc + 1.8}]
    foreach {net x} [list sf $cx s0 $s0_x s1 $s1_x] {
        via_at via1 $x $source_y
        paint_box metal2 [expr {$x - 0.15}] [expr {$source_y - 0.18}] [expr {$x + 0.15}] [dict get $pmos_tracks $net]
    }
    via_at via1 [expr {$s0_x - 1.29}] $yc
    paint_box metal2 0 [expr {$yc - 0.15}] [expr {$s0_x - 1.29}] [expr {$yc + 0.15}]
    via_at via1 [expr {$s1_x + 1.29}] $yc
    paint_box metal2 [expr {$s1_x + 1.29}] [expr {$yc - 0.15}] $width [expr {$yc + 0.15}]

    # VCASP gate line
    paint_box metal1 [expr {$edge_via - 0.18}] [expr {$yc - 2.255}] [expr {$s1_x + 1.125}] [expr {$yc - 2.025}]
    via_at via1 $edge_via [expr {$yc - 2.14}]

    # PMOS well and n-tap ring, VDD rail on top
    set ring_half [expr {4.5 * $pmos_pitch + 4.04 + 0.51}]
    set ring_bottom [expr {$yc - 2.92}]
    set ring_top [expr {$rail_bottom + 0.335}]
    paint_box nwell [expr {$cx - $ring_half - 0.18}] [expr {$ring_bottom - 0.18}] \
        [expr {$cx + $ring_half + 0.18}] [expr {$ring_top + 0.18}]
    tap_ring nsubdiff nsubdiffcont [expr {$cx - $ring_half}] $ring_bottom \
        [expr {$cx + $ring_half}] $ring_top {top right}
    set vdd_rail [list 0 $rail_bottom $width [expr {$rail_bottom + 0.5}]]
    paint_box metal1 {*}$vdd_rail

    # NMOS row, sources on the left of every unit
    set nmos_tracks [dict create kd [expr {$yn - 1.4}] k0 [expr {$yn - 2.0}] k1 [expr {$yn - 2.6}]]
    set cell ""
    for {set k 0} {$k < 10} {incr k} {
        set xu [expr {$cx + ($k - 4.5) * $nmos_pitch}]
        set name [lindex $nmos_units $k]
        set drain [lindex $nmos_drains $k]
        if {$cell eq ""} {
            set cell [place_device $name sky130_fd_pr__nfet_01v8 \
                {w 1.25 l 8 nf 1 guard 0 topc 1 botc 0} $xu $yn]
        } else {
            place_copy $cell $name $xu $yn
        }
        paint_box metal1 [expr {$xu - 4.26}] 0.45 [expr {$xu - 4.03}] [expr {$yn - 0.78}]
        if {$drain eq "VSS"} {
            # Dummy: drain to the rail, gate to its source
            paint_box metal1 [expr {$xu + 4.03}] 0.45 [expr {$xu + 4.26}] [expr {$yn - 0.78}]
            paint_box metal1 [expr {$xu - 4.26}] [expr {$yn + 0.47}] [expr {$xu - 3.85}] [expr {$yn + 0.86}]
        } else {
            paint_box metal1 [expr {$xu + 4.03}] [expr {$yn - 2.73}] [expr {$xu + 4.26}] [expr {$yn - 0.78}]
            via_at via1 [expr {$xu + 4.145}] [dict get $nmos_tracks $drain]
        }
    }

    # NMOS drain tracks, nested as the PMOS ones
    set x2 [expr {$cx - 3.5 * $nmos_pitch + 4.145}]
    set x9 [expr {$cx + 3.5 * $nmos_pitch + 4.145}]
    set x4 [expr {$cx - 1.5 * $nmos_pitch + 4.145}]
    set x8 [expr {$cx + 2.5 * $nmos_pitch + 4.145}]
    set k0_x [expr {$cx - 4.5 * $nmos_pitch}]
    set k1_x [expr {$cx + 4.5 * $nmos_pitch}]
    foreach {net x1 x2} [list kd [expr {$x2 - 0.13}] [expr {$x9 + 0.13}] \
            k0 [expr {$k0_x - 0.15}] [expr {$x8 + 0.13}] \
            k1 [expr {$x4 - 0.13}] [expr {$k1_x + 0.15}]] {
        set y [dict get $nmos_tracks $net]
        paint_box metal2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    }

    # NBIAS_F gate line
    paint_box metal1 [expr {$cx - 3.5 * $nmos_pitch - 3.98}] [expr {$yn + 0.63}] \
        [expr {$cx + 3.5 * $nmos_pitch + 3.98}] [expr {$yn + 0.86}]

    # NMOS cascodes: xmdc over the centre, xmkc0 and xmkc1 over the outer tracks
    place_device xmdc sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 2 guard 0 topc 1 botc 0} $cx $yk
    place_device xmkc0 sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 1 guard 0 topc 1 botc 0} [expr {$k0_x - 0.645}] $yk
    place_device xmkc1 sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 1 guard 0 topc 1 botc 0} [expr {$k1_x + 0.645}] $yk
    set source_y [expr {$yk - 2.25}]
    foreach {net x} [list kd $cx k0 $k0_x k1 $k1_x] {
        via_at via1 $x $source_y
        paint_box metal2 [expr {$x - 0.15}] [dict get $nmos_tracks $net] [expr {$x + 0.15}] [expr {$source_y + 0.18}]
    }
    via_at via1 [expr {$k0_x - 1.29}] $yk
    paint_box metal2 0 [expr {$yk - 0.15}] [expr {$k0_x - 1.29}] [expr {$yk + 0.15}]
    via_at via1 [expr {$k1_x + 1.29}] $yk
    paint_box metal2 [expr {$k1_x + 1.29}] [expr {$yk - 0.15}] $width [expr {$yk + 0.15}]

    # VCASN gate line
    paint_box metal1 [expr {$edge_via - 0.18}] [expr {$yk + 2.505}] [expr {$k1_x + 1.125}] [expr {$yk + 2.735}]
    via_at via1 $edge_via [expr {$yk + 2.62}]

    # NBIAS_F: xmfc drains, xmdc drains and the NMOS gate line
    set bridge_high [expr {$yc - 1.4}]
    set bridge_low [expr {$yk + 1.95}]
    foreach x [list [expr {$cx - 1.29}] [expr {$cx + 1.29}]] {
        via_at via1 $x $bridge_high
        via_at via1 $x $bridge_low
    }
    paint_box metal2 [expr {$cx - 1.42}] [expr {$bridge_high - 0.15}] [expr {$cx + 1.42}] [expr {$bridge_high + 0.15}]
    paint_box metal2 [expr {$cx - 1.42}] [expr {$bridge_low - 0.15}] [expr {$cx + 2.65}] [expr {$bridge_low + 0.15}]
    paint_box metal2 [expr {$cx - 0.15}] $bridge_low [expr {$cx + 0.15}] $bridge_high
    paint_box metal2 [expr {$cx + 2.35}] [expr {$yn + 0.745}] [expr {$cx + 2.65}] $bridge_low
    via_at via1 [expr {$cx + 2.5}] [expr {$yn + 0.745}]

    # NMOS p-tap ring, VSS rails at the bottom and along the top of the ring
    set ring_half [expr {4.5 * $nmos_pitch + 4.29 + 0.51}]
    set ring_top [expr {$yk + 3.285}]
    tap_ring psubdiff psubdiffcont [expr {$cx - $ring_half}] 0.165 \
        [expr {$cx + $ring_half}] $ring_top {bottom top right}
    set vss_rail [list 0 0 $width 0.5]
    paint_box metal1 {*}$vss_rail
    paint_box metal1 [expr {$cx - $ring_half}] [expr {$ring_top - 0.335}] [expr {$cx + $ring_half}] [expr {$ring_top + 0.165}]

    # NBIAS_F clamp above the ring, source down to the ring's rail, PWDD gate out to the bias edge
    set xs [expr {$cx + 1.5}]
    set ys [expr {$ring_top + 0.805}]
    place_device xsn sky130_fd_pr__nfet_01v8 {w 0.5 l 0.5 nf 1 guard 0 topc 1 botc 0} $xs $ys
    paint_box metal1 [expr {$xs + 0.28}] [expr {$ring_top + 0.1}] [expr {$xs + 0.51}] [expr {$ys - 0.3}]
    via_at via1 $cx [expr {$ys - 0.155}]
    paint_box metal1 $cx [expr {$ys - 0.285}] [expr {$xs - 0.28}] [expr {$ys - 0.025}]
    paint_box metal1 [expr {$edge_via - 0.18}] [expr {$ys + 0.255}] [expr {$xs + 0.23}] [expr {$ys + 0.485}]
    via_at via1 $edge_via [expr {$ys + 0.37}]

    # Ports in the subcircuit's order
    port_pin VDD metal1 {*}$vdd_rail 1 power inout
    port_pin VSS metal1 {*}$vss_rail 2 ground inout
    port_pin PWDD metal2 0 [expr {$ys + 0.19}] 0.53 [expr {$ys + 0.55}] 3 signal input
    port_pin PBIAS_F metal2 0 [expr {$yp - 2.33}] 0.53 [expr {$yp - 1.97}] 4 analog input
    port_pin VCASP metal2 0 [expr {$yc - 2.32}] 0.53 [expr {$yc - 1.96}] 5 analog input
    port_pin VCASN metal2 0 [expr {$yk + 2.44}] 0.53 [expr {$yk + 2.8}] 6 analog input
    port_pin ISRC0 metal2 0 [expr {$yc - 0.15}] 0.5 [expr {$yc + 0.15}] 7 analog output
    port_pin ISRC1 metal2 [expr {$width - 0.5}] [expr {$yc - 0.15}] $width [expr {$yc + 0.15}] 8 analog output
    port_pin ISNK0 metal2 0 [expr {$yk - 0.15}] 0.5 [expr {$yk + 0.15}] 9 analog output
    port_pin ISNK1 metal2 [expr {$width - 0.5}] [expr {$yk - 0.15}] $width [expr {$yk + 0.15}] 10 analog output
}

bias_outputs_draw
