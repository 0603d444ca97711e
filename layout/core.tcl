# shim-rail core cells

# if_load sizes, per device
set rsil_w 0.5
set rsil_l 900
set rsil_segments 20
set cap_w 14
set cap_l 14
set absorber_w 40
set absorber_l 0.5
set absorber_fingers 8

# Write into the folder that make layout empties first, beside the other leaves
source [file join [file dirname [info script]] draw.tcl]
cd build/layout
drc off

# gm_core

new_cell gm_core

set row_y 3.0
set rf_track {RFP 0.6 RFN -0.6}

# Each net takes the inner track on one side and the outer on the other, so
# SRCA and SRCB, and IFP and IFN, see the same wire.
set src_track(1) {SRCA 4.85 SRCB 5.85}
set src_track(-1) {SRCA 5.85 SRCB 4.85}
set if_track(1) {IFP 7.0 IFN 8.1}
set if_track(-1) {IFP 8.1 IFN 7.0}

# gate, source and drain of each transconductor
set terminals {
    MA1 {RFP SRCA IFN}
    MA2 {RFN SRCA IFP}
    MB1 {RFP SRCB IFP}
    MB2 {RFN SRCB IFN}
}

# Both rows are centred on every device, and the lower row swaps the pairs so
# that A and B also alternate from row to row.
set upper_row {}
set lower_row {}
foreach unit {1 2 3} {
    lappend upper_row MA1 MA2 MB1 MB2 MB2 MB1 MA2 MA1
    lappend lower_row MB1 MB2 MA1 MA2 MA2 MA1 MB2 MB1
}
set upper_row [list DUMMY {*}$upper_row DUMMY]
set lower_row [list DUMMY {*}$lower_row DUMMY]
set fingers [llength $upper_row]

# Each row is one device of the generator, whose fingers share every source
# and drain with their neighbours at this pitch.
set pitch 1.13
proc strip_x {strip} {
    global fingers pitch
    return [expr {($strip - $fingers / 2.0) * $pitch}]
}
proc gate_x {finger} {
    global fingers pitch
    return [expr {($finger - ($fingers - 1) / 2.0) * $pitch}]
}

# Each strip takes its net from the finger on its right, the last active one
# from the finger on its left, and the outer strips from their neighbours.
foreach {side devices} [list 1 $upper_row -1 $lower_row] {
    set nets {}
    for {set finger 1} {$finger < $fingers - 1} {incr finger} {
        lassign [dict get $terminals [lindex $devices $finger]] gate source drain
        lappend nets [expr {$finger % 2 ? $drain : $source}]
    }
    lassign [dict get $terminals [lindex $devices end-1]] gate source drain
    lappend nets $drain
    set strip_nets($side) [list [lindex $nets 0] {*}$nets [lindex $nets end]]
}

# source straps and switch inverters beyond the row ends
set strap_x 15.6
set switch_x [expr {$strap_x + 4.5}]

# substrate tie along the middle channel
set tie_x [expr {$switch_x + 2.5}]
box values -${tie_x}um -0.15um ${tie_x}um 0.15um
sg13g2::subconn_draw

# transconductor rows, gate contacts facing the middle channel
foreach {side devices gate_end} [list 1 $upper_row {topc 0 botc 1} -1 $lower_row {topc 1 botc 0}] {
    set y [expr {$side * $row_y}]
    place row_[expr {$side > 0 ? "upper" : "lower"}] sg13_lv_nmos 0 $y w 2 l 0.75 nf $fingers conn_gates 0 {*}$gate_end

    # straps from each source to its pair's bus and from each drain to its IF line on metal4
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set net [lindex $strip_nets($side) $strip]
        set x [strip_x $strip]
        if {[dict exists $src_track($side) $net]} {
            set y_bus [expr {$side * [dict get $src_track($side) $net]}]
            rect m2 [expr {$x - 0.1}] [expr {$side * 3.9}] [expr {$x + 0.1}] [expr {$y_bus + $side * 0.145}]
            via 2 $x $y_bus
            continue
        }
        set y_line [expr {$side * [dict get $if_track($side) $net]}]
        rect m2 [expr {$x - 0.1}] [expr {$side * 3.9}] [expr {$x + 0.1}] [expr {$y_line + $side * 0.145}]
        via 2 $x $y_line
        rect m3 [expr {$x - 0.2}] [expr {$y_line - 0.2}] [expr {$x + 0.2}] [expr {$y_line + 0.2}]
        via 3 $x $y_line
    }

    # Each dummy's gate joins its outer strip, so the dummy lies wholly on its
    # neighbour's drain net and adds no device.
    foreach {finger strip} [list 0 0 [expr {$fingers - 1}] $fingers] {
        set x_strip [strip_x $strip]
        set x_gate [gate_x $finger]
        rect m2 [expr {$x_strip + ($x_strip < 0 ? -0.1 : 0.1)}] [expr {$side * ($row_y - 1.27)}] $x_gate [expr {$side * ($row_y - 0.8)}]
    }

    # One gate column serves both rows, because the fingers above each other
    # always share their RF input.
    if {$side > 0} {
        for {set finger 1} {$finger < $fingers - 1} {incr finger} {
            set x [gate_x $finger]
            set gate [lindex [dict get $terminals [lindex $devices $finger]] 0]
            rect m2 [expr {$x - 0.15}] -2.02 [expr {$x + 0.15}] 2.02
            via 2 $x [dict get $rf_track $gate]
        }
    }
}

