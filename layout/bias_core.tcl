# Beta-multiplier core: PMOS row on top, bus channel, NMOS array and resistor row below
load bias_core

# Devices: name, generator, parameters, lower-left corner of the guard ring (um).
# Abutted devices share a ring side only where both have the same height: the generator spaces the
# ring contacts from each device's centre, so unequal neighbours put them out of step (licon.2).
set bias_core_devices {
    xmp1   plvt  {w 4 l 4 topc 0 botc 1 viagt 100}                 0.3    33.9
    xmp2   plvt  {w 4 l 4 topc 0 botc 1 viagt 100}                 5.73   33.9
    xmpc1  plvt  {w 4 l 1 topc 0 botc 1 viagt 100}                 11.16  33.9
    xmpc2  plvt  {w 4 l 1 topc 0 botc 1 viagt 100}                 13.59  33.9
    xmvn1  plvt  {w 2 l 4 topc 0 botc 1 viagt 100}                 16.52  33.9
    xsp1   pfet  {w 0.5 l 0.5 topc 0 botc 1 viagt 100}             22.45  33.9
    xsp2   pfet  {w 0.5 l 0.5 topc 0 botc 1 viagt 100}             24.38  33.9
    xsp3   pfet  {w 0.5 l 0.5 topc 0 botc 1 viagt 100}             26.31  33.9
    xi1p   pfet  {w 1 l 0.5 topc 0 botc 1 viagt 100}               28.74  33.9
    xi2p   pfet  {w 1 l 0.5 topc 0 botc 1 viagt 100}               30.67  33.9
    xi3p   pfet  {w 1 l 0.5 topc 0 botc 1 viagt 100}               32.6   33.9
    xmvp1  plvt  {w 1 l 8 topc 0 botc 1 viagt 100}                 34.53  33.9
    xcvp   plvt  {w 4 l 7.4 nf 2 topc 0 botc 1 viagt 100}          45.8   33.9
    xmrp1  pfet  {w 3 l 7.5 topc 0 botc 1 viagt 100}               44.2   18.59
    xmrp2  pfet  {w 3 l 7.5 topc 0 botc 1 viagt 100}               53.13  18.59
    xmrp3  pfet  {w 3 l 7.5 topc 0 botc 1 viagt 100}               44.2   22.9
    xmrp4  pfet  {w 3 l 7.5 topc 0 botc 1 viagt 100}               53.13  22.9
    xm2a   nfet  {w 5 l 4 nf 2}                                    11.7   7.16
    xm2b   nfet  {w 5 l 4 nf 2}                                    21.42  7.16
    xm2c   nfet  {w 5 l 4 nf 2}                                    31.14  7.16
    xm2d   nfet  {w 5 l 4 nf 2}                                    11.7   13.73
    xm1    nfet  {w 5 l 4 nf 2}                                    21.42  13.73
    xm2e   nfet  {w 5 l 4 nf 2}                                    31.14  13.73
    xm2f   nfet  {w 5 l 4 nf 2}                                    11.7   20.3
    xm2g   nfet  {w 5 l 4 nf 2}                                    21.42  20.3
    xm2h   nfet  {w 5 l 4 nf 2}                                    31.14  20.3
    xmr1   nfet  {w 5 l 4 nf 2 topc 1 botc 0 viagb 100}            11.7   0.9
    xmvp2  nfet  {w 5 l 4 topc 1 botc 0 viagb 100}                 23.565 0.9
    xmr2   nfet  {w 5 l 4 nf 2 topc 1 botc 0 viagb 100}            31.14  0.9
    xmnc1  nfet  {w 5 l 2 nf 2 topc 1 botc 0}                      1.84   14.09
    xmrc   nfet  {w 10 l 2 nf 2 topc 1 botc 0 viagb 100}           44.2   3.66
    xmvn2  nfet  {w 1 l 15 topc 1 botc 0 viagb 100}                44.2   0.9
    xi1n   nfet  {w 0.5 l 0.5 topc 1 botc 0 viagb 100}             50.92  3.66
    xi2n   nfet  {w 0.5 l 0.5 topc 1 botc 0 viagb 100}             52.85  3.66
    xi3n   nfet  {w 0.5 l 0.5 topc 1 botc 0 viagb 100}             54.78  3.66
    xsn1   nfet  {w 0.5 l 0.5 topc 1 botc 0 viagb 100}             56.71  3.66
    xsn2   nfet  {w 0.5 l 0.5 topc 1 botc 0 viagb 100}             58.64  3.66
    xcvn   nfet  {w 9 l 5 nf 2 topc 1 botc 0 viagb 100}            50.7   6.2
    xr     rpoly {w 0.35 l 7.9 nx 10 viagb 100 viagt 100}          0.225  0.9
}

