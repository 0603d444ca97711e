# shim-rail trim DAC

source [file join [file dirname [info script]] draw.tcl]
cd build/layout
drc off

new_cell trim_dac

# Unit array, rows from the top. Each bit's units sit in pairs about the centre,
# so every bit's centroid is the array's. The third reference unit has no
# partner, and a dummy fills its mirror place.
set pattern {
    {D D D D D D D D D}
    {D 4 3 4 R 4 3 4 D}
    {D 3 4 2 4 2 4 3 D}
    {D D 4 1 0 1 4 R D}
    {D 3 4 2 4 2 4 3 D}
    {D 4 3 4 R 4 3 4 D}
    {D D D D D D D D D}
}
set pitch_x 4.8
set pitch_y 3.0
set rows [llength $pattern]
set columns [llength [lindex $pattern 0]]
set half_x [expr {($columns - 1) / 2}]
set half_y [expr {($rows - 1) / 2}]

# unit size and its pads, from the generator's drawing of that size
set unit {w 0.42 l 3.5}
set pad_x 1.94
set pad_y -0.095
set gate_y 0.335

# Each row's drains run on lanes in the channel under it, over that row's n-tap
set tap_offset -1.3
set lane_offset -0.95
set lane_pitch 0.55

# Collectors on metal4, one per net, between columns
set collector_x [dict create \
    TAP0 [expr {1.5 * $pitch_x}] TAP1 [expr {-1.5 * $pitch_x}] \
    TAP2 [expr {2.5 * $pitch_x}] TAP3 [expr {-2.5 * $pitch_x}] \
    TAP4 [expr {3.5 * $pitch_x}] DACREF [expr {-0.5 * $pitch_x}]]

set edge_x [expr {($half_x + 0.5) * $pitch_x}]
set spine_x [expr {-$edge_x - 0.4}]
set well_x [expr {$edge_x + 1.0}]
set top_y [expr {$half_y * $pitch_y}]

# 0.3 um tracks, each end carried past its last via
proc hline {layer x0 x1 y overhang} {
    rect $layer [expr {min($x0, $x1) - $overhang}] [expr {$y - 0.15}] [expr {max($x0, $x1) + $overhang}] [expr {$y + 0.15}]
}

proc vline {layer x y0 y1 overhang} {
    rect $layer [expr {$x - 0.15}] [expr {min($y0, $y1) - $overhang}] [expr {$x + 0.15}] [expr {max($y0, $y1) + $overhang}]
}

# n-tap strip, its contacts inset from the implant
proc ntap {x0 x1 y} {
    rect nsd $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
    rect nsc [expr {$x0 + 0.07}] [expr {$y - 0.43}] [expr {$x1 - 0.07}] [expr {$y + 0.43}]
    rect m1 $x0 [expr {$y - 0.43}] $x1 [expr {$y + 0.43}]
}

