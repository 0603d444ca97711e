# Start-up and enable bench figures

source [file join [file dirname [info script]] .. scripts wave.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set bench [expr {$argc > 0 ? [lindex $argv 0] : "startup"}]
set setup [wave::read_setup [file join $folder $bench.setup] {flo tstop supply start}]
dict with setup {}
set table [wave::read_table [file join $folder $bench.data]]
set times [dict get $table time]
set period [expr {1.0 / $flo}]

# Band, and the tail that gives the final values
# The run must be still at its end. The last 0.5 us is split in two halves, and a tail that
# shrinks from one half to the next is extrapolated as an exponential, which must leave less
# than 2 mV to go. A tail that does not shrink must move by less than 0.3 mV.
set band 10e-3
set tail 0.2e-6
set still 0.5e-6
set left 2e-3
set flat 0.3e-3

set common [lmap p [dict get $table v(ifp)] m [dict get $table v(ifn)] {expr {0.5 * ($p + $m)}}]
set signals [list if_cm $common vb [dict get $table v(xdut.xtop.xbias.vb)] dacref [dict get $table v(xdut.xtop.dacref)]]

# Read each level once per LO period, a quarter period after the LOP rising edge
set settled 0.0
foreach {name values} $signals {
    set strobes [wave::strobe $times $values [expr {0.25 * $period}] $period]
    set final {}
    set marks [list [expr {$tstop - $still}] [expr {$tstop - 0.5 * $still}] $tstop]
    set levels {}
    foreach {time value} $strobes {
        if {$time >= $tstop - $tail} {
            lappend final $value
        }
        if {[llength $levels] < 3 && $time >= [lindex $marks [llength $levels]] - $period} {
            lappend levels $value
        }
    }
    set final [expr {[tcl::mathop::+ {*}$final] / [llength $final]}]

    # Extrapolate what the tail has left to go
    lassign $levels first middle last
    set earlier [expr {$middle - $first}]
    set later [expr {$last - $middle}]
    if {abs($later) < $flat} {
        set remaining $later
    } elseif {$earlier * $later > 0 && abs($later) < abs($earlier)} {
        set ratio [expr {$later / $earlier}]
        set remaining [expr {$later * $ratio / (1.0 - $ratio)}]
    } else {
        set remaining inf
    }
    if {abs($remaining) > $left} {
        puts stderr [format "$bench: %s moves by %.2f and %.2f mV over the halves of the last %.2f us, so the run is too short" \
            $name [expr {1e3 * $earlier}] [expr {1e3 * $later}] [expr {1e6 * $still}]]
        exit 1
    }
    set time [wave::settle $strobes $final $band]
    if {$time > $tstop - $still} {
        puts stderr [format "$bench: %s settles at %.2f us, inside the run's last 0.5 us" \
            $name [expr {1e6 * $time}]]
        exit 1
    }
    puts [format "%s_final_v = %.4f" $name $final]
    puts [format "%s_settle_us = %.3f" $name [expr {1e6 * ($time - $start)}]]
    set settled [expr {max($settled, $time)}]
}
puts [format "settle_us = %.3f" [expr {1e6 * ($settled - $start)}]]
