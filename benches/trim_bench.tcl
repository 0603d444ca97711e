# Offset trim bench

set root [pwd]
source [file join $root scripts wave.tcl]
source [file join $root trim trim.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "trim bench: $name is not set"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set supply [wave::Number $env(SIGNOFF_VDD) SIGNOFF_VDD]
set temperature [wave::Number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]

# Resistance behind each RF coupling capacitor, and whether to read the trimmed code with others
# The LO feedthrough at the gates mixes to DC through the mismatch, so the offset depends on it.
set driver [expr {[info exists env(SIGNOFF_DRIVER)] ? [wave::Number $env(SIGNOFF_DRIVER) SIGNOFF_DRIVER] : 50.0}]
set reread [expr {[info exists env(SIGNOFF_REREAD)] ? [wave::Number $env(SIGNOFF_REREAD) SIGNOFF_REREAD] : 0}]
set otherDrivers {50 200 1000 10000}

# LO period, settling times and the length of each of the two averaging windows
# The op starts from a held phase, and what is left of that decays with the IF pole (about
# 5.5 ns). A reading first settles for 28 ns and is kept only if its windows agree within
# 0.05 mV, which bounds its error to about half that even with a slower extracted IF pole.
# Otherwise it is taken again after 40 ns, and that reading faces the 0.1 mV check.
set loFrequency 915e6
set period [expr {1.0 / $loFrequency}]
set window [expr {9 * $period}]
set quickSettle 28e-9
set quickLimit 0.05e-3
set fullSettle 40e-9
set settleLimit 0.1e-3

# Held supplies and temperatures
set heldConditions {{1.08 -40} {1.08 85} {1.32 -40} {1.32 85}}

# Write the deck, with the RF sources quiet and the LO running
set deck [file join $folder trim.sp]
set channel [open $deck w]
puts $channel "shim-rail offset trim
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root circuits shim_rail.spice]

VSUP vdd 0 {vdd}
IREF vdd iref 10u

VRFP rfsp 0 0
VRFN rfsn 0 0
RSP rfsp rfcp $driver
RSN rfsn rfcn $driver
CCP rfcp rfp 10n
CCN rfcn rfn 10n

VLOP losp 0 pulse(0 {vdd} 0 40p 40p [expr {$period / 2 - 40e-12}] $period)
VLON losn 0 pulse({vdd} 0 0 40p 40p [expr {$period / 2 - 40e-12}] $period)
RLP losp lop 50
RLN losn lon 50

VT5 t5 0 0
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

CLP ifp 0 0.3p
CLN ifn 0 0.3p

XDUT vdd 0 rfp rfn lop lon ifp ifn iref vdd t5 t4 t3 t2 t1 t0 shim_rail

* estimated routes between the leaves
.include [file join $root circuits shim_rail_routes.spice]
XROUTES 0 xdut.xtop.drva xdut.xtop.drvb ifp ifn rfp rfn xdut.xtop.dacref shim_rail_routes

.options method=trap reltol=1e-4 klu
.save v(ifp) v(ifn) v(vdd)
.end"
close $channel

# Start one ngspice for the whole sample, so every reading sees the same mismatch draw
set ngspice [open [list | ngspice -p $deck 2>@1] r+]
fconfigure $ngspice -buffering line
set marker 0
set code 0
set level $supply

proc send {commands} {
    global ngspice marker folder
    incr marker
    foreach command $commands {
        puts $ngspice $command
    }
    puts $ngspice "echo @@done $marker"
    set text {}
    while {[gets $ngspice line] >= 0} {
        if {$line eq "@@done $marker"} {
            return $text
        }
        append text $line \n
    }
    error "ngspice ended before answering: [string range $text end-2000 end]"
}

# Drive the TRIM pins as static CMOS levels of the present supply
proc apply_code {newCode} {
    global code level
    if {![string is integer -strict $newCode] || $newCode < 0 || $newCode > 63} {
        error "trim code $newCode is outside 0 to 63"
    }
    set code $newCode
    set commands {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend commands "alter vt$bit dc=[expr {($code >> $bit) & 1 ? $level : 0.0}]"
    }
    send $commands
}

# Set supply, LO swing and temperature
proc apply_condition {newSupply newTemperature} {
    global level code period
    set level $newSupply
    set width [expr {$period / 2 - 40e-12}]
    send [list \
        "alter vsup dc=$level" \
        "alter @vlop\[pulse\] = \[ 0 $level 0 40p 40p $width $period \]" \
        "alter @vlon\[pulse\] = \[ $level 0 0 40p 40p $width $period \]" \
        "option temp=$newTemperature"]
    apply_code $code
}

