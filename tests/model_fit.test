# Model fit tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_fit.tcl]

set pi [expr {acos(-1.0)}]
set period [expr {1.0 / 915e6}]

# Sample a function over a sweep
proc sweep {range step body} {
    set xs {}
    set ys {}
    set count [expr {round($range / $step)}]
    for {set i -$count} {$i <= $count} {incr i} {
        set x [expr {$i * $step}]
        lappend xs $x
        lappend ys [apply [list x $body] $x]
    }
    return [list $xs $ys]
}

# Sample one waveform on a uniform grid
proc waveform {periods samples body} {
    global period
    set times {}
    set values {}
    set count [expr {$periods * $samples}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $period / $samples}]
        lappend times $time
        lappend values [apply [list t $body] [expr {fmod($time, $period) / $period}]]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

puts "model_fit.test: transconductor sweeps"

test model-fit-1.1 {a known cubic with offset and fifth-order term is recovered} -body {
    lassign [sweep 0.3 0.005 {expr {2e-7 + 1.4e-3 * $x - 2e-3 * $x ** 3 + 1e-3 * $x ** 5 + 3e-5 * $x ** 2}}] xs ys
    set fit [model_fit::transconductor $xs $ys 0.3]
    list [near [dict get $fit g1] 1.4e-3 1e-6] [near [dict get $fit g3] -2e-3 1e-4] \
        [near [dict get $fit offset] 2e-7 1e-4]
} -result {1 1 1}

test model-fit-1.2 {a compressive curve gives a negative cubic of the right size} -body {
    lassign [sweep 0.3 0.005 {expr {1e-3 * 0.5 * tanh($x / 0.5)}}] xs ys
    set fit [model_fit::transconductor $xs $ys 0.3]
    list [near [dict get $fit g1] 1e-3 1e-3] [near [dict get $fit g3] [expr {-1e-3 / 3.0 / 0.25}] 0.02]
} -result {1 1}

test model-fit-1.3 {points outside the range are left out} -body {
    lassign [sweep 0.3 0.001 {expr {abs($x) <= 0.03 ? 2.0 * $x - 50.0 * $x ** 3 : 1.0}}] xs ys
    set fit [model_fit::cubic_ratio $xs $ys 0.03]
    list [near [dict get $fit linear] 2.0 1e-6] [near [dict get $fit ratio] -25.0 1e-4]
} -result {1 1}

test model-fit-1.4 {a range that holds too few points fails} -body {
    lassign [sweep 0.3 0.05 {expr {$x}}] xs ys
    model_fit::transconductor $xs $ys 0.03
} -returnCodes error -match glob -result {only 1 sweep points lie within 0.03*}

test model-fit-1.5 {a garbled sweep value fails} -body {
    lassign [sweep 0.3 0.01 {expr {$x}}] xs ys
    lset ys 10 1.0e-3x
    model_fit::transconductor $xs $ys 0.3
} -returnCodes error -match glob -result {sweep value is not a finite number*}

test model-fit-1.6 {a sweep and its values of different lengths fail} -body {
    model_fit::transconductor {-0.1 0 0.1} {1 2} 0.3
} -returnCodes error -result {3 sweep points against 2 values}

puts "model_fit.test: load"

test model-fit-2.1 {a known shunt R and C are recovered from their impedance} -body {
    set omega [expr {2.0 * $pi * 5e6}]
    set r 7000.0
    set c 0.76e-12
    set denominator [expr {1.0 + ($omega * $r * $c) ** 2}]
    set load [model_fit::load [expr {$r / $denominator}] [expr {-$omega * $r * $r * $c / $denominator}] 5e6]
    list [near [dict get $load r] 7000.0 1e-9] [near [dict get $load c] 0.76e-12 1e-9]
} -result {1 1}

test model-fit-2.2 {an inductive load fails} -body {
    model_fit::load 6000.0 500.0 5e6
} -returnCodes error -match glob -result {*is not a resistor in parallel with a capacitor}