# RF gate lines
set rf_x [expr {[gate_x [expr {$fingers - 2}]] + 0.3}]
foreach {net y} $rf_track {
    rect m3 -$rf_x [expr {$y - 0.25}] $rf_x [expr {$y + 0.25}]
}

# source buses, each pair fed from its own end
set bus_x [expr {[strip_x [expr {$fingers - 2}]] + 0.25}]
foreach side {1 -1} {
    set y [expr {$side * [dict get $src_track($side) SRCA]}]
    rect m3 [expr {-$strap_x - 0.25}] [expr {$y - 0.25}] $bus_x [expr {$y + 0.25}]
    set y [expr {$side * [dict get $src_track($side) SRCB]}]
    rect m3 [expr {-$bus_x}] [expr {$y - 0.25}] [expr {$strap_x + 0.25}] [expr {$y + 0.25}]
}
rect m3 [expr {-$strap_x - 0.25}] -6.1 [expr {-$strap_x + 0.25}] 5.1
rect m3 [expr {$strap_x - 0.25}] -5.1 [expr {$strap_x + 0.25}] 6.1

# Name the source nodes in the top cell, so benches can probe them on any extraction
name_net SRCA m3 -$strap_x 0
name_net SRCB m3 $strap_x 0

# IF lines on metal4, crossing to the ports in the middle on metal5
set if_x [expr {[strip_x $fingers] + 0.3}]
foreach side {1 -1} {
    foreach {net y} $if_track($side) {
        set y [expr {$side * $y}]
        rect m4 -$if_x [expr {$y - 0.3}] $if_x [expr {$y + 0.3}]
    }
}
set if_strap {IFP -0.5 IFN 1.5}
foreach {net x} $if_strap {
    set top [dict get $if_track(1) $net]
    set bottom [expr {-[dict get $if_track(-1) $net]}]
    rect m5 [expr {$x - 0.25}] [expr {$bottom - 0.3}] [expr {$x + 0.25}] [expr {$top + 0.3}]
    via 4 $x $top
    via 4 $x $bottom
}

# switch inverters, pair A on the left and pair B on the right
set vdd_y 9.65
foreach {pair side} {A -1 B 1} {
    set x [expr {$side * $switch_x}]
    set strap [expr {$side * $strap_x}]

    # NMOS to VSS, gate bar on top
    place switch_n[string tolower $pair] sg13_lv_nmos $x -2.5 w 1.2 l 0.13 nf 4 topc 1 botc 0 conn_gates 1
    foreach offset {-1.02 0 1.02} {
        rect m2 [expr {$x + $offset - 0.1}] -3.8 [expr {$x + $offset + 0.1}] -3.0
    }
    rect m2 [expr {$x - 1.12}] -3.8 [expr {$x + 1.12}] -3.5
    set x_tie [expr {$x + $side * 1.6}]
    rect m2 [expr {min($x_tie, $x) - 0.15}] -3.8 [expr {max($x_tie, $x) + 0.15}] -3.5
    rect m2 [expr {$x_tie - 0.15}] -3.8 [expr {$x_tie + 0.15}] 0.1
    via 1 $x_tie 0
    foreach offset {-0.51 0.51} {
        via 2 [expr {$x + $offset}] -2.6
    }
    rect m3 [expr {min($x - 0.61, $strap)}] -2.85 [expr {max($x + 0.61, $strap)}] -2.35

    # PMOS to VDD, gate bar underneath
    place switch_p[string tolower $pair] sg13_lv_pmos $x 2.5 w 1.5 l 0.13 nf 2 topc 0 botc 1 guard 0 conn_gates 1
    rect nwell [expr {$x - 1.6}] 0.9 [expr {$x + 1.6}] 5.5
    box values [grid [expr {$x - 0.9}]]um 4.2um [grid [expr {$x + 0.9}]]um 5.06um
    paint nsc
    box values [grid [expr {$x - 0.97}]]um 4.13um [grid [expr {$x + 0.97}]]um 5.13um
    paint nsd
    foreach offset {-0.51 0.51} {
        rect m2 [expr {$x + $offset - 0.1}] 2.9 [expr {$x + $offset + 0.1}] 4.8
        via 1 [expr {$x + $offset}] 4.63
    }
    rect m2 [expr {$x - 0.61}] 4.5 [expr {$x + 0.61}] 4.8
    rect m2 [expr {$x - 0.15}] 4.5 [expr {$x + 0.15}] [expr {$vdd_y + 0.15}]
    via 2 $x 2.6
    rect m3 [expr {min($x - 0.2, $strap)}] 2.35 [expr {max($x + 0.2, $strap)}] 2.85

    # LO drive joins both gate bars, covering the gate pads whole to leave no notch
    rect m2 [expr {$x - 0.355}] -1.875 [expr {$x + 0.355}] -1.63
    rect m2 [expr {$x - 0.15}] -1.63 [expr {$x + 0.15}] 1.48
    rect m2 [expr {$x - 0.355}] 1.48 [expr {$x + 0.355}] 1.725
}

