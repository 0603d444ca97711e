# shim-rail LO buffer

source [file join [file dirname [info script]] draw.tcl]
cd build/layout
drc off

new_cell lo_buffer

# Phase A lies left of x = 0 and phase B is its mirror image. Each column has
# its NMOS below and its PMOS above, gate bars facing the middle channel. The
# EN footers hang under the NMOS with their gate bars on one line, the EN line.
set gate_n -0.9
set gate_p 0.9
set stack_w 1.25
set stack_gap 0.6
set en_y [expr {$gate_n - 2 * (0.22 + $stack_w) - $stack_gap}]
set vss_y [expr {$en_y - 0.8}]
set vdd_y 5.3

# columns, distance from the axis
set keeper_x 1.1
set enable_x 2.2
set first_x 3.7
set second_x 6.4
set edge [expr {$second_x + 2.0}]

# middle channel tracks
set input_y -0.3
set mid_y 0.3
set cross_y(-1) -0.3
set cross_y(1) 0.3

# strip vias: all, the MIDx and VSS strips of the stack only, or none on a single finger
set multi {viasrc 100 viadrn 100}
set stack {viasrc 100 viadrn 0}
set single {viasrc 0 viadrn 0}

# Join two stacked devices' strips on metal1 across the gap between them
proc bridge {x upper_pad upper_w lower_pad lower_w} {
    rect m1 [expr {$x - 0.13}] [expr {$lower_pad + $lower_w / 2.0 - 0.07}] \
        [expr {$x + 0.13}] [expr {$upper_pad - $upper_w / 2.0 + 0.07}]
}

foreach {side phase input output} {-1 A LOP DRVA 1 B LON DRVB} {
    set tag [string tolower $phase]
    set x2 [expr {$side * $second_x}]
    set x1 [expr {$side * $first_x}]
    set xe [expr {$side * $enable_x}]
    set xk [expr {$side * $keeper_x}]
    set outward [expr {$side * 0.255}]

    # stage 2, the two inner strips as drains to keep DRVx light
    set drive_x [expr {$x2 + $side * 1.5}]
    set pad [device stage2${tag}_n sg13_lv_nmos $x2 $gate_n 0.75 4 1 {*}$multi]
    foreach offset {-1.02 0 1.02} {
        to_rail [expr {$x2 + $offset}] $pad $vss_y 0
    }
    set low [drains $x2 {-0.51 0.51} $pad -1 0 $drive_x]
    set pad [device stage2${tag}_p sg13_lv_pmos $x2 $gate_p 1.5 4 -1 {*}$multi]
    foreach offset {-1.02 0 1.02} {
        to_rail [expr {$x2 + $offset}] $pad $vdd_y 0
    }
    set high [drains $x2 {-0.51 0.51} $pad 1 0 $drive_x]
    rect m3 [expr {$drive_x - 0.15}] $low [expr {$drive_x + 0.15}] $high
    gate_join $x2 4 $gate_n $gate_p

    # The EN pull-up's drain strip is the middle node's column
    set middle_x($side) [expr {$xe + $outward}]

    # stage 1 pull-up from LOx
    set pad [device stage1${tag}_p sg13_lv_pmos $x1 $gate_p 3.25 2 -1 {*}$multi]
    foreach offset {-0.51 0.51} {
        to_rail [expr {$x1 + $offset}] $pad $vdd_y 0
    }
    set high [drains $x1 {0} $pad 1 0 $middle_x($side)]

    # Stage 1 stack, LOx next to MIDx. The EN device's gate bar carries no
    # vias, so its VSS straps can cross it on metal2.
    set upper [device stage1${tag}_n sg13_lv_nmos $x1 $gate_n $stack_w 4 1 {*}$stack]
    set low [drains $x1 {-0.51 0.51} $upper -1 0 $middle_x($side)]
    set lower [device enable${tag}_n sg13_lv_nmos $x1 $en_y $stack_w 4 -1 {*}$stack viagate 0]
    foreach offset {-1.02 0 1.02} {
        bridge [expr {$x1 + $offset}] $upper $stack_w $lower $stack_w
    }
    set gap_y [expr {($upper + $lower) / 2.0}]
    rect m1 [expr {$x1 - 1.15}] [expr {$gap_y - 0.1}] [expr {$x1 + 1.15}] [expr {$gap_y + 0.1}]
    foreach offset {-0.51 0.51} {
        to_rail [expr {$x1 + $offset}] $lower $vss_y 0
    }
    via 1 $x1 $en_y
    via 2 $x1 $en_y
    rect m2 [expr {$x1 - 0.15}] [expr {$en_y - 0.25}] [expr {$x1 + 0.15}] [expr {$en_y + 0.25}]
    rect m3 [expr {$middle_x($side) - 0.15}] $low [expr {$middle_x($side) + 0.15}] $high
    gate_join $x1 2 $gate_n $gate_p

    # EN pull-up, its gate carried down to the EN line on metal2
    set pad [device enable${tag}_p sg13_lv_pmos $xe $gate_p 0.5 1 -1 {*}$single]
    to_rail [expr {$xe - $outward}] $pad $vdd_y 1
    drains $xe [list $outward] $pad 1 1 $middle_x($side)
    rect m2 [expr {$xe - 0.15}] $en_y [expr {$xe + 0.15}] $gate_p
    via 1 $xe $en_y
    via 2 $xe $en_y

    # keeper, drain strip toward the axis
    set keeper_drain($side) [expr {$xk - $side * 0.6}]
    set pad [device keeper${tag}_p sg13_lv_pmos $xk $gate_p 0.8 1 -1 {*}$single]
    to_rail [expr {$xk + $outward}] $pad $vdd_y 1
    set high [drains $xk [list [expr {-$outward}]] $pad 1 1 $keeper_drain($side)]
    set upper [device keeper${tag}_n sg13_lv_nmos $xk $gate_n 0.6 1 1 {*}$single]
    set low [drains $xk [list [expr {-$outward}]] $upper -1 1 $keeper_drain($side)]
    rect m3 [expr {$keeper_drain($side) - 0.15}] $low [expr {$keeper_drain($side) + 0.15}] $high
    gate_join $xk 1 $gate_n $gate_p

    # Keeper footer. Its VSS strap crosses its own gate bar on metal2, and the
    # gate bar reaches the EN pull-up's gate line on metal1.
    set lower [device footer${tag}_n sg13_lv_nmos $xk $en_y 1.2 1 -1 {*}$single viagate 0]
    bridge [expr {$xk + $outward}] $upper 0.6 $lower 1.2
    via 1 [expr {$xk - $outward}] $lower
    to_rail [expr {$xk - $outward}] $lower $vss_y 0
    rect m1 $xk [expr {$en_y - 0.08}] $xe [expr {$en_y + 0.08}]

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

    # middle node named for benches that read it on the extraction
    name_net MID$phase m3 $middle_x($side) $mid_y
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

# EN line on metal3 joining both phases' footers and pull-ups
rect m3 [expr {-$first_x - 0.2}] [expr {$en_y - 0.15}] [expr {$first_x + 0.2}] [expr {$en_y + 0.15}]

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
pin EN m3 0 $en_y 5
pin {*}$output_pin(A) 6
pin {*}$output_pin(B) 7

writeall force
quit -noprompt