test model-fit-2.3 {a missing impedance fails} -body {
    model_fit::load {} -100.0 5e6
} -returnCodes error -match glob -result {load impedance, real part is not a finite number*}

puts "model_fit.test: commutation"

test model-fit-3.1 {an ideal square between unequal plateaus has an efficiency of 1} -body {
    lassign [waveform 10 200 {expr {$t < 0.5 ? 3e-5 : -2e-5}}] times values
    set result [model_fit::efficiency $times $values 915e6 0 [expr {10 * $period}]]
    list [near [dict get $result efficiency] 1.0 1e-3] [dict get $result high] [dict get $result low]
} -result {1 3e-5 -2e-5}

test model-fit-3.2 {linear transitions over a tenth of each half-period lose their sinc} -body {
    lassign [waveform 10 400 {
        set edge 0.05
        expr {$t < $edge ? 2.0 * $t / $edge - 1.0 : ($t < 0.5 ? 1.0 : ($t < 0.5 + $edge ? 1.0 - 2.0 * ($t - 0.5) / $edge : -1.0))}
    }] times values
    set result [model_fit::efficiency $times $values 915e6 0 [expr {10 * $period}]]
    set expected [expr {sin($pi * 0.05) / ($pi * 0.05)}]
    near [dict get $result efficiency] $expected 1e-3
} -result 1

test model-fit-3.3 {spikes at the edges raise the efficiency above 1 and leave the plateaus} -body {
    lassign [waveform 10 400 {
        expr {$t < 0.02 ? 3.0 : ($t < 0.5 ? 1.0 : ($t < 0.52 ? -3.0 : -1.0))}
    }] times values
    set result [model_fit::efficiency $times $values 915e6 0 [expr {10 * $period}]]
    list [expr {[dict get $result efficiency] > 1.01}] [dict get $result high] [dict get $result low]
} -result {1 1.0 -1.0}

test model-fit-3.4 {an inverted waveform gives the same efficiency} -body {
    lassign [waveform 10 200 {expr {$t < 0.5 ? -1.0 : 1.0}}] times values
    near [dict get [model_fit::efficiency $times $values 915e6 0 [expr {10 * $period}]] efficiency] 1.0 1e-3
} -result 1

test model-fit-3.5 {a waveform with no swing fails} -body {
    lassign [waveform 10 200 {expr {1e-6}}] times values
    model_fit::efficiency $times $values 915e6 0 [expr {10 * $period}]
} -returnCodes error -match glob -result {*no swing*}

test model-fit-3.6 {a small vlo gives a square, a large one the trapezoid's linear share} -body {
    set square [model_fit::lo_share 0.001 1.2 40e-12 $period]
    set large [model_fit::lo_share 120.0 1.2 40e-12 $period]
    set fraction [expr {40e-12 / $period}]
    set linear [expr {1.2 / 120.0 * sin($pi * $fraction) / ($pi * $fraction)}]
    list [near $square 1.0 1e-4] [near $large $linear 1e-3]
} -result {1 1}

test model-fit-3.7 {an efficiency below 1 is carried by eta at a quarter of the swing} -body {
    set result [model_fit::commutation 0.95 1.2 40e-12 $period]
    set share [model_fit::lo_share 0.3 1.2 40e-12 $period]
    list [dict get $result vlo] [near [dict get $result eta] [expr {0.95 / $share}] 1e-9]
} -result {0.3 1}

test model-fit-3.8 {an efficiency above 1 is carried by eta at a quarter of the swing} -body {
    set result [model_fit::commutation 1.02 1.08 40e-12 $period]
    set share [model_fit::lo_share 0.27 1.08 40e-12 $period]
    list [dict get $result vlo] [near [dict get $result eta] [expr {1.02 / $share}] 1e-9] \
        [expr {$share > 0.998 && $share < 1.0}]
} -result {0.27 1 1}