# Gate contact of a small device, held clear of its source and drain pads
proc gate_contact {x y_end y length} {
    rect poly [expr {$x - $length / 2.0}] $y_end [expr {$x + $length / 2.0}] $y
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# units, their taps and their lanes
set lane_extent [dict create]
set gate_rows {}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($half_y - $row) * $pitch_y}]
    ntap [expr {$spine_x - 0.2}] [expr {-$spine_x}] [expr {$y + $tap_offset}]

    # lanes in order of first use along the row
    set lanes {}
    foreach kind [lindex $pattern $row] {
        if {[string is integer $kind] && [lsearch $lanes TAP$kind] < 0} {
            lappend lanes TAP$kind
        }
    }
    set active 0

    for {set column 0} {$column < $columns} {incr column} {
        set kind [lindex $pattern $row $column]
        set x [expr {($column - $half_x) * $pitch_x}]
        set dummy [expr {$kind eq "D"}]
        set vias [expr {$dummy ? "viasrc 0 viadrn 0" : "viasrc 0"}]
        place unit_r${row}c${column} sg13_lv_pmos $x $y {*}$unit nf 1 topc 1 botc 0 {*}$vias

        # source down to the tap
        rect m1 [expr {$x + $pad_x - 0.1}] [expr {$y + $tap_offset}] [expr {$x + $pad_x + 0.1}] [expr {$y + $pad_y}]

        # Short dummies to VDD, gate onto the source and drain down to the tap
        if {$dummy} {
            rect m1 [expr {$x + 1.49}] [expr {$y - 0.26}] [expr {$x + $pad_x + 0.15}] [expr {$y + 0.44}]
            rect m1 [expr {$x - $pad_x - 0.1}] [expr {$y + $tap_offset}] [expr {$x - $pad_x + 0.1}] [expr {$y + $pad_y}]
            continue
        }
        set active 1
        via 2 $x [expr {$y + $gate_y}]

        # Lengthen the drain pad to the minimum metal1 area
        rect m1 [expr {$x - $pad_x - 0.15}] [expr {$y - 0.35}] [expr {$x - $pad_x + 0.15}] [expr {$y + 0.01}]

        # reference drain onto its own gate
        if {$kind eq "R"} {
            rect m2 [expr {$x - $pad_x - 0.1}] [expr {$y - 0.24}] [expr {$x - 1.44}] [expr {$y + 0.48}]
            continue
        }

        # weighted drain down to its lane
        set net TAP$kind
        set lane_y [expr {$y + $lane_offset - [lsearch $lanes $net] * $lane_pitch}]
        set x_drain [expr {$x - $pad_x}]
        rect m2 [expr {$x_drain - 0.1}] [expr {$lane_y - 0.145}] [expr {$x_drain + 0.1}] [expr {$y + $pad_y}]
        via 2 $x_drain $lane_y
        dict lappend lane_extent $net [list $lane_y $x_drain]
    }
    if {$active} {
        lappend gate_rows [expr {$y + $gate_y}]
    }
}

# Join each lane to its collector
set collector_top [dict create]
foreach net [dict keys $lane_extent] {
    set x_collector [dict get $collector_x $net]
    set lane_xs [dict create]
    foreach item [dict get $lane_extent $net] {
        lassign $item lane_y x
        dict lappend lane_xs $lane_y $x
    }
    dict for {lane_y xs} $lane_xs {
        set x0 [tcl::mathfunc::min $x_collector {*}$xs]
        set x1 [tcl::mathfunc::max $x_collector {*}$xs]
        hline m3 $x0 $x1 $lane_y 0.2
        via 3 $x_collector $lane_y
    }
    dict set collector_top $net [tcl::mathfunc::max {*}[dict keys $lane_xs]]
}

# DACREF gate line over each row of active units
set gate_x [expr {($half_x - 1) * $pitch_x}]
foreach y $gate_rows {
    hline m3 -$gate_x $gate_x $y 0.3
    via 3 [dict get $collector_x DACREF] $y
}
dict set collector_top DACREF [tcl::mathfunc::max {*}$gate_rows]


# Bus under the array, then the switch row, n-tap, inverters and p-tap
set bottom_y [expr {-$half_y * $pitch_y}]
set bus_nets {TAP4 TAP3 TAP2 TAP1 TAP0 SUM}
foreach net $bus_nets {
    dict set bus_y $net [expr {$bottom_y - 1.0 - [lsearch $bus_nets $net] * $lane_pitch}]
}
set switch_gate_y [expr {[dict get $bus_y SUM] - 1.6}]
set ntap_y [expr {$switch_gate_y - 1.0}]
set pmos_y [expr {$ntap_y - 1.0}]
set nmos_y [expr {$pmos_y - 1.6}]
set input_y [expr {($pmos_y + $nmos_y) / 2.0}]
set ptap_y [expr {$nmos_y - 1.0}]