# Channel buses, bottom to top; each leaves the block as a metal2 port on the right edge
set bias_core_buses {PCORE 27.8 NBIAS 28.5 VCASP 29.2 VCASN 29.9 PBIAS 30.6 PWD 31.3 PWDB 32.0 PWDD 32.7 PWDBD 33.4}

proc bias_core_snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc bias_core_rect {layer x1 y1 x2 y2} {
    paint_box $layer [bias_core_snap $x1] [bias_core_snap $y1] [bias_core_snap $x2] [bias_core_snap $y2]
}

proc bias_core_via {x y} {
    box values [bias_core_snap [expr {$x - 0.13}]]um [bias_core_snap [expr {$y - 0.13}]]um \
        [bias_core_snap [expr {$x + 0.13}]]um [bias_core_snap [expr {$y + 0.13}]]um
    sky130::via1_draw
}

# Guard-ring centre, half sizes and the device's offset inside the ring, from the generator's rules
proc bias_core_shape {name} {
    global bias_core_devices
    foreach {device kind params left bottom} $bias_core_devices {
        if {$device eq $name} break
    }
    set p [dict merge {nf 1 nx 1 topc 1 botc 1} $params]
    set w [dict get $p w]
    set l [dict get $p l]
    if {$kind eq "rpoly"} {
        set hx [expr {([dict get $p nx] - 1) * 0.415 + 0.74}]
        set hy [expr {$l / 2.0 + 2.645}]
        return [dict create cx [expr {$left + $hx}] cy [expr {$bottom + $hy}] hx $hx hy $hy l $l]
    }
    set nf [dict get $p nf]
    set contacts [expr {[dict get $p topc] + [dict get $p botc]}]
    if {$kind eq "nfet"} {
        set offset 0.16
        set shift 0.155
        set ring [expr {$contacts == 2 ? 0.785 : 0.63}]
    } else {
        set offset 0.205
        set shift 0.18
        set ring [expr {$contacts == 2 ? 0.83 : 0.655}]
    }
    set dy 0.0
    if {$contacts == 1} {
        set dy [expr {[dict get $p topc] ? -$shift : $shift}]
    }
    set half [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0}]
    set hx [expr {$half + 0.425}]
    set hy [expr {$w / 2.0 + $ring}]
    return [dict create cx [expr {$left + $hx}] cy [expr {$bottom + $hy}] hx $hx hy $hy \
        half $half dy $dy w $w l $l nf $nf offset $offset topc [dict get $p topc]]
}

# Metal1 of source/drain strip k (0 = leftmost) as x1 y1 x2 y2
proc bias_core_strip {name k} {
    set shape [bias_core_shape $name]
    dict with shape {}
    set x [expr {$cx - $half + 0.145 + $k * ($l + 0.29)}]
    return [list [expr {$x - 0.115}] [expr {$cy + $dy - $w / 2.0}] [expr {$x + 0.115}] [expr {$cy + $dy + $w / 2.0}]]
}

# Join the gate contacts of all fingers with metal1 and return that strip; side top or bottom
proc bias_core_gate {name {side ""}} {
    set shape [bias_core_shape $name]
    dict with shape {}
    if {$side eq ""} {
        set side [expr {$topc ? "top" : "bottom"}]
    }
    set x1 [expr {$cx - $half + 0.31}]
    set x2 [expr {$cx + $half - 0.31}]
    if {$side eq "top"} {
        set y1 [expr {$cy + $dy + $w / 2.0 + $offset}]
    } else {
        set y1 [expr {$cy + $dy - $w / 2.0 - $offset - 0.23}]
    }
    bias_core_rect metal1 $x1 $y1 $x2 [expr {$y1 + 0.23}]
    return [list $x1 $y1 $x2 [expr {$y1 + 0.23}]]
}

