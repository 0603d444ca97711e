# Stand-in ngspice for the trim bench tests

# Pick one slip: stuck_temperature, stuck_supply, drift, nan, stall_trap, stall_always,
# slow_settle or small_drift (the last two move only readings that settle for under 30 ns),
# singular_resolved or singular_unresolved
set fault {}
if {[info exists env(FAKE_FAULT)]} {
    set fault $env(FAKE_FAULT)
}
set bits {0 0 0 0 0 0}
set supply 1.2
set temperature 27.0
set method trap
set stalled 0
fconfigure stdout -buffering line

# Answer from a linear die, 20 mV at code 0 and 3.1 mV per LSB, with a little temperature drift
proc offset {} {
    global bits temperature
    set magnitude 0
    for {set bit 0} {$bit < 5} {incr bit} {
        incr magnitude [expr {[lindex $bits $bit] << $bit}]
    }
    set direction [expr {[lindex $bits 5] ? 1.0 : -1.0}]
    return [expr {1e-3 * (20.0 + $direction * 3.1 * $magnitude + 0.004 * ($temperature - 27.0))}]
}

while {[gets stdin line] >= 0} {
    if {[regexp {^alter vt([0-5]) dc=(\S+)$} $line -> bit level]} {
        lset bits $bit [expr {$level > 0.0}]
    } elseif {[regexp {^alter vsup dc=(\S+)$} $line -> level]} {
        set supply $level
    } elseif {[regexp {^option temp=(\S+)$} $line -> value]} {
        set temperature $value
    } elseif {[regexp {^option method=(\S+)$} $line -> method]} {
    } elseif {[string match "tran *" $line]} {
        set reported [expr {$fault eq "stuck_temperature" ? 27.0 : $temperature}]
        puts [format "Doing analysis at TEMP = %f and TNOM = 27.000000" $reported]
        if {$fault in {singular_resolved singular_unresolved}} {
            puts "Warning: singular matrix:  check node xdut.xtop.xload.net_12_33_27_5"
            puts "Note: Starting dynamic gmin stepping"
            if {$fault eq "singular_resolved"} {
                puts "Note: Dynamic gmin stepping completed"
            }
        }
        set stalled [expr {$fault eq "stall_always" || ($fault eq "stall_trap" && $method eq "trap")}]
        if {$stalled} {
            puts "doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 1.25e-22: trouble with node ifp"
        }
    } elseif {$stalled && [string match "meas *" $line]} {
        puts "Error: meas tran failed, no vector difference"
    } elseif {[regexp {^meas tran (first|second) .* from=(\S+)} $line -> name from]} {
        set value [offset]
        if {$name eq "first"} {
            set quick [expr {$from < 30e-9}]
        }
        if {$fault eq "drift" && $name eq "second"} {
            set value [expr {$value + 0.2e-3}]
        }
        if {$quick && $name eq "second"} {
            set value [expr {$value + ($fault eq "slow_settle" ? 0.07e-3 : $fault eq "small_drift" ? 0.03e-3 : 0.0)}]
        }
        if {$fault eq "nan" && $name eq "second"} {
            set value nan
        }
        puts "$name = $value from= 4e-08 to= 6e-08"
    } elseif {[string match "meas tran supply_used *" $line]} {
        puts "supply_used = [expr {$fault eq "stuck_supply" ? 1.2 : $supply}]"
    } elseif {[regexp {^echo (.*)$} $line -> text]} {
        puts $text
    } elseif {$line eq "quit"} {
        exit 0
    }
}
