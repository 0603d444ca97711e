# shim-rail macro

source [file join [file dirname [info script]] draw.tcl]
cd build/layout
drc off
units microns

# Supply rings, VSS outside, and the spacing kept between wires of different nets
set ring_w 1.2
set ring_gap 0.6
set vss_ring [expr {$ring_w / 2.0}]
set vdd_ring [expr {$ring_w * 1.5 + $ring_gap}]
set inner [expr {2 * $ring_w + $ring_gap}]
set space 0.6
set if_pitch 0.9

# Outline of each leaf in its own coordinates
proc outline {cell} {
    load $cell
    select top cell
    set box [box values]
    select clear
    return $box
}

# Port labels of each leaf, read from its .mag file, whose units are 5 nm
proc labels {cell} {
    set ports [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line - layer x0 y0 x1 y1 - name
            dict set ports $name [list $layer [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}]]
        }
    }
    close $file
    return $ports
}

set leaves {XLO lo_buffer XCORE gm_core XLOAD if_load XBIAS bias_mirror XDAC trim_dac}
foreach {instance cell} $leaves {
    set box($instance) [outline $cell]
    set ports($instance) [labels $cell]
}

# Placed edges and ports, after the origins below are set
proc edge {instance side} {
    global box origin
    lassign $box($instance) x0 y0 x1 y1
    lassign $origin($instance) x y
    return [dict get [dict create left [expr {$x + $x0}] bottom [expr {$y + $y0}] \
        right [expr {$x + $x1}] top [expr {$y + $y1}]] $side]
}

proc port_x {instance name} {
    global ports origin
    return [expr {[lindex $origin($instance) 0] + [lindex [dict get $ports($instance) $name] 1]}]
}

proc port_y {instance name} {
    global ports origin
    return [expr {[lindex $origin($instance) 1] + [lindex [dict get $ports($instance) $name] 2]}]
}

# Wires of width w between two points on one line, each end carried past by
# half the width but never past the outline, where the pins end flush
proc wire {layer x0 y0 x1 y1 {w 0.3}} {
    global width height
    set half [expr {$w / 2.0}]
    rect $layer [expr {max(min($x0, $x1) - $half, 0)}] [expr {max(min($y0, $y1) - $half, 0)}] \
        [expr {min(max($x0, $x1) + $half, $width)}] [expr {min(max($y0, $y1) + $half, $height)}]
}

# Vias from metal 'from' up to metal 'to', with pads of the minimum area between
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# A pin is a label over the wire's end on the boundary
proc boundary_pin {name layer x0 y0 x1 y1 index} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
}

proc place_leaf {instance cell} {
    global origin
    lassign $origin($instance) x y
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $instance
    select clear
}

# Start from an empty cell, never one left by an earlier run
file delete -force shim_rail.mag shim_rail.lef
new_cell shim_rail

# Placement. bias_mirror and trim_dac form the bottom row, gm_core sits over
# them with lo_buffer on its axis, and if_load stands on the right at full
# height. The left channel carries EN and DACREF, the bottom one DACREF.
set x_left [expr {$inner + 1.6}]
set y_bottom [expr {$inner + 1.5}]
set channel_x [expr {$inner + 0.8}]
set dacref_y [expr {$inner + 0.75}]

lassign $box(XBIAS) x0 y0
set origin(XBIAS) [list [expr {$x_left - $x0}] [expr {$y_bottom - $y0}]]
lassign $box(XDAC) x0 y0
set origin(XDAC) [list [expr {[edge XBIAS right] + 2.0 - $x0}] [expr {$y_bottom - $y0}]]
set row_right [edge XDAC right]
set row_top [expr {max([edge XBIAS top], [edge XDAC top])}]

# Two IF tracks and their spacing lie between the row and gm_core
lassign $box(XCORE) x0 y0 x1 y1
set core_x [expr {($x_left + $row_right - $x0 - $x1) / 2.0}]
set origin(XCORE) [list $core_x [expr {$row_top + 2 * $if_pitch + 0.4 - $y0}]]