# VDD rail over the top channel
rect m2 [expr {-$switch_x - 0.15}] [expr {$vdd_y - 0.15}] [expr {$switch_x + 0.15}] [expr {$vdd_y + 0.15}]

# ports in the schematic's order
pin VDD m2 0 $vdd_y 1
pin VSS m1 [expr {-$strap_x - 1.5}] 0 2
pin RFP m3 -10.0 0.6 3
pin RFN m3 -10.0 -0.6 4
pin DRVA m2 -$switch_x 0.6 5
pin DRVB m2 $switch_x 0.6 6
pin IFP m5 -0.5 0 7
pin IFN m5 1.5 0 8

# if_load

new_cell if_load

# Resistors are straight segments with metal turns, because Magic reads the
# generator's own snake back from GDS as one device with both ends shorted.
# LVS merges each chain in series into the schematic's resistor.
set segment_l [expr {double($rsil_l) / $rsil_segments}]
set segment_count [expr {2 * $rsil_segments + 2}]
set segment_pitch [expr {$rsil_w + 0.18}]
place resistors rsil 0 0 w $rsil_w l $segment_l nx $segment_count snake 0 guard 0 bar 0
set pad_y [expr {$segment_l / 2.0 + 0.2}]

# substrate ties around three sides, clear of the resistor marker
set tie_x [expr {($segment_count - 1) / 2.0 * $segment_pitch + $rsil_w / 2.0 + 2.0}]
set tie_y [expr {$pad_y + 1.8}]
foreach side {-1 1} {
    set x [expr {$side * $tie_x}]
    box values [grid [expr {$x - 0.15}]]um [grid [expr {-$pad_y}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$tie_y + 0.15}]]um
    sg13g2::subconn_draw
}
box values [grid [expr {-$tie_x}]]um [grid [expr {$tie_y - 0.15}]]um [grid $tie_x]um [grid [expr {$tie_y + 0.15}]]um
sg13g2::subconn_draw

proc segment_x {index} {
    global segment_pitch segment_count
    return [expr {($index - ($segment_count - 1) / 2.0) * $segment_pitch}]
}

# Pairs of segments form U turns joined at the top. The U turns of the two
# resistors alternate as ABBA, so both resistors share one centroid.
set groups {}
for {set group 0} {$group < $rsil_segments} {incr group} {
    lappend groups [expr {($group % 4 == 0 || $group % 4 == 3) ? "P" : "N"}]
    set left [segment_x [expr {2 * $group + 1}]]
    set right [segment_x [expr {2 * $group + 2}]]
    rect m2 [expr {$left - 0.1}] [expr {$pad_y - 0.145}] [expr {$right + 0.1}] [expr {$pad_y + 0.145}]
}

# Bottom tracks. The outputs leave at opposite ends of the array, so IFP and
# IFN share the top track, and each is crossed by one P drop and one MID drop.
set track(IFP) [expr {-$pad_y - 1.2}]
set track(IFN) $track(IFP)
set track(P) [expr {-$pad_y - 2.0}]
set track(N) [expr {-$pad_y - 2.8}]
set track(MID) [expr {-$pad_y - 3.6}]
set vertical(IFP) [expr {-$tie_x - 2.0}]
set vertical(IFN) [expr {$tie_x + 2.0}]