# Run one transient and measure both windows after a settling time
# A 40 ps step ceiling reads within about 1 uV of 20 ps, because the LO edges are breakpoints
# of their PULSE sources and the error control sets the step there.
proc transient {settle} {
    global window
    set middle [expr {$settle + $window}]
    set end [expr {$settle + 2 * $window}]
    send [list \
        "tran 10p $end 0 40p" \
        "let difference = v(ifp)-v(ifn)" \
        "meas tran first avg difference from=$settle to=$middle" \
        "meas tran second avg difference from=$middle to=$end" \
        "meas tran supply_used avg v(vdd) from=$settle to=$end" \
        "destroy all"]
}

# Take both windows, the temperature and the supply of one reading
proc attempt {settle} {
    set text [transient $settle]

    # Trap integration is the faster here but can stall on a sharp edge. Repeat such a reading
    # once with gear, which the other benches use, and go back to trap for the next.
    if {[regexp -nocase {timestep too small} $text]} {
        puts "trim bench: trap stalled, repeating the reading with gear"
        send [list "option method=gear"]
        set text [transient $settle]
        send [list "option method=trap"]
    }
    if {[wave::simulation_problem $text] ne ""} {
        error "ngspice failed during a reading: [string range $text end-1500 end]"
    }
    if {![regexp {Doing analysis at TEMP = ([-+0-9.eE]+)} $text -> used]} {
        error "ngspice did not report the temperature of a reading"
    }
    dict create first [wave::figure $text first] second [wave::figure $text second] \
        temperature [wave::Number $used temperature] supply [wave::figure $text supply_used]
}

# Read the offset in mV, and keep the conditions that ngspice used
proc read_offset {} {
    global quickSettle quickLimit fullSettle settleLimit lastConditions
    set reading [attempt $quickSettle]
    set drift [expr {[dict get $reading second] - [dict get $reading first]}]
    if {abs($drift) > $quickLimit} {
        puts [format "trim bench: windows moved %.4f mV after %.0f ns, reading again after %.0f ns" \
            [expr {1e3 * $drift}] [expr {1e9 * $quickSettle}] [expr {1e9 * $fullSettle}]]
        set reading [attempt $fullSettle]
    }
    dict with reading {}
    if {abs($second - $first) > $settleLimit} {
        error [format "reading has not settled: windows read %.4f and %.4f mV" \
            [expr {1e3 * $first}] [expr {1e3 * $second}]]
    }
    set lastConditions [list $temperature $supply]
    return [expr {1e3 * $second}]
}

# Check that a reading ran where it was asked to
proc check_conditions {wantSupply wantTemperature} {
    global lastConditions
    lassign $lastConditions usedTemperature usedSupply
    if {abs($usedTemperature - $wantTemperature) > 0.01 || abs($usedSupply - $wantSupply) > 1e-3} {
        error "held reading ran at $usedTemperature C and $usedSupply V, not $wantTemperature C and $wantSupply V"
    }
    return $lastConditions
}

try {
    send [list "set noaskquit"]

    # Trim at the corner's own supply and temperature
    puts "trim bench: trimming at $supply V and $temperature C"
    apply_condition $supply $temperature
    set result [trim::search apply_code read_offset]
    check_conditions $supply $temperature
    set chosen [dict get $result code]
    puts "trim bench: code $chosen, status [dict get $result status], readings [dict get $result readings]"

    # Read the trimmed code behind other drivers
    if {$reread} {
        foreach other $otherDrivers {
            puts "trim bench: reading code $chosen with $other Ohm behind each pin"
            send [list "alter rsp = $other" "alter rsn = $other"]
            puts [format "driver_%d_offset_mv = %.4f" $other [read_offset]]
        }
        send [list "alter rsp = $driver" "alter rsn = $driver"]
    }

    # Hold the code over supply and temperature
    set held {}
    set index 0
    foreach condition $heldConditions {
        lassign $condition heldSupply heldTemperature
        incr index
        puts "trim bench: holding code $chosen at $heldSupply V and $heldTemperature C"
        apply_condition $heldSupply $heldTemperature
        set value [read_offset]
        lassign [check_conditions $heldSupply $heldTemperature] usedTemperature usedSupply
        puts [format "held_%d_temp_c = %.2f" $index $usedTemperature]
        puts [format "held_%d_supply_v = %.4f" $index $usedSupply]
        puts [format "held_%d_offset_mv = %.4f" $index $value]
        lappend held [expr {abs($value)}]
    }
    puts $ngspice quit
    catch {close $ngspice}
} on error {message} {
    puts stderr "trim bench: $message"
    catch {close $ngspice}
    exit 1
}

puts [format "offset_raw_mv = %.4f" [dict get $result offset_raw_mv]]
puts [format "offset_trimmed_mv = %.4f" [expr {abs([dict get $result offset_mv])}]]
puts [format "offset_held_mv = %.4f" [tcl::mathfunc::max {*}$held]]
puts [format "trim_lsb_mv = %.4f" [dict get $result lsb_mv]]
puts "trim_code = $chosen"
puts [format "driver_ohm = %g" $driver]
puts "trim_in_range = [expr {[dict get $result status] eq "ok"}]"