# Switch sizes follow the schematic. The generator's pad offset, pad half height
# and poly end of each size come next, then the output side and the drain net.
set slices {
    4 {w 0.6 l 0.2} 0.29 0.23 0.48 -1 TAP4
    3 {w 0.3 l 0.2} 0.29 0.105 0.33 -1 TAP3
    2 {w 0.15 l 0.2} 0.32 0.105 0.255 -1 TAP2
    1 {w 0.15 l 0.2} 0.32 0.105 0.255 -1 TAP1
    0 {w 0.15 l 0.2} 0.32 0.105 0.255 -1 TAP0
    p {w 1.5 l 0.13} 0.255 0.68 0.93 -1 IFP
    n {w 1.5 l 0.13} 0.255 0.68 0.93 1 IFN
}
set slice_pitch 2.6
set first_slice [expr {-$edge_x + 3.1}]
set inverter_contact 0.505
set index 0
set sum_xs {}
foreach {name size switch_pad switch_half switch_poly side drain} $slices {
    set x [expr {$first_slice + $index * $slice_pitch}]
    set x_out [expr {$x + $side * 0.255}]
    set x_supply [expr {$x - $side * 0.255}]
    set vias [expr {$side < 0 ? "viasrc 0" : "viadrn 0"}]
    dict set slice_x $name $x
    dict set off_x $name $x_out

    # inverter, gate contacts facing each other
    place inv_p$name sg13_lv_pmos $x $pmos_y w 0.3 l 0.13 nf 1 topc 0 botc 0 {*}$vias
    place inv_n$name sg13_lv_nmos $x $nmos_y w 0.3 l 0.13 nf 1 topc 0 botc 0 {*}$vias
    gate_contact $x [expr {$pmos_y - 0.33}] [expr {$pmos_y - $inverter_contact}] 0.13
    gate_contact $x [expr {$nmos_y + 0.33}] [expr {$nmos_y + $inverter_contact}] 0.13
    rect m1 [expr {$x - 0.1}] [expr {$nmos_y + $inverter_contact}] [expr {$x + 0.1}] [expr {$pmos_y - $inverter_contact}]

    # supplies on metal1, output pads lengthened to the minimum area
    rect m1 [expr {$x_supply - 0.1}] $pmos_y [expr {$x_supply + 0.1}] $ntap_y
    rect m1 [expr {$x_supply - 0.1}] $ptap_y [expr {$x_supply + 0.1}] $nmos_y
    rect m1 [expr {$x_out - 0.15}] [expr {$pmos_y - 0.105}] [expr {$x_out + 0.15}] [expr {$pmos_y + 0.25}]
    rect m1 [expr {$x_out - 0.15}] [expr {$nmos_y - 0.25}] [expr {$x_out + 0.15}] [expr {$nmos_y + 0.105}]

    # Switch gate contact sits a via's clearance under the pads
    set switch_y [expr {$switch_gate_y + $switch_half + 0.4}]
    place switch_$name sg13_lv_pmos $x_out $switch_y {*}$size nf 1 topc 0 botc 0
    set length [dict get $size l]
    gate_contact $x_out [expr {$switch_y - $switch_poly}] $switch_gate_y $length
    via 1 $x_out $switch_gate_y
    rect m2 [expr {$x_out - 0.1}] $nmos_y [expr {$x_out + 0.1}] $switch_gate_y

    # source up to SUM, drain up to its tap lane
    set sum_y [dict get $bus_y SUM]
    set x_sum [expr {$x_out + $switch_pad}]
    set x_drain [expr {$x_out - $switch_pad}]
    rect m2 [expr {$x_sum - 0.1}] $switch_y [expr {$x_sum + 0.1}] [expr {$sum_y + 0.145}]
    via 2 $x_sum $sum_y
    lappend sum_xs $x_sum
    if {$switch_half < 0.2} {
        foreach x_pad [list $x_sum $x_drain] {
            rect m1 [expr {$x_pad - 0.15}] [expr {$switch_y - 0.105}] [expr {$x_pad + 0.15}] [expr {$switch_y + 0.25}]
        }
    }
    if {[dict exists $bus_y $drain]} {
        set lane_y [dict get $bus_y $drain]
        rect m2 [expr {$x_drain - 0.1}] $switch_y [expr {$x_drain + 0.1}] [expr {$lane_y + 0.145}]
        via 2 $x_drain $lane_y
        set x_collector [dict get $collector_x $drain]
        hline m3 $x_drain $x_collector $lane_y 0.2
        via 3 $x_collector $lane_y
        vline m4 $x_collector $lane_y [dict get $collector_top $drain] 0.15
    }
    dict set output_x $name $x_drain
    dict set output_y $name $switch_y
    incr index
}
hline m3 [tcl::mathfunc::min {*}$sum_xs] [tcl::mathfunc::max {*}$sum_xs] [dict get $bus_y SUM] 0.2