proc drop {index track_y} {
    global pad_y
    set x [segment_x $index]
    rect m2 [expr {$x - 0.1}] [expr {$track_y - 0.145}] [expr {$x + 0.1}] [expr {-$pad_y + 0.145}]
    via 2 $x $track_y
    return $x
}

# P runs from its left end to MID at the right, and N from its right end to
# MID at the left, so each output leaves from the end nearest its own vertical.
set mid_x {}
foreach {resistor terminal} {P IFP N IFN} {
    set turns {}
    for {set group 0} {$group < $rsil_segments} {incr group} {
        if {[lindex $groups $group] ne $resistor} continue
        lappend turns [list [expr {2 * $group + 1}] [expr {2 * $group + 2}]]
    }
    if {$resistor eq "N"} {
        set turns [lreverse [lmap turn $turns {lreverse $turn}]]
    }

    # chain each resistor through its U turns
    set previous ""
    foreach turn $turns {
        lassign $turn entry exit
        if {$previous eq ""} {
            set end_x($terminal) [drop $entry $track($terminal)]
        } else {
            set x0 [drop $previous $track($resistor)]
            set x1 [drop $entry $track($resistor)]
            rect m3 [expr {min($x0, $x1) - 0.2}] [expr {$track($resistor) - 0.2}] [expr {max($x0, $x1) + 0.2}] [expr {$track($resistor) + 0.2}]
        }
        set previous $exit
    }
    lappend mid_x [drop $previous $track(MID)]
}

# Both output tracks reach in to the inner end drop on their side, and MID's
# track spans both outer ones, so the outputs see mirrored wire.
set reach [tcl::mathfunc::min {*}[lmap x [list $end_x(IFP) $end_x(IFN) {*}$mid_x] {expr {abs($x)}}]]
set span [tcl::mathfunc::max {*}[lmap x $mid_x {expr {abs($x)}}]]
foreach {net side} {IFP -1 IFN 1} {
    set x_inner [expr {$side * $reach}]
    set x_end $vertical($net)
    rect m3 [expr {min($x_inner, $x_end) - 0.2}] [expr {$track($net) - 0.2}] [expr {max($x_inner, $x_end) + 0.2}] [expr {$track($net) + 0.2}]
}
rect m3 [expr {-$span - 0.2}] [expr {$track(MID) - 0.2}] [expr {$span + 0.2}] [expr {$track(MID) + 0.2}]

# tie both ends of each dummy to the substrate
foreach {index side} [list 0 -1 [expr {$segment_count - 1}] 1] {
    set x [segment_x $index]
    rect m2 [expr {$x - 0.1}] [expr {-$pad_y - 0.145}] [expr {$x + 0.1}] [expr {$pad_y + 0.145}]
    set x_tie [expr {$side * $tie_x}]
    rect m2 [expr {min($x, $x_tie) - 0.1}] [expr {$pad_y - 0.145}] [expr {max($x, $x_tie) + 0.1}] [expr {$pad_y + 0.145}]
    via 1 $x_tie $pad_y
}

# capacitors above the resistors, bottom plates joined at MID
set cap_half [expr {max($cap_w, $cap_l) / 2.0 + 0.6}]
set cap_y [expr {$tie_y + 1.5 + $cap_half}]
set cap_x [expr {$cap_half + 0.5}]
place cap_p cap_cmim -$cap_x $cap_y w $cap_w l $cap_l guard 0
place cap_n cap_cmim $cap_x $cap_y w $cap_w l $cap_l guard 0
rect m5 -0.6 [expr {$cap_y - 1.0}] 0.6 [expr {$cap_y + 1.0}]
via 4 0 $cap_y

# top plates out to the IF verticals through TopVia1
foreach {net side} {IFP -1 IFN 1} {
    set x_plate [expr {$side * ($cap_x + $cap_w / 2.0 - 1.0)}]
    set x $vertical($net)
    rect m6 $x_plate [expr {$cap_y - 1.0}] [expr {$x + $side * 1.0}] [expr {$cap_y + 1.0}]
    via 5 $x $cap_y
    rect m5 [expr {$x - 0.8}] [expr {$cap_y - 2.0}] [expr {$x + 0.8}] [expr {$cap_y + 0.5}]
    via 4 $x [expr {$cap_y - 1.4}]
}

