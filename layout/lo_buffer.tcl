# shim-rail LO buffer

source [file join [file dirname [info script]] draw.tcl]
cd build/layout
drc off

new_cell lo_buffer

# Phase A lies left of x = 0 and phase B is its mirror image. Each inverter
# has its NMOS below and its PMOS above, gate bars facing the middle channel.
set gate_n -0.9
set gate_p 0.9
set vss_y -3.2
set vdd_y 5.3
set edge 7.4

# columns, distance from the axis
set keeper_x 1.1
set first_x 3.0
set second_x 5.4

# middle channel tracks
set input_y -0.3
set mid_y 0.3
set cross_y(-1) -0.3
set cross_y(1) 0.3

# Place one inverter from its finger width and count. Source and drain
# strips are given as offsets from the device's centre.
proc inverter {name x n_w p_w fingers sources drains drain_x} {
    global gate_n gate_p vss_y vdd_y
    set n_y [expr {$gate_n - ($n_w / 2.0 + 0.125)}]
    set p_y [expr {$gate_p + ($p_w / 2.0 + 0.125)}]

    # A single finger's strips sit too close to its gate pad for metal2, so
    # they stay on metal1 and reach metal3 clear of the gate.
    set single [expr {$fingers == 1}]
    set strip_vias [expr {$single ? 0 : 100}]
    set common [list l 0.13 nf $fingers conn_gates 1 guard 0 viasrc $strip_vias viadrn $strip_vias]
    place ${name}_n sg13_lv_nmos $x $n_y w $n_w topc 1 botc 0 {*}$common
    place ${name}_p sg13_lv_pmos $x $p_y w $p_w topc 0 botc 1 {*}$common
    set n_pad [expr {$n_y - 0.095}]
    set p_pad [expr {$p_y + 0.095}]

    # sources to the rails
    foreach offset $sources {
        set x_source [expr {$x + $offset}]
        if {$single} {
            rect m1 [expr {$x_source - 0.15}] $vss_y [expr {$x_source + 0.15}] $n_pad
            rect m1 [expr {$x_source - 0.15}] $p_pad [expr {$x_source + 0.15}] $vdd_y
            continue
        }
        rect m2 [expr {$x_source - 0.1}] $vss_y [expr {$x_source + 0.1}] $n_pad
        via 1 $x_source $vss_y
        rect m2 [expr {$x_source - 0.1}] $p_pad [expr {$x_source + 0.1}] $vdd_y
        via 1 $x_source $vdd_y
    }

    # drains to metal3, each pad lengthened away from the gates to the minimum area
    set reach [expr {$single ? 0.55 : 0}]
    set n_drain [expr {$n_pad - $reach}]
    set p_drain [expr {$p_pad + $reach}]
    set x_low $drain_x
    set x_high $drain_x
    foreach offset $drains {
        set x_drain [expr {$x + $offset}]
        if {$single} {
            foreach {pad y} [list $n_pad $n_drain $p_pad $p_drain] {
                rect m1 [expr {$x_drain - 0.15}] $pad [expr {$x_drain + 0.15}] $y
                via 1 $x_drain $y
                rect m2 [expr {$x_drain - 0.15}] [expr {$y - 0.25}] [expr {$x_drain + 0.15}] [expr {$y + 0.25}]
            }
        } else {
            rect m2 [expr {$x_drain - 0.1}] [expr {$n_pad - 0.6}] [expr {$x_drain + 0.1}] [expr {$n_pad + 0.15}]
            rect m2 [expr {$x_drain - 0.1}] [expr {$p_pad - 0.15}] [expr {$x_drain + 0.1}] [expr {$p_pad + 0.6}]
        }
        via 2 $x_drain $n_drain
        via 2 $x_drain $p_drain
        set x_low [expr {min($x_low, $x_drain)}]
        set x_high [expr {max($x_high, $x_drain)}]
    }

    # drains joined on metal3
    foreach y [list $n_drain $p_drain] {
        rect m3 [expr {$x_low - 0.15}] [expr {$y - 0.15}] [expr {$x_high + 0.15}] [expr {$y + 0.15}]
    }
    rect m3 [expr {$drain_x - 0.15}] $n_drain [expr {$drain_x + 0.15}] $p_drain

    # Join the gate bars on metal2 wide enough to cover the bars' via pads,
    # which otherwise leave a notch.
    set half [expr {$single ? 0.15 : 0.355}]
    rect m2 [expr {$x - $half}] $gate_n [expr {$x + $half}] $gate_p
}