# Centre x of gate finger k
proc bias_core_finger {name k} {
    set shape [bias_core_shape $name]
    dict with shape {}
    return [expr {$cx - $half + 0.29 + $l / 2.0 + $k * ($l + 0.29)}]
}

# Metal1 end pad of resistor body k, side top or bottom
proc bias_core_pad {name k side} {
    set shape [bias_core_shape $name]
    dict with shape {}
    set x [expr {$cx - ($hx - 0.74) + $k * 0.83}]
    if {$side eq "top"} {
        return [list [expr {$x - 0.125}] [expr {$cy + $l / 2.0 - 0.055}] [expr {$x + 0.125}] [expr {$cy + $l / 2.0 + 2.05}]]
    }
    return [list [expr {$x - 0.125}] [expr {$cy - $l / 2.0 - 2.05}] [expr {$x + 0.125}] [expr {$cy - $l / 2.0 + 0.055}]]
}

# Height of a guard ring's top or bottom side
proc bias_core_ring {name side} {
    set shape [bias_core_shape $name]
    dict with shape {}
    return [expr {$side eq "top" ? $cy + $hy : $cy - $hy}]
}

# One metal1 strip along the ring side of abutted devices, first to last.
# Each generated ring stops its metal 0.025 um short of the shared side, which leaves 0.05 um gaps.
proc bias_core_ring_metal {first last side} {
    set y [bias_core_ring $first $side]
    set left [dict get [bias_core_shape $first] cx]
    set left [expr {$left - [dict get [bias_core_shape $first] hx] + 0.025}]
    set right [dict get [bias_core_shape $last] cx]
    set right [expr {$right + [dict get [bias_core_shape $last] hx] - 0.025}]
    bias_core_rect metal1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
}

proc bias_core_xmid {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

proc bias_core_ymid {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

# Stretch a metal1 strip up or down to y
proc bias_core_stretch {box y} {
    lassign $box x1 y1 x2 y2
    bias_core_rect metal1 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
}

# Metal2 strap at height y through vias at each x
proc bias_core_strap {y xs} {
    foreach x $xs {
        bias_core_via $x $y
    }
    set xs [lsort -real $xs]
    bias_core_rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.15}]
}

# Metal2 drop from a via at x, y to the channel bus of net
proc bias_core_drop {net x y} {
    global bias_core_buses bias_core_reach
    set bus [dict get $bias_core_buses $net]
    bias_core_via $x $y
    bias_core_via $x $bus
    bias_core_rect metal2 [expr {$x - 0.13}] [expr {min($y, $bus)}] [expr {$x + 0.13}] [expr {max($y, $bus)}]
    if {![dict exists $bias_core_reach $net] || $x < [dict get $bias_core_reach $net]} {
        dict set bias_core_reach $net $x
    }
}

# Join the diode's drain strip k to its gate contact
proc bias_core_diode {name k} {
    set gate [bias_core_gate $name]
    lassign [bias_core_strip $name $k] x1 y1 x2 y2
    if {[lindex $gate 1] > $y2} {
        bias_core_rect metal1 [expr {$x1 - 0.1}] [expr {$y2 - 0.1}] $x2 [lindex $gate 3]
    } else {
        bias_core_rect metal1 [expr {$x1 - 0.1}] [lindex $gate 1] $x2 [expr {$y1 + 0.1}]
    }
}