# DRVA and DRVB on one track of the channel over gm_core
set drive_y [expr {[edge XCORE top] + 0.45}]
lassign $box(XLO) x0 y0 x1 y1
set origin(XLO) [list [expr {$core_x - ($x0 + $x1) / 2.0}] [expr {$drive_y + 0.5 - $y0}]]

lassign $box(XLOAD) x0 y0
set origin(XLOAD) [list [expr {max([edge XCORE right], $row_right) + 1.0 - $x0}] [expr {$y_bottom - $y0}]]

# IF tracks over the leaves: the split level, then IFN's and IFP's tracks.
# The split level keeps 0.6 um from the capacitors' wide metal5 plates.
set split_y [expr {max([edge XLOAD top], [edge XLO top]) + $space + 0.2}]
set ifn_y [expr {$split_y + $if_pitch}]
set ifp_y [expr {$ifn_y + $if_pitch}]

# IFP's track runs beside the VDD ring and IFN's does not, so the ring keeps
# its distance. At 0.6 um the ring loaded IFP with 2.8 fF more than IFN in
# signoff extract signoff/shim_rail_macro.toml shim_rail.
set ring_clearance 2.0
set width [expr {[edge XLOAD right] + $space + $inner}]
set height [expr {$ifp_y + 0.2 + $ring_clearance + $inner}]

foreach {instance cell} $leaves {
    place_leaf $instance $cell
}

# supply rings
foreach {net offset} [list VSS 0 VDD [expr {$ring_w + $ring_gap}]] {
    set x0 $offset
    set y0 $offset
    set x1 [expr {$width - $offset}]
    set y1 [expr {$height - $offset}]
    rect m5 $x0 $y0 $x1 [expr {$y0 + $ring_w}]
    rect m5 $x0 [expr {$y1 - $ring_w}] $x1 $y1
    rect m5 $x0 $y0 [expr {$x0 + $ring_w}] $y1
    rect m5 [expr {$x1 - $ring_w}] $y0 $x1 $y1
}

# Rails of lo_buffer and gm_core out to the left rings
foreach {instance net ring layer} {XLO VDD vdd_ring 2 XLO VSS vss_ring 2 XCORE VDD vdd_ring 2 XCORE VSS vss_ring 1} {
    set x [set $ring]
    set y [port_y $instance $net]
    wire m$layer $x $y [port_x $instance $net] $y
    stack $layer 5 $x $y
}

# bias_mirror's top tie to the left ring. Its VDD line drops on metal4 2 um
# right of the label, clear of the VB line.
set y [port_y XBIAS VSS]
wire m1 $vss_ring $y [port_x XBIAS VSS] $y
stack 1 5 $vss_ring $y
set x [expr {[port_x XBIAS VDD] + 2.0}]
via 3 $x [port_y XBIAS VDD]
wire m4 $x $vdd_ring $x [port_y XBIAS VDD]
stack 4 5 $x $vdd_ring

# trim_dac's VSS drop and its VDD spine to the bottom rings. The spine's via
# stack steps left, clear of the TRIM5 drop beside it.
set x [port_x XDAC VSS]
wire m2 $x $vss_ring $x [port_y XDAC VSS] 0.2
stack 2 5 $x $vss_ring
set x [port_x XDAC VDD]
wire m1 $x $vdd_ring $x [port_y XDAC VDD] 0.4
wire m1 [expr {$x - 1.0}] $vdd_ring $x $vdd_ring 0.4
stack 1 5 [expr {$x - 1.0}] $vdd_ring

# if_load's VDD bar and left tie to the bottom rings
set x [port_x XLOAD VDD]
wire m2 $x $vdd_ring $x [port_y XLOAD VDD]
stack 2 5 $x $vdd_ring
set x [port_x XLOAD VSS]
wire m1 $x $vss_ring $x [port_y XLOAD VSS]
stack 1 5 $x $vss_ring

