# Start-up bench figures

source [file join [file dirname [info script]] .. scripts wave.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set setup [wave::read_setup [file join $folder startup.setup] {flo tstop supply}]
dict with setup {}
set table [wave::read_table [file join $folder startup.data]]
set times [dict get $table time]
set period [expr {1.0 / $flo}]

# Band, and the tail that gives the final values
# The run must stay still over its last 0.5 us, so a level that is still moving is never read
# as final. A level settling with the slowest time constant seen, about 0.4 us, moves by less
# than 5 mV there only when it lies within 2 mV of its end.
set band 10e-3
set tail 0.2e-6
set still 0.5e-6
set drift 5e-3

set common [lmap p [dict get $table v(ifp)] m [dict get $table v(ifn)] {expr {0.5 * ($p + $m)}}]
set signals [list if_cm $common vb [dict get $table v(iref)] dacref [dict get $table v(xdut.xtop.dacref)]]

# Read each level once per LO period, a quarter period after the LOP rising edge
set settled 0.0
foreach {name values} $signals {
    set strobes [wave::strobe $times $values [expr {0.25 * $period}] $period]
    set final {}
    set lowest inf
    set highest -inf
    foreach {time value} $strobes {
        if {$time >= $tstop - $tail} {
            lappend final $value
        }
        if {$time >= $tstop - $still} {
            set lowest [expr {min($lowest, $value)}]
            set highest [expr {max($highest, $value)}]
        }
    }
    set final [expr {[tcl::mathop::+ {*}$final] / [llength $final]}]
    if {$highest - $lowest > $drift} {
        puts stderr [format "startup: %s moves by %.1f mV over the last %.2f us, so the run is too short" \
            $name [expr {1e3 * ($highest - $lowest)}] [expr {1e6 * $still}]]
        exit 1
    }
    set time [wave::settle $strobes $final $band]
    if {$time > $tstop - $still} {
        puts stderr [format "startup: %s settles at %.2f us, inside the run's last 0.5 us" \
            $name [expr {1e6 * $time}]]
        exit 1
    }
    puts [format "%s_final_v = %.4f" $name $final]
    puts [format "%s_settle_us = %.3f" $name [expr {1e6 * $time}]]
    set settled [expr {max($settled, $time)}]
}
puts [format "settle_us = %.3f" [expr {1e6 * $settled}]]
