# shim-rail bias mirror

# bias_mirror sizes
set finger_w 2
set finger_l 0.75
set switch_w 0.2
set switch_l 0.13
set rppd_w 0.5
set rppd_l 20
set cap_w 20
set cap_l 20
set pass_w 2
set pull_down_w 0.5
set inverter_w 0.3

# Write into the folder that make layout empties first, beside the other leaves
source [file join [file dirname [info script]] draw.tcl]
cd build/layout
drc off

# Magic writes an rppd without its EXTBlock (111/0), so neither the DRC deck
# nor the extraction finds the device. The resistor is therefore written once
# with EXTBlock added as a mask hint, and read back as a read-only GDS cell,
# whose layers Magic then copies unchanged.
proc rppd_cell {name w l} {
    new_cell ${name}_draw
    place resistor rppd 0 0 w $w l $l bar 0 guard 0
    set generated [instance list celldef resistor]
    load $generated
    cellname rename $generated $name

    # EXTBlock encloses the whole poly, contact heads included, by 0.18 um
    set half_x [expr {round(($w / 2.0 + 0.18) * 200)}]
    set half_y [expr {round(($l / 2.0 + 0.43 + 0.18) * 200)}]
    units internal
    property MASKHINTS_EXTBLOCK "-$half_x -$half_y $half_x $half_y"
    units microns
    gds write $name.gds

    load ${name}_draw
    cellname delete ${name}_draw
    cellname delete $name
    gds readonly true
    gds read $name.gds
    gds readonly false
}

rppd_cell bias_rppd $rppd_w $rppd_l

new_cell bias_mirror