# common-mode loop closed inside the macro
set x [port_x XLOAD CMG]
wire m4 $x [port_y XLOAD CMG] $x [port_y XLOAD MID] 0.4
via 3 $x [port_y XLOAD CMG]

# LO drive, mirror images on one track from the buffer's outputs down to the
# switch inverters. Each leaves the buffer 1.3 um under its label, below the
# LO input line, and lands 0.6 um over gm_core's label, above the RF line.
foreach net {DRVA DRVB} {
    set x_from [port_x XLO $net]
    set y_from [expr {[port_y XLO $net] - 1.3}]
    set x_to [port_x XCORE $net]
    set y_to [expr {[port_y XCORE $net] + 0.6}]
    via 3 $x_from $y_from
    wire m4 $x_from $y_from $x_from $drive_y
    via 3 $x_from $drive_y
    wire m3 $x_from $drive_y $x_to $drive_y
    via 3 $x_to $drive_y
    wire m4 $x_to $drive_y $x_to $y_to
    stack 2 4 $x_to $y_to
}

# LO inputs out to the top edge beside the buffer
foreach {net side} {LOP -1 LON 1} {
    set x [expr {[edge XLO [expr {$side < 0 ? "left" : "right"}]] + $side * 0.8}]
    set y [port_y XLO $net]
    wire m4 [port_x XLO $net] $y $x $y
    wire m4 $x $y $x $height
    set lo_pin($net) $x
}

# RF pins straight into gm_core's gate lines. The branches to the bias
# resistors drop on metal5 from the entry lines, or from the gate lines where
# the resistors lie under gm_core. RFP's branch crosses RFN's line, so RFN's
# entry runs on by the lines' spacing.
set rf_spacing [expr {[port_y XCORE RFP] - [port_y XCORE RFN]}]
foreach {net extra} [list RFP 0 RFN $rf_spacing] {
    set y [port_y XCORE $net]
    set x_gate [expr {[port_x XCORE $net] + $extra}]
    wire m4 0 $y $x_gate $y
    via 3 $x_gate $y
    set x [port_x XBIAS $net]
    if {$x > $x_gate + 1.0 && $x < [port_x XCORE IFP] - 5.0} {
        stack 3 5 $x $y
    } elseif {$x > 2.0 && $x < $x_gate - 1.0} {
        via 4 $x $y
    } else {
        error "the bias resistor of $net lies neither under the entry line nor under the gate lines"
    }
    wire m5 $x $y $x [port_y XBIAS $net]
    stack 2 5 $x [port_y XBIAS $net]
}

# IREF and EN from the left edge into bias_mirror. EN climbs the left
# channel to the buffer's VDD rail and comes down beside the buffer onto its
# own EN line. In signoff extract signoff/shim_rail_macro.toml shim_rail, an
# EN track beside the DRVA track loaded DRVA with 3.6 fF that DRVB lacked,
# and one level with the buffer's EN line still ran 24 um along the DRVA
# track and loaded it with 0.8 fF. It comes down 2 um clear of the buffer,
# where 0.4 um loaded DRVA with 0.32 fF and 2 um with 0.24 fF.
foreach net {IREF EN} {
    set y [port_y XBIAS $net]
    wire m4 0 $y [port_x XBIAS $net] $y
}
set y [port_y XBIAS EN]
set y_high [port_y XLO VDD]
set y_buffer [port_y XLO EN]
set x [expr {[edge XLO left] - 2.0}]
via 3 $channel_x $y
wire m3 $channel_x $y $channel_x $y_high
wire m3 $channel_x $y_high $x $y_high
wire m3 $x $y_high $x $y_buffer
wire m3 $x $y_buffer [port_x XLO EN] $y_buffer

# DACREF out of bias_mirror's left side, under the row to trim_dac
set y [port_y XBIAS DACREF]
via 2 [port_x XBIAS DACREF] $y
wire m3 [port_x XBIAS DACREF] $y $channel_x $y
via 3 $channel_x $y
wire m4 $channel_x $y $channel_x $dacref_y
via 3 $channel_x $dacref_y
set x [port_x XDAC DACREF]
wire m3 $channel_x $dacref_y $x $dacref_y
via 3 $x $dacref_y
wire m4 $x $dacref_y $x [port_y XDAC DACREF]