foreach {side phase input output} {-1 A LOP DRVA 1 B LON DRVB} {
    set tag [string tolower $phase]

    # stage 2, the two inner strips as drains to keep DRVx light
    set x2 [expr {$side * $second_x}]
    set drive_x [expr {$x2 + $side * 1.5}]
    inverter stage2$tag $x2 0.75 1.5 4 {-1.02 0 1.02} {-0.51 0.51} $drive_x

    # stage 1, one shared drain strip
    set x1 [expr {$side * $first_x}]
    set middle_x($side) [expr {$x1 - $side * 0.6}]
    inverter stage1$tag $x1 1.25 3 2 {-0.51 0.51} {0} $middle_x($side)

    # keeper, drain strip toward the axis
    set xk [expr {$side * $keeper_x}]
    set keeper_drain($side) [expr {$xk - $side * 0.6}]
    inverter keeper$tag $xk 0.4 0.8 1 [list [expr {$side * 0.255}]] [list [expr {-$side * 0.255}]] $keeper_drain($side)

    # middle node to the stage 2 and keeper gates
    rect m3 [expr {min($x2, $xk) - 0.15}] [expr {$mid_y - 0.15}] [expr {max($x2, $xk) + 0.15}] [expr {$mid_y + 0.15}]
    via 2 $x2 $mid_y
    via 2 $xk $mid_y

    # LO input on metal4 from the cell's side
    set x_edge [expr {$side * $edge}]
    rect m4 [expr {min($x_edge, $x1 - $side * 0.15)}] [expr {$input_y - 0.15}] [expr {max($x_edge, $x1 - $side * 0.15)}] [expr {$input_y + 0.15}]
    via 3 $x1 $input_y
    via 2 $x1 $input_y
    rect m3 [expr {min($x1 + $side * 0.5, $x1 - $side * 0.145)}] [expr {$input_y - 0.145}] [expr {max($x1 + $side * 0.5, $x1 - $side * 0.145)}] [expr {$input_y + 0.145}]
    set input_pin($phase) [list $input m4 [expr {$x_edge - $side * 0.3}] $input_y]
    set output_pin($phase) [list $output m3 $drive_x 0]
}

# Each middle node crosses the axis on metal4 to the drain of the other
# phase's keeper. The two crossings take different tracks.
foreach side {-1 1} {
    set x_from $middle_x($side)
    set x_to $keeper_drain([expr {-$side}])
    set y $cross_y($side)
    rect m4 [expr {min($x_from, $x_to) - 0.15}] [expr {$y - 0.15}] [expr {max($x_from, $x_to) + 0.15}] [expr {$y + 0.15}]
    via 3 $x_from $y
    via 3 $x_to $y
}

# substrate tie and VSS rail
box values [grid -$edge]um [grid [expr {$vss_y - 0.25}]]um [grid $edge]um [grid [expr {$vss_y + 0.25}]]um
sg13g2::subconn_draw
rect m2 -$edge [expr {$vss_y - 0.15}] $edge [expr {$vss_y + 0.15}]

# well, 1 um n-tap and VDD rail
rect nwell [expr {-$edge - 0.3}] 0 [expr {$edge + 0.3}] [expr {$vdd_y + 0.8}]
rect nsc [expr {-$edge + 0.07}] [expr {$vdd_y - 0.43}] [expr {$edge - 0.07}] [expr {$vdd_y + 0.43}]
rect nsd -$edge [expr {$vdd_y - 0.5}] $edge [expr {$vdd_y + 0.5}]
rect m2 -$edge [expr {$vdd_y - 0.15}] $edge [expr {$vdd_y + 0.15}]

# ports in the schematic's order
pin VDD m2 0 $vdd_y 1
pin VSS m2 0 $vss_y 2
pin {*}$input_pin(A) 3
pin {*}$input_pin(B) 4
pin {*}$output_pin(A) 5
pin {*}$output_pin(B) 6

writeall force
quit -noprompt