# Place a cell that is already defined with its origin on x y
proc place_cell {name cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# Replica row. The replica finger and the eight-stack copy the transconductor
# finger and its neighbourhood in gm_core: gates vertical on a 2 um pitch,
# gate contacts on one end, a shorted dummy at each end of the row.
set pitch 2.0
set row {DUMMY REP DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DUMMY}
set columns [llength $row]
set last_x [expr {($columns - 1) * $pitch}]
set switch_y 2.6
set top_tie_y 4.4
set bottom_tie_y -2.6
set gate_bar_y -1.4

# substrate ties above and below the row
box values -1.8um [grid [expr {$top_tie_y - 0.15}]]um [grid [expr {$last_x + 0.9}]]um [grid [expr {$top_tie_y + 0.15}]]um
sg13g2::subconn_draw
box values -0.9um [grid [expr {$bottom_tie_y - 0.15}]]um [grid [expr {$last_x + 0.9}]]um [grid [expr {$bottom_tie_y + 0.15}]]um
sg13g2::subconn_draw

for {set column 0} {$column < $columns} {incr column} {
    set device [lindex $row $column]
    set x [expr {$column * $pitch}]
    place [string tolower $device]_$column sg13_lv_nmos $x 0 w $finger_w l $finger_l nf 1 topc 0 botc 1

    # dummies shorted to both ties
    if {$device eq "DUMMY"} {
        rect m1 [expr {$x - 0.715}] -1.275 [expr {$x + 0.715}] 1.1
        rect m1 [expr {$x - 0.15}] $bottom_tie_y [expr {$x + 0.15}] $top_tie_y
    }
}

# gate bar of the replica and the stack, VB
set first_gate [expr {$pitch - 0.265}]
set last_gate [expr {$last_x - $pitch + 0.265}]
rect m2 $first_gate [expr {$gate_bar_y - 0.2}] $last_gate [expr {$gate_bar_y + 0.2}]

# diode connection of the replica, drain to its own gate pad
set replica_x $pitch
rect m1 [expr {$replica_x - 0.715}] -1.23 [expr {$replica_x - 0.415}] -0.835
rect m1 [expr {$replica_x - 0.715}] -1.23 [expr {$replica_x - 0.2}] -1.02

# stack in series, each source to the next drain
for {set column 2} {$column < 9} {incr column} {
    set x [expr {$column * $pitch}]
    rect m1 [expr {$x + 0.415}] 0.0 [expr {$x + $pitch - 0.415}] 0.4
}

# Replica switches. Each sits over the source it takes, with its gate
# contact on top. The stack's switches run leftwards from the last finger.
set switch_pitch 1.2
set switch_place {}
lappend switch_place rsw [expr {$replica_x + 0.565 - 0.285}]
for {set index 1} {$index <= 8} {incr index} {
    lappend switch_place ds$index [expr {9 * $pitch + 0.565 - 0.285 - ($index - 1) * $switch_pitch}]
}
foreach {name x} $switch_place {
    place $name sg13_lv_nmos $x $switch_y w $switch_w l $switch_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0
}
set rsw_x [dict get $switch_place rsw]
set ds1_x [dict get $switch_place ds1]
set ds8_x [dict get $switch_place ds8]
set pad_y0 [expr {$switch_y - 0.2}]
set pad_y1 [expr {$switch_y - 0.04}]

# sources of the replica and the last stack finger up to their switches
foreach {column x} [list 1 $rsw_x 9 $ds1_x] {
    set x_source [expr {$column * $pitch + 0.565}]
    rect m1 [expr {$x_source - 0.15}] 1.0 [expr {$x_source + 0.15}] $pad_y1
    rect m1 [expr {$x + 0.155}] $pad_y0 [expr {$x_source + 0.15}] $pad_y1
}

# switch chain, each left contact to the next right contact
for {set index 1} {$index < 8} {incr index} {
    set x [dict get $switch_place ds$index]
    rect m1 [expr {$x - $switch_pitch + 0.155}] $pad_y0 [expr {$x - 0.155}] $pad_y1
}

# last switch of each chain to the top tie
rect m1 -0.15 $pad_y0 [expr {$rsw_x - 0.155}] $pad_y1
set x_tie [expr {$ds8_x - 0.9}]
rect m1 [expr {$x_tie - 0.15}] $pad_y0 [expr {$ds8_x - 0.155}] $pad_y1
rect m1 [expr {$x_tie - 0.15}] $pad_y0 [expr {$x_tie + 0.15}] $top_tie_y

# switch gates to VDD
set gate_y [expr {$switch_y + 0.25}]
set vdd_y [expr {$switch_y + 0.8}]
rect m2 [expr {$ds8_x - 0.1}] [expr {$gate_y - 0.145}] [expr {$ds1_x + 0.1}] [expr {$gate_y + 0.145}]
foreach x [list $rsw_x $ds8_x] {
    rect m2 [expr {$x - 0.15}] [expr {$gate_y - 0.145}] [expr {$x + 0.15}] [expr {$vdd_y + 0.2}]
    via 2 $x $vdd_y
}
rect m3 [expr {$rsw_x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$ds8_x + 0.2}] [expr {$vdd_y + 0.2}]

# DACREF from the first stack drain, up past the switches
set dacref_x [expr {2 * $pitch - 0.565}]
set dacref_y [expr {$top_tie_y + 0.6}]
rect m2 [expr {$dacref_x - 0.1}] 1.0 [expr {$dacref_x + 0.1}] [expr {$dacref_y + 0.2}]

# Enable block above the top tie, under the decoupling capacitor, whose bottom
# plate on metal5 is VSS and shields it from VB. The transmission gate joins
# the IREF pin to VB, the pull-down empties VB and the inverter makes ENB. The
# NMOS strap to the top tie and the PMOS sit above the channel in a well of
# their own.
set channel_y [expr {$top_tie_y + 3.9}]
set enable_gate_n [expr {$channel_y - 0.9}]
set enable_gate_p [expr {$channel_y + 0.9}]
set enable_vdd_y [expr {$channel_y + 4.0}]
set en_track [expr {$channel_y - 0.3}]
set enb_track [expr {$channel_y + 0.3}]
set pass_x 5.0
set pull_down_x 7.0
set inverter_x 8.6
set feed_x [expr {$inverter_x + 1.2}]
set pin_x -2.0
set single {viasrc 0 viadrn 0}

# Lift metal2 to metal4, with a metal3 pad of the minimum area between
proc lift {x y} {
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 0.23}] [expr {$y - 0.16}] [expr {$x + 0.23}] [expr {$y + 0.16}]
}

