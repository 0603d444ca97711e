# Drawing helpers for the leaf cells

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    paint $layer
}

# Draw a via of the kit's minimum size centred on x y
proc via {level x y} {
    set half [expr {$level == 5 ? 0.31 : 0.1}]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    units internal
    sg13g2::via${level}_draw
    units microns
}

# Place a kit device with its own origin on x y. The generators centre the
# device on its origin, but not always its bounding box.
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    units microns
    set cell [instance list celldef $name]
    select clear
    select cell $name
    delete
    set x [grid $x]
    set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
    return [instance list abutment $name]
}

# Place a device by the line of its gate contacts, above the diffusion for
# side 1 and below it for side -1. The generators put the diffusion 0.22 um
# from that line, and its centre 0.095 um off the device's origin, which is
# returned.
proc device {name type x gate_y w fingers side args} {
    set origin [expr {$gate_y - $side * ($w / 2.0 + 0.125)}]
    set contacts [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    place $name $type $x $origin w $w l 0.13 nf $fingers conn_gates 1 guard 0 {*}$contacts {*}$args
    return [expr {$origin - $side * 0.095}]
}

# Strap strips to a rail, on metal1 for a single finger and metal2 otherwise
proc to_rail {x pad rail single} {
    if {$single} {
        rect m1 [expr {$x - 0.15}] $rail [expr {$x + 0.15}] $pad
        return
    }
    rect m2 [expr {$x - 0.1}] $rail [expr {$x + 0.1}] $pad
    via 1 $x $rail
}

# Carry drain strips to metal3 and join them there as far as drain_x. A single
# finger's pad is lengthened away from its gate to the minimum area and the
# via stack sits at its end, clear of the gate pad. Returns the metal3 line.
proc drains {x offsets pad away single drain_x} {
    set y [expr {$pad + ($single ? $away * 0.55 : 0)}]
    set x_low $drain_x
    set x_high $drain_x
    foreach offset $offsets {
        set x_drain [expr {$x + $offset}]
        if {$single} {
            rect m1 [expr {$x_drain - 0.15}] $pad [expr {$x_drain + 0.15}] $y
            via 1 $x_drain $y
            rect m2 [expr {$x_drain - 0.15}] [expr {$y - 0.25}] [expr {$x_drain + 0.15}] [expr {$y + 0.25}]
        } else {
            rect m2 [expr {$x_drain - 0.1}] [expr {$pad + $away * 0.6}] [expr {$x_drain + 0.1}] [expr {$pad - $away * 0.15}]
        }
        via 2 $x_drain $y
        set x_low [expr {min($x_low, $x_drain)}]
        set x_high [expr {max($x_high, $x_drain)}]
    }
    rect m3 [expr {$x_low - 0.15}] [expr {$y - 0.15}] [expr {$x_high + 0.15}] [expr {$y + 0.15}]
    return $y
}

# Join an NMOS and a PMOS gate bar across the channel. The metal2 is wide
# enough to cover the bars' via pads, which otherwise leave a notch.
proc gate_join {x fingers gate_n gate_p} {
    set half [expr {$fingers == 1 ? 0.15 : 0.355}]
    rect m2 [expr {$x - $half}] $gate_n [expr {$x + $half}] $gate_p
}

proc name_net {name layer x y} {
    box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um \
        [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    label $name c $layer
}

proc pin {name layer x y index} {
    name_net $name $layer $x $y
    select clear
    select area label
    port make $index
    select clear
}

proc new_cell {name} {
    load $name
    catch {cellname delete (UNNAMED)}
    box values 0 0 0 0
}