# OFFP into the second sign inverter, through a tab left of its gate strap
set x_n [dict get $slice_x n]
rect m1 [expr {$x_n - 0.55}] [expr {$nmos_y + 0.4}] [expr {$x_n + 0.1}] [expr {$pmos_y - 0.4}]
via 1 [expr {$x_n - 0.35}] $input_y
rect m2 [expr {[dict get $off_x p] - 0.1}] [expr {$input_y - 0.145}] [expr {$x_n - 0.25}] [expr {$input_y + 0.145}]

# n-tap over the inverters, p-tap under them
set slice_left [expr {$first_slice - 1.0}]
set slice_right [expr {$first_slice + ($index - 1) * $slice_pitch + 1.0}]
ntap [expr {$spine_x - 0.2}] $slice_right $ntap_y
box values [grid $slice_left]um [grid [expr {$ptap_y - 0.15}]]um [grid $slice_right]um [grid [expr {$ptap_y + 0.15}]]um
sg13g2::subconn_draw

# well over the array, the switches and the inverter PMOS
rect nwell -$well_x [expr {$pmos_y - 0.8}] $well_x [expr {$top_y + 0.8}]

# DACREF decoupling under the p-tap, in a well of its own
set cap_y [expr {$ptap_y - 6.7}]
place decap sg13_lv_pmos 0 $cap_y w 10 l 10 nf 2 topc 1 botc 0
set cap_gate_y [expr {$cap_y + 5.125}]
hline m3 -5.19 5.19 $cap_gate_y 0.21
via 2 -5.19 $cap_gate_y
via 2 5.19 $cap_gate_y
set x_dacref [dict get $collector_x DACREF]
via 3 $x_dacref $cap_gate_y
vline m4 $x_dacref $cap_gate_y [dict get $collector_top DACREF] 0.15
set cap_tap_y [expr {$cap_y - 6.2}]
foreach x {-10.38 0 10.38} {
    rect m1 [expr {$x - 0.1}] $cap_tap_y [expr {$x + 0.1}] [expr {$cap_y - 4.9}]
}
ntap -10.7 10.7 $cap_tap_y
rect nwell -11.3 [expr {$cap_tap_y - 0.8}] 11.3 [expr {$cap_y + 5.6}]

# VDD spine down the left edge, joining every n-tap
rect m1 [expr {$spine_x - 0.2}] [expr {$cap_tap_y - 0.43}] [expr {$spine_x + 0.2}] [expr {$top_y + $tap_offset + 0.43}]
rect m1 [expr {$spine_x - 0.2}] [expr {$cap_tap_y - 0.43}] -10.5 [expr {$cap_tap_y + 0.43}]