test model-fit-3.9 {IF gain is 2/pi of the held gain times the efficiency} -body {
    set gain [model_fit::if_gain 1.4e-3 0.99 6000.0 -800.0]
    near $gain [expr {2.0 / $pi * 0.99 * 1.4e-3 * hypot(6000.0, 800.0)}] 1e-12
} -result 1

test model-fit-3.10 {IF gain of a known load reads 6.04, not twice or half} -body {
    format %.3f [model_fit::if_gain 1.377e-3 1.0064 6770.87 -1016.46]
} -result 6.040

puts "model_fit.test: intercept"

test model-fit-4.1 {a cubic that puts the intercept at 0.2 V^2 reads 0 dBm} -body {
    format %.4f [model_fit::iip3_dbm 1e-3 [expr {-4.0 / 3.0 * 1e-3 / 0.2}]]
} -result 0.0000

test model-fit-4.2 {twice the cubic lowers the intercept by 3 dB} -body {
    format %.3f [model_fit::iip3_dbm 1e-3 [expr {-8.0 / 3.0 * 1e-3 / 0.2}]]
} -result -3.010

test model-fit-4.3 {no cubic has no intercept} -body {
    model_fit::iip3_dbm 1e-3 0.0
} -returnCodes error -result {IIP3 needs nonzero linear and cubic terms}

test model-fit-4.4 {an output stage with no cubic of its own leaves the transconductor's} -body {
    model_fit::mixer_cubic 1e-3 -2e-3 10.0 -2.0 6.0
} -result -0.002

test model-fit-4.5 {the output stage's share scales with the square of the IF swing} -body {
    format %.4g [model_fit::mixer_cubic 1e-3 0.0 10.0 -8.0 5.0]
} -result -0.002

puts "model_fit.test: bench failures"

# Put a stand-in ngspice first on the path
set fakeFolder [makeDirectory fake_model_bin]
set wrapper [file join $fakeFolder ngspice]
set channel [open $wrapper w]
puts $channel "#!/bin/sh\nexec tclsh [file join $root tests cases fake_ngspice_model.tcl] \"\$@\""
close $channel
file attributes $wrapper -permissions 0755

# Run the bench against one slip and return its exit code and output
proc run_bench {mode} {
    global root fakeFolder env
    set folder [makeDirectory model_bench_$mode]
    set saved [array get env]
    array set env [list PATH "$fakeFolder:$env(PATH)" SIGNOFF_DIR $folder \
        SIGNOFF_HEADER $folder/header.spice SIGNOFF_NETLIST $folder/cells.spice \
        SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt FAKE_MODEL $mode]
    try {
        set code [catch {exec -ignorestderr tclsh [file join $root benches model_bench.tcl] 2>@1} output]
    } finally {
        foreach name {PATH SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER FAKE_MODEL} {
            if {[dict exists $saved $name]} {
                set env($name) [dict get $saved $name]
            } else {
                unset -nocomplain env($name)
            }
        }
    }
    return [list $code $output]
}

test model-fit-5.1 {a simulator that prints nothing fails the bench} -body {
    run_bench silent
} -match glob -result {1 *model bench: figure if_cm is missing*}

test model-fit-5.2 {a garbled figure fails the bench} -body {
    run_bench garbled
} -match glob -result {1 *model bench: figure if_cm is not a finite number*}

test model-fit-5.3 {an ngspice error fails the bench} -body {
    run_bench error
} -match glob -result {1 *model bench: op run failed: Error: unknown subckt*}

test model-fit-5.4 {a sweep that wrote no table fails the bench} -body {
    run_bench nodata
} -match glob -result {1 *model bench: wrdata file not found*held.data*}

puts "model_fit.test: LO lag"