# common-mode absorbers, one interdigitated pair with a dummy at each end
set finger_w [expr {double($absorber_w) / $absorber_fingers}]
set finger_count [expr {2 * $absorber_fingers + 2}]
set finger_pitch [expr {$absorber_l + 0.38}]
set absorber_y [expr {$track(MID) - 2.0 - $finger_w / 2.0 - 1.0}]
place absorbers sg13_lv_pmos 0 $absorber_y w $finger_w l $absorber_l nf $finger_count topc 1 botc 0 guard 0
set strip_x [expr {$finger_count / 2.0 * $finger_pitch}]
set gate_y [expr {$absorber_y + $finger_w / 2.0 + 0.125}]
set bar_y [expr {$absorber_y - $finger_w / 2.0 - 1.37}]

# well and a 1 um n-tap under the pair
rect nwell [expr {-$strip_x - 1.2}] [expr {$bar_y - 0.95}] [expr {$strip_x + 1.2}] [expr {$gate_y + 0.9}]
rect nsc [expr {-$strip_x - 0.3}] [expr {$bar_y - 0.43}] [expr {$strip_x + 0.3}] [expr {$bar_y + 0.43}]
rect nsd [expr {-$strip_x - 0.37}] [expr {$bar_y - 0.5}] [expr {$strip_x + 0.37}] [expr {$bar_y + 0.5}]

# Drains alternate as ABBA over the shared drain strips. Sources and dummies
# go down to the VDD bar on the n-tap.
set drain_order {}
for {set index 0} {$index < $absorber_fingers} {incr index} {
    lappend drain_order [expr {($index % 4 == 0 || $index % 4 == 3) ? "IFP" : "IFN"}]
}

# IFP takes the lower drain line, whose longer vertical and nearness to the
# VDD bar balance the N chain's drop beside IFN's exit.
set drain_y {IFP -0.8 IFN 0.8}
for {set strip 0} {$strip <= $finger_count} {incr strip} {
    set x [expr {($strip - $finger_count / 2.0) * $finger_pitch}]
    if {$strip % 2 == 0 && $strip > 0 && $strip < $finger_count} {
        set net [lindex $drain_order [expr {$strip / 2 - 1}]]
        via 2 $x [expr {$absorber_y + [dict get $drain_y $net]}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$bar_y - 0.145}] [expr {$x + 0.1}] [expr {$absorber_y - $finger_w / 2.0 + 0.5}]
        via 1 $x $bar_y
    }
}
rect m2 [expr {-$strip_x - 0.1}] [expr {$bar_y - 0.145}] [expr {$strip_x + 0.1}] [expr {$bar_y + 0.145}]

# CMG bar on metal3 over the active gates, each pad lengthened to the minimum area
for {set finger 1} {$finger < $finger_count - 1} {incr finger} {
    set x [expr {($finger + 0.5 - $finger_count / 2.0) * $finger_pitch}]
    rect m2 [expr {$x - 0.14}] [expr {$gate_y - 0.145}] [expr {$x + 0.14}] [expr {$gate_y + 0.45}]
    via 2 $x $gate_y
}
set gate_x [expr {($finger_count / 2.0 - 1.5) * $finger_pitch}]
rect m3 [expr {-$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]

# Tie each dummy gate to its outer source strip. The strip and the gate pad
# keep the generator's own corner spacing to the next strip.
foreach side {-1 1} {
    set x_strip [expr {$side * $strip_x}]
    set x_gate [expr {$side * ($strip_x - $finger_pitch / 2.0)}]
    rect m2 [expr {$x_strip + $side * 0.1}] [expr {$gate_y - 0.145}] [expr {$x_gate - $side * 0.14}] [expr {$gate_y + 0.145}]
    rect m2 [expr {$x_strip - 0.1}] [expr {$absorber_y + $finger_w / 2.0 - 0.3}] [expr {$x_strip + 0.1}] [expr {$gate_y + 0.145}]
}

# IF verticals from the top plates down to the absorber drains
foreach {net side} {IFP -1 IFN 1} {
    set y [expr {$absorber_y + [dict get $drain_y $net]}]
    set x $vertical($net)
    rect m3 [expr {min($x, -$side * ($strip_x - 1.0)) - 0.2}] [expr {$y - 0.25}] [expr {max($x, -$side * ($strip_x - 1.0)) + 0.2}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$cap_y - 1.1}]
    via 3 $x $y
    via 3 $x $track($net)
}
rect m4 -0.3 [expr {$track(MID) - 0.3}] 0.3 [expr {$cap_y + 0.3}]
via 3 0 $track(MID)

# ports in the schematic's order
pin VDD m2 0 $bar_y 1
pin VSS m1 [expr {-$tie_x}] 0 2
pin IFP m4 $vertical(IFP) 0 3
pin IFN m4 $vertical(IFN) 0 4
pin MID m4 0 0 5
pin CMG m3 0 $gate_y 6

# write every cell and its devices

writeall force
quit -noprompt