proc bias_core_draw {} {
    global bias_core_devices bias_core_buses bias_core_reach
    set bias_core_reach {}
    set width 63.2
    set vdd_rail 39.2
    set generators {
        nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8
        plvt sky130_fd_pr__pfet_01v8_lvt rpoly sky130_fd_pr__res_high_po_0p35
    }

    foreach {name kind params left bottom} $bias_core_devices {
        set shape [bias_core_shape $name]
        place_device $name [dict get $generators $kind] $params \
            [bias_core_snap [dict get $shape cx]] [bias_core_snap [dict get $shape cy]]
    }

    # Supply rails
    bias_core_rect metal1 0 0 $width 1.0
    bias_core_rect metal1 0 $vdd_rail $width [expr {$vdd_rail + 1.0}]

    # PMOS row: sources up to the rail, drains and gates down to the channel
    foreach name {xmp1 xmp2 xmvn1 xsp1 xsp2 xsp3 xi1p xi2p xi3p xmvp1} {
        bias_core_stretch [bias_core_strip $name 0] [expr {$vdd_rail + 0.5}]
    }
    foreach {first last} {xmp1 xmpc2 xsp1 xsp3 xi1p xmvp1} {
        bias_core_ring_metal $first $last top
    }
    set gate [bias_core_gate xmp1]
    bias_core_rect metal1 [lindex $gate 0] [lindex $gate 1] [lindex [bias_core_gate xmp2] 2] [lindex $gate 3]
    bias_core_drop PCORE [expr {[lindex $gate 0] + 0.45}] [bias_core_ymid $gate]
    set gate [bias_core_gate xmpc1]
    bias_core_rect metal1 [lindex $gate 0] [lindex $gate 1] [lindex [bias_core_gate xmpc2] 2] [lindex $gate 3]
    bias_core_drop VCASP [dict get [bias_core_shape xmpc2] cx] [bias_core_ymid $gate]
    foreach {name net} {xmpc1 PCORE xmpc2 NBIAS xmvn1 VCASN} {
        set strip [bias_core_strip $name 1]
        bias_core_drop $net [bias_core_xmid $strip] [expr {[lindex $strip 1] + 0.25}]
    }
    bias_core_drop PCORE [expr {[lindex [bias_core_gate xmvn1] 0] + 1.2}] [bias_core_ymid [bias_core_gate xmvn1]]

    # Cascode sources from the mirror drains
    foreach {mirror cascode y} {xmp1 xmpc1 37.5 xmp2 xmpc2 36.5} {
        bias_core_strap $y [list [bias_core_xmid [bias_core_strip $mirror 1]] [bias_core_xmid [bias_core_strip $cascode 0]]]
    }

    # PWD chain and clamps: each gate and drain drops to its bus
    foreach {name input output} {
        xsp1 PWDB PCORE  xsp2 PWDB PBIAS  xsp3 PWDB VCASP
        xi1p PWD PWDB    xi2p PWDB PWDD   xi3p PWDD PWDBD
        xi1n PWD PWDB    xi2n PWDB PWDD   xi3n PWDD PWDBD
        xsn1 PWDD NBIAS  xsn2 PWDD VCASN
    } {
        set gate [bias_core_gate $name]
        set strip [bias_core_strip $name 1]
        bias_core_drop $input [expr {[dict get [bias_core_shape $name] cx] - 0.05}] [bias_core_ymid $gate]
        bias_core_drop $output [bias_core_xmid $strip] [bias_core_ymid $strip]
    }
    foreach name {xi1n xi2n xi3n xsn1 xsn2} {
        bias_core_stretch [bias_core_strip $name 0] [bias_core_ring $name bottom]
    }

    # VCASP diode
    bias_core_diode xmvp1 1
    set gate [bias_core_gate xmvp1]
    bias_core_drop VCASP [expr {[lindex $gate 0] + 1.2}] [bias_core_ymid $gate]

    # Cascode gate decoupling: xcvp in the PMOS row, xcvn between the replica and the PWD row
    # The xcvp well stays 1.5 um from the xmvp1 well, wider than nwell spacing, as the two rings differ in height.
    foreach k {0 1 2} {
        bias_core_stretch [bias_core_strip xcvp $k] [expr {$vdd_rail + 0.5}]
        bias_core_stretch [bias_core_strip xcvn $k] [bias_core_ring xcvn bottom]
    }
    bias_core_drop VCASP 61.0 [bias_core_ymid [bias_core_gate xcvp]]
    set gate [bias_core_gate xcvn]
    bias_core_rect metal1 50.24 [lindex $gate 1] [lindex $gate 2] [lindex $gate 3]
    bias_core_via 50.4 [bias_core_ymid $gate]
    bias_core_rect metal1 62.0 0.5 62.3 [expr {[bias_core_ring xcvn bottom] + 0.115}]

    # K = 8 array: gate bands between the rows, NBIAS spine on the right
    set spine 41.3
    set bands [list [list [bias_core_gate xmr1] [bias_core_gate xm2a bottom]] \
        [list [bias_core_gate xm2a top] [bias_core_gate xm2d bottom]] \
        [list [bias_core_gate xm2d top] [bias_core_gate xm2f bottom]] \
        [list [bias_core_gate xm2f top] [bias_core_gate xm2f top]]]
    set left [lindex [bias_core_gate xm2a] 0]
    foreach band $bands {
        bias_core_rect metal1 $left [lindex $band 0 1] [expr {$spine + 0.15}] [lindex $band 1 3]
    }
    bias_core_rect metal1 [expr {$spine - 0.15}] [lindex $bands 0 0 1] [expr {$spine + 0.15}] 27.33
    bias_core_drop NBIAS $spine 27.2
    lassign [bias_core_strip xm1 1] x1 y1 x2 y2
    bias_core_rect metal1 $x1 [expr {$y2 - 0.1}] $x2 [expr {[lindex [bias_core_gate xm1 top] 1] + 0.1}]

    # Array rows: n2 and nr straps to the joiners on the left, xm1 source to the VSS drop
    set nr_joiner 9.9
    set n2_joiner 10.8
    set vss_drop 42.2
    foreach row {{xm2a xm2b xm2c} {xm2d xm1 xm2e} {xm2f xm2g xm2h}} {
        set cy [dict get [bias_core_shape [lindex $row 0]] cy]
        set drains [list $n2_joiner]
        set sources [list $nr_joiner]
        foreach name $row {
            if {$name eq "xm1"} {
                bias_core_strap $cy [list [bias_core_xmid [bias_core_strip xm1 0]] \
                    [bias_core_xmid [bias_core_strip xm1 2]] $vss_drop]
                continue
            }
            lappend drains [bias_core_xmid [bias_core_strip $name 1]]
            lappend sources [bias_core_xmid [bias_core_strip $name 0]] [bias_core_xmid [bias_core_strip $name 2]]
        }
        bias_core_strap [expr {$cy + 1.2}] $drains
        bias_core_strap [expr {$cy - 1.2}] $sources
        lappend n2_span [expr {$cy + 1.2}]
        lappend nr_span [expr {$cy - 1.2}]
    }
    bias_core_rect metal1 [expr {$vss_drop - 0.15}] 0.5 [expr {$vss_drop + 0.15}] [expr {[dict get [bias_core_shape xm1] cy] + 0.18}]

    # Replica row: sources down to the rail, nrep to the cascode, VCASP up the right side
    foreach {name strips} {xmr1 {0 2} xmvp2 {0} xmr2 {0 2}} {
        foreach k $strips {
            bias_core_stretch [bias_core_strip $name $k] 1.0
        }
    }
    set nrep 5.03
    bias_core_strap $nrep [list [bias_core_xmid [bias_core_strip xmr1 1]] [bias_core_xmid [bias_core_strip xmr2 1]] \
        [bias_core_xmid [bias_core_strip xmrc 0]] [bias_core_xmid [bias_core_strip xmrc 2]]]
    set vcasp_rise 43.1
    bias_core_strap 3.53 [list [bias_core_xmid [bias_core_strip xmvp2 1]] $vcasp_rise]
    bias_core_rect metal1 [expr {$vcasp_rise - 0.15}] 3.38 [expr {$vcasp_rise + 0.15}] 27.33
    bias_core_drop VCASP $vcasp_rise 27.2

    # Core resistor: xr1 is body 8, xr8 body 1, dummies at 0 and 9
    foreach k {0 9} {
        bias_core_stretch [bias_core_pad xr $k top] [bias_core_ring xr top]
        bias_core_stretch [bias_core_pad xr $k bottom] [bias_core_ring xr bottom]
    }
    bias_core_stretch [bias_core_pad xr 1 top] [bias_core_ring xr top]
    foreach {k side} {7 bottom 6 top 5 bottom 4 top 3 bottom 2 top 1 bottom} {
        lassign [bias_core_pad xr $k $side] x1 y1 x2 y2
        set x2 [expr {$x2 + 0.83}]
        if {$side eq "top"} {
            bias_core_rect metal1 $x1 [expr {$y2 - 0.4}] $x2 $y2
        } else {
            bias_core_rect metal1 $x1 $y1 $x2 [expr {$y1 + 0.4}]
        }
    }
    bias_core_strap 12.3 [list [bias_core_xmid [bias_core_pad xr 8 top]] $nr_joiner]
    lappend nr_span 12.3

    # NMOS cascode of the loop
    bias_core_strap 17.0 [list [bias_core_xmid [bias_core_strip xmnc1 0]] [bias_core_xmid [bias_core_strip xmnc1 2]] $n2_joiner]
    lappend n2_span 17.0
    set strip [bias_core_strip xmnc1 1]
    bias_core_drop PCORE [bias_core_xmid $strip] [expr {[lindex $strip 3] - 0.25}]
    bias_core_drop VCASN [bias_core_finger xmnc1 0] [bias_core_ymid [bias_core_gate xmnc1]]
    foreach {x span} [list $nr_joiner $nr_span $n2_joiner $n2_span] {
        bias_core_rect metal1 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$span] - 0.18}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$span] + 0.18}]
    }

    # Replica cascode and PBIAS diodes
    set strip [bias_core_strip xmrc 1]
    set pbias [bias_core_xmid $strip]
    bias_core_drop PBIAS $pbias [expr {[lindex $strip 3] - 0.25}]
    bias_core_drop VCASN [bias_core_finger xmrc 0] [bias_core_ymid [bias_core_gate xmrc]]
    foreach {name pair} {xmrp1 xmrp2 xmrp3 xmrp4} {
        foreach device [list $name $pair] {
            bias_core_stretch [bias_core_strip $device 0] [bias_core_ring $device top]
            bias_core_diode $device 1
        }
        set gate [bias_core_gate $name]
        bias_core_rect metal1 [lindex $gate 0] [lindex $gate 1] [lindex [bias_core_gate $pair] 2] [lindex $gate 3]
        bias_core_via $pbias [bias_core_ymid $gate]
        bias_core_ring_metal $name $pair top
        set y [bias_core_ring $name top]
        bias_core_rect metal1 61.9 [expr {$y - 0.115}] 62.8 [expr {$y + 0.115}]
    }

    # VCASN diode
    bias_core_stretch [bias_core_strip xmvn2 0] 1.0
    bias_core_diode xmvn2 1
    bias_core_drop VCASN 50.4 [bias_core_ymid [bias_core_gate xmvn2]]

    # Supply ties of the right column: replica diode ring to VDD, PWD NMOS ring to VSS
    bias_core_rect metal1 62.5 [expr {[bias_core_ring xmrp1 top] - 0.115}] 62.8 [expr {$vdd_rail + 0.5}]
    bias_core_ring_metal xmrc xsn2 bottom
    set y [bias_core_ring xsn2 bottom]
    bias_core_rect metal1 60.4 [expr {$y - 0.115}] 61.4 [expr {$y + 0.115}]
    bias_core_rect metal1 61.1 0.5 61.4 [expr {$y + 0.115}]

    # Buses and ports
    port_pin VDD metal1 0 $vdd_rail 1.0 [expr {$vdd_rail + 1.0}] 1 power inout
    port_pin VSS metal1 0 0 1.0 1.0 2 ground inout
    set number 3
    foreach {net use direction} {PWD signal input PWDB signal output PWDD signal output
                                 PWDBD signal output PCORE analog inout PBIAS analog output
                                 NBIAS analog output VCASP analog inout VCASN analog output} {
        set y [dict get $bias_core_buses $net]
        bias_core_rect metal1 [expr {[dict get $bias_core_reach $net] - 0.18}] [expr {$y - 0.15}] 61.9 [expr {$y + 0.15}]
        bias_core_via 61.73 $y
        bias_core_rect metal2 61.6 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        port_pin $net metal2 [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}] $number \
            $use $direction
        incr number
    }
}

bias_core_draw