test model-fit-6.1 {a square delayed by 100 ps reads a path delay of 100 ps} -body {
    set delay 100e-12
    lassign [waveform 10 2000 [string map [list DELAY [expr {$delay / $period}]] {
        set phase [expr {fmod($t - DELAY + 1.0, 1.0)}]
        expr {$phase < 0.5 ? 1.0 : -1.0}
    }]] times values
    set result [model_fit::efficiency $times $values 915e6 0 [expr {10 * $period}]]
    # A sharp square stands for the 40 ps source edge, whose middle is 20 ps in
    near [model_fit::path_delay [dict get $result phase] 915e6 40e-12] [expr {$delay - 20e-12}] 5e-3
} -result 1

test model-fit-6.2 {a linear lag delays the fundamental by atan(w tau) / w} -body {
    set omega [expr {2.0 * $pi / $period}]
    set result [model_fit::lo_drive 120.0 1.2 40e-12 $period 150e-12]
    near [dict get $result delay] [expr {atan($omega * 150e-12) / $omega}] 2e-3
} -result 1

test model-fit-6.3 {no lag leaves the share of lo_share and no delay} -body {
    set result [model_fit::lo_drive 0.3 1.2 40e-12 $period 0.0]
    list [near [dict get $result share] [model_fit::lo_share 0.3 1.2 40e-12 $period] 1e-12] \
        [expr {abs([dict get $result delay]) < 1e-15}]
} -result {1 1}

test model-fit-6.4 {the fitted lag gives back the delay it was fitted to} -body {
    set tau [model_fit::lag 0.3 1.2 40e-12 $period 120e-12]
    near [dict get [model_fit::lo_drive 0.3 1.2 40e-12 $period $tau] delay] 120e-12 1e-4
} -result 1

test model-fit-6.5 {a lag that lowers the share raises eta by as much} -body {
    set result [model_fit::commutation 0.99 1.2 40e-12 $period 120e-12]
    set share [dict get [model_fit::lo_drive 0.3 1.2 40e-12 $period [dict get $result tau]] share]
    list [near [expr {[dict get $result eta] * $share}] 0.99 1e-9] [expr {$share < 0.99}]
} -result {1 1}

test model-fit-6.6 {a delay that is not positive is refused} -body {
    model_fit::lag 0.3 1.2 40e-12 $period -5e-12
} -returnCodes error -match glob -result {*not positive*}

test model-fit-6.7 {an RF phase lag of 9 degrees shortens the model's delay by 27.3 ps at 915 MHz} -body {
    near [model_fit::model_delay 150e-12 -9.0 915e6] [expr {150e-12 - 9.0 / 360.0 * $period}] 1e-9
} -result 1

puts "model_fit.test: IF sign stop"

source [file join $root tests cases conv_run.tcl]

# Read a synthetic run through the conversion bench's own post script
proc if_phase {sign} {
    global root env
    set folder [makeDirectory conv_sign_$sign]
    conv_run $folder $sign
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) $folder
    try {
        set output [exec tclsh [file join $root benches conv_post.tcl]]
    } finally {
        if {$saved eq ""} {
            unset env(SIGNOFF_DIR)
        } else {
            set env(SIGNOFF_DIR) $saved
        }
    }
    return [wave::figure $output if_phase_deg]
}

test model-fit-7.1 {an IF that follows RF times LO passes the sign stop} -body {
    set phase [if_phase 1]
    list [expr {$phase < 90.0}] [expr {$phase == [model_fit::if_sign $phase 30.0]}]
} -result {1 1}

test model-fit-7.2 {an inverted synthetic run stops the model bench} -body {
    model_fit::if_sign [if_phase -1] 30.0
} -returnCodes error -match glob -result {model IF phase of * deg has the wrong sign (transistors 30.0 deg)}

test model-fit-7.3 {a phase that is not a number is refused} -body {
    model_fit::if_sign nan 30.0
} -returnCodes error -match glob -result {*model IF phase*}

cleanupTests