# Outputs up to metal5 and over the array to the top edge. IFN steps left
# first, clear of the DACREF collector, so both leave 2 um apart. IFP carries
# an open stub of the same length, without which IFN read 3.6 percent more
# wire in make pairs.
set top_edge [expr {$top_y + 0.8}]
set bottom_edge [expr {$cap_tap_y - 0.8}]
set lift_y [expr {[dict get $output_y p] - 0.3}]
set x_ifn [dict get $output_x n]
set x_ifp [dict get $output_x p]
dict set output_x n [expr {$x_ifp + 2.0}]
rect m2 [dict get $output_x n] [expr {$lift_y - 0.1}] $x_ifn [expr {$lift_y + 0.1}]
rect m2 [expr {2 * $x_ifp + 2.0 - $x_ifn}] [expr {$lift_y - 0.1}] $x_ifp [expr {$lift_y + 0.1}]
foreach name {p n} {
    set x [dict get $output_x $name]
    foreach level {2 3 4} {
        via $level $x $lift_y
    }
    rect m3 [expr {$x - 0.2}] [expr {$lift_y - 0.2}] [expr {$x + 0.2}] [expr {$lift_y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$lift_y - 0.2}] [expr {$x + 0.2}] [expr {$lift_y + 0.2}]
    rect m5 [expr {$x - 0.2}] [expr {$lift_y - 0.2}] [expr {$x + 0.2}] $top_edge
}

# DACREF collector down to the bottom edge
vline m4 $x_dacref $cap_gate_y $bottom_edge 0

# Trim inputs to the bottom edge on metal2, in pin order from the left. Each
# leaves its inverter on a metal1 tab, TRIM5 to the left of the OFFP strap,
# and steps left on a metal3 track under the p-tap. TRIM1, TRIM0 and TRIM5
# take the upper tracks, clear of the decap's gate strap.
set exits {p -0.9 0 0.6 1 0.6 4 0.6 3 0.6 2 0.6}
set track_y [expr {$ptap_y + 0.45}]
foreach {bit offset} $exits {
    set x_via [expr {[dict get $slice_x $bit] + $offset}]
    dict set via_x $bit $x_via
    dict set exit_track $bit $track_y
    set track_y [expr {$track_y - 0.55}]
}
set exit_x [expr {$spine_x + 0.3}]
foreach bit {p 4 3 2 1 0} {
    set x [dict get $slice_x $bit]
    set x_via [dict get $via_x $bit]
    set y [dict get $exit_track $bit]
    rect m1 [expr {min($x - 0.1, $x_via - 0.15)}] [expr {$nmos_y + 0.4}] [expr {max($x + 0.1, $x_via + 0.15)}] [expr {$pmos_y - 0.4}]
    via 1 $x_via $input_y
    vline m2 $x_via $y $input_y 0.1
    via 2 $x_via $y
    via 2 $exit_x $y
    hline m3 $exit_x $x_via $y 0.1
    vline m2 $exit_x $bottom_edge $y 0
    dict set trim_x $bit $exit_x
    set exit_x [expr {$exit_x + 1.1}]
}

# p-tap down to the bottom edge between the trim tracks
set vss_x [expr {[dict get $via_x 3] + 1.3}]
via 1 $vss_x $ptap_y
vline m2 $vss_x $bottom_edge $ptap_y 0.1

# ports in the schematic's order, the outputs and inputs at the cell's edges
pin VDD m1 $spine_x 0 1
pin VSS m2 $vss_x [expr {$bottom_edge + 0.1}] 2
pin IFP m5 [dict get $output_x p] [expr {$top_edge - 0.1}] 3
pin IFN m5 [dict get $output_x n] [expr {$top_edge - 0.1}] 4
pin DACREF m4 $x_dacref [expr {$bottom_edge + 0.1}] 5
set index 6
foreach bit {p 4 3 2 1 0} {
    set name [expr {$bit eq "p" ? "TRIM5" : "TRIM$bit"}]
    pin $name m2 [dict get $trim_x $bit] [expr {$bottom_edge + 0.1}] $index
    incr index
}

writeall force
quit -noprompt