# trim inputs straight down to the bottom edge
foreach bit {5 4 3 2 1 0} {
    set x [port_x XDAC TRIM$bit]
    wire m2 $x 0 $x [port_y XDAC TRIM$bit] 0.2
}

# IF from gm_core down to trim_dac. Both outputs step sideways by the same
# distance, the one leading the step on the upper track, so they stay equal.
set step [expr {[port_x XDAC IFP] - [port_x XCORE IFP]}]
set lower [expr {$row_top + $if_pitch / 2.0 + 0.1}]
set upper [expr {$lower + $if_pitch}]
foreach net {IFP IFN} {
    set track [expr {($net eq "IFN") == ($step > 0) ? $upper : $lower}]
    set x_dac [port_x XDAC $net]
    set x_core [port_x XCORE $net]
    wire m5 $x_dac [port_y XDAC $net] $x_dac $track 0.4
    wire m5 $x_dac $track $x_core $track 0.4
    wire m5 $x_core $track $x_core [port_y XCORE $net] 0.4
}

# IF from gm_core up over the buffer to if_load's axis, where IFP drops past
# IFN's track and the two part to the outputs' verticals. IFP's drop sits
# further left by the tracks' spacing, so both routes have equal length.
set axis [port_x XLOAD MID]
set drop(IFN) [expr {$axis + 1.0}]
set drop(IFP) [expr {$axis - 1.0 - $if_pitch}]
foreach {net track} [list IFP $ifp_y IFN $ifn_y] {
    set x_core [port_x XCORE $net]
    set x_load [port_x XLOAD $net]
    set y_load [port_y XLOAD $net]
    wire m5 $x_core [port_y XCORE $net] $x_core $track 0.4
    wire m5 $x_core $track $drop($net) $track 0.4
    via 4 $drop($net) $track
    wire m4 $drop($net) $track $drop($net) $split_y 0.4
    via 4 $drop($net) $split_y
    wire m5 $drop($net) $split_y $x_load $split_y 0.4
    wire m5 $x_load $split_y $x_load $y_load 0.4
    via 4 $x_load $y_load

    # output pin under if_load's vertical
    wire m4 $x_load 0 $x_load $y_load 0.4
}

# Pins in the schematic's order, each on its wire's end at the boundary
boundary_pin VDD m4 [expr {$width / 2.0 - 0.3}] 0 [expr {$width / 2.0 + 0.3}] 0.4 1
boundary_pin VSS m5 [expr {$width / 2.0 + 2.0}] 0 [expr {$width / 2.0 + 3.0}] 0.4 2
foreach net {RFP RFN} index {3 4} {
    set y [port_y XCORE $net]
    boundary_pin $net m4 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}] $index
}
foreach net {LOP LON} index {5 6} {
    set x $lo_pin($net)
    boundary_pin $net m4 [expr {$x - 0.15}] [expr {$height - 0.4}] [expr {$x + 0.15}] $height $index
}
foreach net {IFP IFN} index {7 8} {
    set x [port_x XLOAD $net]
    boundary_pin $net m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4 $index
}
foreach net {IREF EN} index {9 10} {
    set y [port_y XBIAS $net]
    boundary_pin $net m4 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}] $index
}
foreach bit {5 4 3 2 1 0} index {11 12 13 14 15 16} {
    set x [port_x XDAC TRIM$bit]
    boundary_pin TRIM$bit m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4 $index
}

# VDD's pin is a metal4 stub under the VSS ring, up to the VDD ring
set x [expr {$width / 2.0}]
wire m4 $x 0 $x $vdd_ring 0.6
via 4 $x $vdd_ring

puts [format "shim_rail: %.2f x %.2f um" $width $height]
writeall force shim_rail
lef write shim_rail.lef -hide -pinonly
quit -noprompt
