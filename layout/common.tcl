# Shared set-up of the layout scripts: units, and a few drawing steps every block uses

units internal
snap internal
drc off

# Draw a kit device with its generator and place its centre at x, y (um), turned by orientation
proc place_device {name generator params x y {orientation ""}} {
    set values [magic::gencell_defaults $generator sky130 $params]
    set values [sky130::${generator}_check $values]
    set cell [magic::gencell_makecell sky130::$generator {*}$values]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orientation child 0 0
    identify $name
    return $cell
}

# Another instance of an already generated cell, its origin at x, y (um)
proc place_copy {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

# Paint a layer over a rectangle given in um
proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via (via1, via2 or via3) centred at x, y, with the kit's enclosures
# The kit's via procs only print a message when the box is below the via's size.
proc via_at {kind x y {width 0.26} {height 0.26}} {
    box values [expr {$x - $width / 2}]um [expr {$y - $height / 2}]um \
        [expr {$x + $width / 2}]um [expr {$y + $height / 2}]um
    sky130::${kind}_draw
}

# Metal under a port's label, the label and its port number, with the use (power, ground, signal
# or analog) and the direction (input, output or inout) that the abstract gives the pin
# Without a use and a direction a reader of the abstract takes the pin as a signal input.
proc port_pin {name layer x1 y1 x2 y2 number {use ""} {direction ""}} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $number
    if {$use ne ""} {
        port use $use
    }
    if {$direction ne ""} {
        port class $direction
    }
}

# Tap ring 0.17 um wide inside x1 y1 x2 y2; the sides named in metal get mcon and metal1
# Contacts stop 0.48 um short of the corners, as in the generators' own rings.
proc tap_ring {tap contact x1 y1 x2 y2 metal} {
    set width 0.17
    set inset 0.48
    set sides [dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        top [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        left [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        right [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    dict for {side rect} $sides {
        lassign $rect a b c d
        paint_box $tap $a $b $c $d
        paint_box locali $a $b $c $d
        if {$side in {bottom top}} {
            set contact_rect [list [expr {$a + $inset}] $b [expr {$c - $inset}] $d]
        } else {
            set contact_rect [list $a [expr {$b + $inset}] $c [expr {$d - $inset}]]
        }
        paint_box $contact {*}$contact_rect
        if {$side in $metal} {
            paint_box viali {*}$contact_rect
            paint_box metal1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]
        }
    }
}
