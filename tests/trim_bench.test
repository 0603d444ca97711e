# Trim bench against a stand-in simulator

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Put a stand-in ngspice first on the path
set fakeFolder [makeDirectory fake_bin]
set wrapper [file join $fakeFolder ngspice]
set channel [open $wrapper w]
puts $channel "#!/bin/sh\nexec tclsh [file join $root tests cases fake_ngspice.tcl] \"\$@\""
close $channel
file attributes $wrapper -permissions 0755

# Run the bench in its own folder and return its exit code and output
proc run_bench {fault {unset {}}} {
    global root fakeFolder env
    set folder [makeDirectory bench_[string map {_ {}} $fault]x]
    set settings [list PATH "$fakeFolder:$env(PATH)" SIGNOFF_DIR $folder \
        SIGNOFF_HEADER $folder/header.spice SIGNOFF_NETLIST $folder/cells.spice \
        SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 FAKE_FAULT $fault]

    # Change only the names used here, because unsetting the whole env array unlinks it
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [expr {[info exists env($name)] ? [list $env($name)] : {}}]
        set env($name) $value
    }
    foreach name $unset {
        unset env($name)
    }
    try {
        set code [catch {exec -ignorestderr tclsh [file join $root benches trim_bench.tcl] 2>@1} output]
    } finally {
        foreach {name value} $saved {
            if {[llength $value]} {
                set env($name) [lindex $value 0]
            } elseif {[info exists env($name)]} {
                unset env($name)
            }
        }
    }
    return [list [expr {$code ? [lindex $::errorCode 2] : 0}] $output]
}

source [file join $root scripts wave.tcl]

# Run the good die once for the three tests that read it
lassign [run_bench {}] goodCode goodOutput

test trim-bench-1.1 {a good die trims to its best code and holds it} -body {
    list $goodCode [wave::figure $goodOutput offset_raw_mv] [wave::figure $goodOutput trim_code] \
        [wave::figure $goodOutput offset_trimmed_mv]
} -result {0 20.0 6.0 1.4}

test trim-bench-1.2 {held readings report the conditions asked for} -body {
    lmap index {1 2 3 4} {
        list [wave::figure $goodOutput held_${index}_temp_c] [wave::figure $goodOutput held_${index}_supply_v]
    }
} -result {{-40.0 1.08} {85.0 1.08} {-40.0 1.32} {85.0 1.32}}

test trim-bench-1.3 {the held offset is the largest of the four} -body {
    expr {abs([wave::figure $goodOutput offset_held_mv] - (1.4 + 0.004 * 58)) < 1e-6}
} -result 1

test trim-bench-2.1 {a temperature that did not take stops the bench} -body {
    run_bench stuck_temperature
} -match glob -result {1 *ran at 27.0 C and 1.08 V, not -40 C and 1.08 V*}

test trim-bench-2.2 {a supply that did not take stops the bench} -body {
    run_bench stuck_supply
} -match glob -result {1 *ran at -40.0 C and 1.2 V, not -40 C and 1.08 V*}

test trim-bench-2.3 {a reading that has not settled stops the bench} -body {
    run_bench drift
} -match glob -result {1 *has not settled*}

test trim-bench-2.4 {a nan reading stops the bench} -body {
    run_bench nan
} -match glob -result {1 *not a finite number*}

test trim-bench-2.5 {a missing header path stops the bench} -body {
    run_bench {} SIGNOFF_HEADER
} -match glob -result {2 *SIGNOFF_HEADER is not set*}

test trim-bench-3.1 {every reading that stalls under trap is repeated with gear} -body {
    lassign [run_bench stall_trap] code output
    list $code [regexp -all {repeating the reading with gear} $output] \
        [wave::figure $output trim_code] [wave::figure $output offset_trimmed_mv]
} -result {0 10 6.0 1.4}

test trim-bench-3.2 {a reading that stalls under both methods stops the bench} -body {
    run_bench stall_always
} -match glob -result {1 *ngspice failed during a reading*}

test trim-bench-3.3 {a reading whose windows move over 0.05 mV is taken again with 40 ns of settling} -body {
    lassign [run_bench slow_settle] code output
    list $code [regexp -all {reading again after 40 ns} $output] \
        [wave::figure $output trim_code] [wave::figure $output offset_trimmed_mv]
} -result {0 10 6.0 1.4}

test trim-bench-3.4 {a reading whose windows move under 0.05 mV is kept} -body {
    lassign [run_bench small_drift] code output
    list $code [regexp -all {reading again} $output] [wave::figure $output trim_code] \
        [format %.2f [wave::figure $output offset_trimmed_mv]]
} -result {0 0 6.0 1.43}

test trim-bench-4.1 {a singular first op iteration that gmin stepping resolves is kept} -body {
    lassign [run_bench singular_resolved] code output
    list $code [wave::figure $output trim_code] [wave::figure $output offset_trimmed_mv]
} -result {0 6.0 1.4}

test trim-bench-4.2 {a singular matrix with no completed stepping stops the bench} -body {
    run_bench singular_unresolved
} -match glob -result {1 *ngspice failed during a reading*singular matrix*}

cleanupTests
