# Synthetic conversion run for the IF sign tests

# Write conv.setup and conv.data into a folder as the conv deck does, with an IF that
# follows RF x LO, or its inverse when sign is -1. The tones are scaled down to 50 MHz
# LO and 55 MHz RF so that a 200 ns window holds whole periods of all three in 1000 rows.
proc conv_run {folder sign} {
    set pi [expr {acos(-1.0)}]
    set flo 50e6
    set frf 55e6
    set t1 200e-9
    set rows 1000

    set channel [open [file join $folder conv.setup] w]
    puts $channel "flo $flo\nfrf $frf\nt0 0\nt1 $t1\nsupply 1.2"
    close $channel

    set channel [open [file join $folder conv.data] w]
    puts $channel "time v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn) i(vsup)"
    for {set row 0} {$row <= $rows} {incr row} {
        set t [expr {$t1 * $row / $rows}]
        set rf [expr {5e-3 * sin(2 * $pi * $frf * $t)}]
        set lo [expr {0.6 * cos(2 * $pi * $flo * $t)}]
        set if [expr {$sign * 30e-3 * sin(2 * $pi * ($frf - $flo) * $t - 0.4)}]
        puts $channel [format "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" $t \
            [expr {0.5 * $rf}] [expr {-0.5 * $rf}] [expr {0.6 + $lo}] [expr {0.6 - $lo}] \
            [expr {0.66 + 0.5 * $if}] [expr {0.66 - 0.5 * $if}] -5.8e-4]
    }
    close $channel
}