# transmission gate, IREF strips on the left and VB strips on the right
set iref_x [expr {$pass_x - 0.6}]
set vb_x [expr {$pass_x + 0.6}]
set pad [device pass_n sg13_lv_nmos $pass_x $enable_gate_n $pass_w 1 1 {*}$single]
set iref_low [drains $pass_x {-0.255} $pad -1 1 $iref_x]
set vb_low [drains $pass_x {0.255} $pad -1 1 $vb_x]
set pad [device pass_p sg13_lv_pmos $pass_x $enable_gate_p $pass_w 1 -1 {*}$single]
set iref_high [drains $pass_x {-0.255} $pad 1 1 $iref_x]
drains $pass_x {0.255} $pad 1 1 $vb_x
rect m3 [expr {$iref_x - 0.15}] $iref_low [expr {$iref_x + 0.15}] $iref_high
rect m3 [expr {$vb_x - 0.15}] $vb_low [expr {$vb_x + 0.15}] $iref_high

# pass gates to EN and ENB
rect m2 [expr {$pass_x - 0.15}] $enable_gate_n [expr {$pass_x + 0.15}] $en_track
lift $pass_x $en_track
rect m2 [expr {$pass_x - 0.15}] $enb_track [expr {$pass_x + 0.15}] $enable_gate_p
lift $pass_x $enb_track

# VB pull-down on ENB
set pad [device pull_down_n sg13_lv_nmos $pull_down_x $enable_gate_n $pull_down_w 1 1 {*}$single]
to_rail [expr {$pull_down_x + 0.255}] $pad $top_tie_y 1
drains $pull_down_x {-0.255} $pad -1 1 $vb_x
rect m2 [expr {$pull_down_x - 0.15}] $enable_gate_n [expr {$pull_down_x + 0.15}] $enb_track
lift $pull_down_x $enb_track

# inverter, ENB on its drain column
set enb_x [expr {$inverter_x + 0.6}]
set pad [device inverter_n sg13_lv_nmos $inverter_x $enable_gate_n $inverter_w 1 1 {*}$single]
to_rail [expr {$inverter_x - 0.255}] $pad $top_tie_y 1
set low [drains $inverter_x {0.255} $pad -1 1 $enb_x]
set pad [device inverter_p sg13_lv_pmos $inverter_x $enable_gate_p $inverter_w 1 -1 {*}$single]
to_rail [expr {$inverter_x - 0.255}] $pad $enable_vdd_y 1
set high [drains $inverter_x {0.255} $pad 1 1 $enb_x]
rect m3 [expr {$enb_x - 0.15}] $low [expr {$enb_x + 0.15}] $high
gate_join $inverter_x 1 $enable_gate_n $enable_gate_p
lift $inverter_x $en_track
via 3 $enb_x $enb_track

# EN and ENB tracks, and IREF out to the cell's side above the capacitor's VSS stack
rect m4 $pin_x [expr {$en_track - 0.15}] [expr {$inverter_x + 0.15}] [expr {$en_track + 0.15}]
rect m4 [expr {$pass_x - 0.15}] [expr {$enb_track - 0.15}] [expr {$enb_x + 0.15}] [expr {$enb_track + 0.15}]
via 3 $iref_x $iref_high
rect m4 $pin_x [expr {$iref_high - 0.15}] [expr {$iref_x + 0.15}] [expr {$iref_high + 0.15}]

# VB down across the row to the replica's gate bar
via 3 $vb_x $vb_low
rect m4 [expr {$vb_x - 0.15}] $gate_bar_y [expr {$vb_x + 0.15}] $vb_low
lift $vb_x $gate_bar_y

# well, 1 um n-tap and VDD rail of the enable block, fed from the switch gates' VDD line
set well_left [expr {$iref_x - 0.6}]
set well_right [expr {$feed_x + 0.6}]
rect nwell $well_left $channel_y $well_right [expr {$enable_vdd_y + 0.8}]
rect nsc [expr {$well_left + 0.37}] [expr {$enable_vdd_y - 0.43}] [expr {$well_right - 0.37}] [expr {$enable_vdd_y + 0.43}]
rect nsd [expr {$well_left + 0.3}] [expr {$enable_vdd_y - 0.5}] [expr {$well_right - 0.3}] [expr {$enable_vdd_y + 0.5}]
rect m2 [expr {$well_left + 0.3}] [expr {$enable_vdd_y - 0.15}] [expr {$well_right - 0.3}] [expr {$enable_vdd_y + 0.15}]
via 1 $feed_x $enable_vdd_y
via 2 $feed_x $enable_vdd_y
rect m3 [expr {$feed_x - 0.15}] $vdd_y [expr {$feed_x + 0.15}] $enable_vdd_y

