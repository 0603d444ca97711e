# Two-tone intermodulation tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts twotone.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

# Scaled-down frequency plan with the real IF offsets, so the tables stay short
set setup [dict create flo 15e6 frf 20e6 spacing 0.4e6 t0 0.0 t1 5e-6 low -30 high -20]

# Build a two-tone table: pin amplitude per tone, output per tone, IM3 at 4.6 and 5.8 MHz
proc synthetic {pin out imLow imHigh {step 2e-9} {stop 5e-6}} {
    set times {}
    set rf {}
    set if {}
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend rf [expr {$pin * (cos(2.0 * $::pi * 20e6 * $time) + cos(2.0 * $::pi * 20.4e6 * $time + 0.3))}]
        lappend if [expr {$out * (cos(2.0 * $::pi * 5e6 * $time + 1.0) + cos(2.0 * $::pi * 5.4e6 * $time))
            + $imLow * sin(2.0 * $::pi * 4.6e6 * $time) + $imHigh * cos(2.0 * $::pi * 5.8e6 * $time + 2.0)
            + 0.2 + 0.05 * cos(2.0 * $::pi * 10e6 * $time)}]
    }
    return [dict create time $times rfd $rf ifd $if]
}

# Pin amplitude of one tone at a power in dBm
proc amplitude {dbm} {
    return [expr {sqrt(200.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Write a run folder with a setup and two tables
proc writeFolder {path setup tables} {
    file mkdir $path
    set channel [open [file join $path twotone.setup] w]
    dict for {name value} $setup {
        puts $channel "$name $value"
    }
    close $channel
    foreach name {low high} table $tables {
        set channel [open [file join $path twotone_$name.data] w]
        puts $channel " time rfd ifd"
        foreach time [dict get $table time] rf [dict get $table rfd] if [dict get $table ifd] {
            puts $channel " $time $rf $if"
        }
        close $channel
    }
}

test dbm-1 {a 44.72 mV peak tone is -20 dBm into 100 Ohm} -body {
    near [twotone::dbm 0.0447214] -20.0 0.001
} -result 1

test dbm-2 {a zero amplitude fails} -body {
    twotone::dbm 0.0
} -returnCodes error -match glob -result {tone amplitude must be positive*}

test level-1 {known IM3 gives its IIP3 and the worse side} -body {
    set result [twotone::level [synthetic [amplitude -30] 0.08 0.1e-3 0.2e-3] $setup]
    list [near [dict get $result pin_dbm] -30.0 0.01] \
        [near [dict get $result out1_mv] 80.0 0.05] \
        [near [dict get $result im_low_mv] 0.1 0.002] \
        [near [dict get $result im_high_mv] 0.2 0.002] \
        [near [dict get $result iip3_low_dbm] [expr {-30.0 + 10.0 * log10(800.0)}] 0.05] \
        [near [dict get $result iip3_high_dbm] [expr {-30.0 + 10.0 * log10(400.0)}] 0.05] \
        [near [dict get $result iip3_dbm] [expr {-30.0 + 10.0 * log10(400.0)}] 0.05] \
        [near [dict get $result gain_db] [expr {20.0 * log10(0.08 / [amplitude -30])}] 0.01]
} -result {1 1 1 1 1 1 1 1}

test level-2 {the worse side is kept with the sides swapped} -body {
    set result [twotone::level [synthetic [amplitude -30] 0.08 0.2e-3 0.1e-3] $setup]
    near [dict get $result iip3_dbm] [expr {-30.0 + 10.0 * log10(400.0)}] 0.05
} -result 1

test level-3 {a window that is not whole periods fails} -body {
    twotone::level [synthetic [amplitude -30] 0.08 0.1e-3 0.1e-3] [dict replace $setup t1 4.9e-6]
} -returnCodes error -match glob -result {*not a whole number*}

test level-4 {a table without the IF column fails} -body {
    set table [synthetic [amplitude -30] 0.08 0.1e-3 0.1e-3]
    twotone::level [dict remove $table ifd] $setup
} -returnCodes error -result {waveform table has no ifd column}

test level-5 {a setup without the tone spacing fails} -body {
    twotone::level [synthetic [amplitude -30] 0.08 0.1e-3 0.1e-3] [dict remove $setup spacing]
} -returnCodes error -result {setup has no spacing}

# Two levels 10 dB apart, IM3 rising 30 dB on one side and 25 dB on the other
set lowLevel [twotone::level [synthetic [amplitude -30] 0.08 0.1e-3 0.1e-3] $setup]
set highLevel [twotone::level [synthetic [amplitude -20] 0.253 3.162e-3 1.778e-3] $setup]

test slope-1 {IM3 slopes of 3 and 2.5 report 2.5 as the worst} -body {
    set slopes [twotone::slope $lowLevel $highLevel]
    list [near [dict get $slopes low] 3.0 0.01] [near [dict get $slopes high] 2.5 0.01] \
        [near [dict get $slopes worst] 2.5 0.01] [near [dict get $slopes fundamental] 1.0 0.01]
} -result {1 1 1 1}

test slope-2 {the worst slope follows the side in the other order} -body {
    set highSwapped [twotone::level [synthetic [amplitude -20] 0.253 1.778e-3 3.162e-3] $setup]
    near [dict get [twotone::slope $lowLevel $highSwapped] worst] 2.5 0.01
} -result 1

test slope-3 {two equal levels fail} -body {
    twotone::slope $lowLevel $lowLevel
} -returnCodes error -match glob -result {*not at least 1 dB apart}

test corner-1 {the corner keeps the lower IIP3 of its levels in both orders} -body {
    set first [twotone::corner $lowLevel $highLevel]
    set second [twotone::corner $highLevel $lowLevel]
    set expected [expr {min([dict get $lowLevel iip3_dbm], [dict get $highLevel iip3_dbm])}]
    list [expr {[dict get $first iip3_dbm] == $expected}] [expr {[dict get $second iip3_dbm] == $expected}] \
        [expr {[dict get $lowLevel iip3_dbm] != [dict get $highLevel iip3_dbm]}] \
        [expr {[dict get $second low] eq $lowLevel}]
} -result {1 1 1 1}

test folder-1 {a run folder is read and printed as figures} -setup {
    set path [makeDirectory twotone_run]
    writeFolder $path $setup [list [synthetic [amplitude -30] 0.08 0.1e-3 0.1e-3 4e-9] \
        [synthetic [amplitude -20] 0.253 3.162e-3 3.162e-3 4e-9]]
} -body {
    set text [twotone::figures [twotone::folder $path]]
    list [near [wave::figure $text iip3_dbm] [expr {-30.0 + 10.0 * log10(800.0)}] 0.05] \
        [near [wave::figure $text im3_slope] 3.0 0.01]
} -cleanup {
    removeDirectory twotone_run
} -result {1 1}

test folder-2 {a missing table fails} -setup {
    set path [makeDirectory twotone_missing]
    writeFolder $path $setup [list [synthetic [amplitude -30] 0.08 0.1e-3 0.1e-3 4e-9] \
        [synthetic [amplitude -20] 0.253 3.162e-3 3.162e-3 4e-9]]
    file delete [file join $path twotone_high.data]
} -body {
    twotone::folder $path
} -cleanup {
    removeDirectory twotone_missing
} -returnCodes error -match glob -result {wrdata file not found*}

test folder-3 {a garbled table fails} -setup {
    set path [makeDirectory twotone_garbled]
    writeFolder $path $setup [list [synthetic [amplitude -30] 0.08 0.1e-3 0.1e-3 4e-9] \
        [synthetic [amplitude -20] 0.253 3.162e-3 3.162e-3 4e-9]]
    file copy -force [file join $cases twotone_garbled.data] [file join $path twotone_low.data]
} -body {
    twotone::folder $path
} -cleanup {
    removeDirectory twotone_garbled
} -returnCodes error -match glob -result {*not a finite number*}

# Write a model bench log of one corner
proc writeModel {folder corner iip3} {
    set path [file join $folder spec model $corner]
    file mkdir $path
    set channel [open [file join $path command.log] w]
    puts $channel "model bench: running op\ngain_db = 15.610\ntransistor_gain_db = 15.868"
    puts $channel "gain_error_db = 0.258\nim3_slope = 3.000\niip3_dbm = $iip3"
    close $channel
}

# Write a record over a tt transistor run and a tt model log, and read it back
proc recordWith {modelIip3} {
    global setup
    set path [makeDirectory twotone_record]
    writeFolder [file join $path spec twotone tt] $setup [list [synthetic [amplitude -30] 0.08 0.1e-3 0.1e-3 4e-9] \
        [synthetic [amplitude -20] 0.253 3.162e-3 3.162e-3 4e-9]]
    if {$modelIip3 ne ""} {
        writeModel $path tt $modelIip3
    }
    set output [file join $path record.md]
    set failed [twotone::record $path $path $output "make twotone"]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    removeDirectory twotone_record
    return [list $failed $text]
}

test record-1 {the record lists failed corners and still writes} -body {
    lassign [recordWith -0.5] failed text
    list $failed [regexp {\| tt \| -0\.97 \| 3\.00 \| 3\.00 \| 1\.00 \|} $text] \
        [regexp {\| slow \| failed \|} $text] [regexp {slow: setup file not found} $text] \
        [regexp {\| tt \| -0\.97 \| -0\.50 \| 0\.47 \| met \| 0\.258 \|} $text] \
        [regexp {slow, model: no log of model} $text]
} -result {4 1 1 1 1 1}

test record-2 {a model 1.2 dB below the transistors at tt is missed} -body {
    lassign [recordWith -2.2] failed text
    list $failed [regexp {\| tt \| -0\.97 \| -2\.20 \| -1\.23 \| missed \|} $text]
} -result {5 1}

test record-3 {a model 1.2 dB above the transistors at tt is missed} -body {
    lassign [recordWith 0.2] failed text
    list $failed [regexp {\| tt \| -0\.97 \| 0\.20 \| 1\.17 \| missed \|} $text]
} -result {5 1}

test record-4 {a missing model log at tt is a failure and a missed check} -body {
    lassign [recordWith {}] failed text
    list $failed [regexp {\| tt \| -0\.97 \| failed \|} $text] [regexp {tt, model: no log of model} $text]
} -result {6 1 1}

test record-5 {a garbled model figure fails its corner} -body {
    lassign [recordWith 1.0x] failed text
    list $failed [regexp {tt, model: figure iip3_dbm is not a finite number} $text]
} -result {6 1}

cleanupTests
