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