# resistors to the right, VB ends level with the gate bar
set resistor_x {RFP 24.0 RFN 25.6}
set end_y [expr {$rppd_l / 2.0 + 0.24}]
set resistor_y [expr {$gate_bar_y + $end_y}]
foreach {net x} $resistor_x {
    place_cell r_[string tolower $net] bias_rppd $x $resistor_y
    foreach y [list $gate_bar_y [expr {$resistor_y + $end_y}]] {
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    via 2 $x $gate_bar_y
}
set resistor_top [expr {$resistor_y + $end_y}]

# VB line from the gate bar to the resistors
set bar_via_x [expr {$last_gate - 0.5}]
via 2 $bar_via_x $gate_bar_y
rect m3 [expr {$bar_via_x - 0.2}] [expr {$gate_bar_y - 0.2}] [expr {[dict get $resistor_x RFN] + 0.3}] [expr {$gate_bar_y + 0.2}]

# decoupling capacitor above the row
set cap_half [expr {max($cap_w, $cap_l) / 2.0 + 0.6}]
set cap_x [expr {$last_x / 2.0}]
set cap_y [expr {$top_tie_y + 1.0 + $cap_half}]
place cap cap_cmim $cap_x $cap_y w $cap_w l $cap_l guard 0

# top plate out to the VB line through TopVia1
set plate_x [expr {$cap_x + $cap_w / 2.0 - 1.0}]
set drop_x [expr {$cap_x + $cap_half + 1.7}]
rect m6 $plate_x [expr {$cap_y - 1.0}] [expr {$drop_x + 0.8}] [expr {$cap_y + 1.0}]
via 5 $drop_x $cap_y
rect m5 [expr {$drop_x - 0.8}] [expr {$cap_y - 2.0}] [expr {$drop_x + 0.8}] [expr {$cap_y + 0.5}]
via 4 $drop_x [expr {$cap_y - 1.4}]
rect m4 [expr {$drop_x - 0.3}] [expr {$gate_bar_y - 0.3}] [expr {$drop_x + 0.3}] [expr {$cap_y - 1.1}]
via 3 $drop_x $gate_bar_y

# bottom plate down to the top tie
set plate_bottom [expr {$cap_y - $cap_half}]
set stack_x -1.4
rect m5 [expr {$stack_x - 0.8}] $plate_bottom [expr {$cap_x - $cap_half + 0.2}] [expr {$plate_bottom + 2.0}]
via 4 $stack_x [expr {$plate_bottom + 1.0}]
rect m4 [expr {$stack_x - 0.3}] [expr {$top_tie_y - 0.3}] [expr {$stack_x + 0.3}] [expr {$plate_bottom + 1.3}]
rect m3 [expr {$stack_x - 0.2}] [expr {$top_tie_y - 0.2}] [expr {$stack_x + 0.2}] [expr {$top_tie_y + 0.2}]
rect m2 [expr {$stack_x - 0.2}] [expr {$top_tie_y - 0.2}] [expr {$stack_x + 0.2}] [expr {$top_tie_y + 0.2}]
foreach level {1 2 3} {
    via $level $stack_x $top_tie_y
}

# ports in the schematic's order
pin VDD m3 [expr {($rsw_x + $ds8_x) / 2.0}] $vdd_y 1
pin VSS m1 -0.9 $top_tie_y 2
pin IREF m4 [expr {$pin_x + 0.2}] $iref_high 3
pin EN m4 [expr {$pin_x + 0.2}] $en_track 4
pin RFP m2 [dict get $resistor_x RFP] $resistor_top 5
pin RFN m2 [dict get $resistor_x RFN] $resistor_top 6
pin DACREF m2 $dacref_x $dacref_y 7

# The diode node is labelled for benches that read VB on the extraction
name_net VB m3 [expr {$last_x + 1.0}] $gate_bar_y

# write every cell and its devices

writeall force
quit -noprompt
