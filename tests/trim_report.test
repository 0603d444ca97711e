# Trim report tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts trim_report.tcl]
set cases [file join $here cases]

# Four samples, the reversed folder holding them in the other order with their held readings mirrored
set forward [file join $cases trim_runs]
set reversed [file join $cases trim_runs_reversed]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Copy the four samples and put one broken log in place of sample 3
proc brokenRuns {name log} {
    global forward cases
    set folder [makeDirectory $name]
    foreach index {1 2 3 4} {
        file copy [file join $forward tt_sample_$index] $folder
    }
    if {$log ne ""} {
        file copy -force [file join $cases trim_logs $log] [file join $folder tt_sample_3 command.log]
    }
    return $folder
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test trim-report-1.1 {mean and N - 1 sigma of the untrimmed offsets} -body {
    set result [trim_report::summary [trim_report::samples $forward 4]]
    list [dict get $result count] [near [dict get $result mean] 1.0 1e-9] \
        [near [dict get $result sigma] [expr {sqrt(6764.0 / 3.0)}] 1e-9]
} -result {4 1 1}

test trim-report-1.2 {the same figures in the other order} -body {
    set result [trim_report::summary [trim_report::samples $reversed 4]]
    list [near [dict get $result mean] 1.0 1e-9] [near [dict get $result sigma] [expr {sqrt(6764.0 / 3.0)}] 1e-9]
} -result {1 1}

test trim-report-2.1 {the worst untrimmed offset is the negative -60 mV, not the larger +56 mV} -body {
    set result [trim_report::summary [trim_report::samples $forward 4]]
    list [dict get $result worst_raw index] [dict get $result worst_raw raw]
} -result {1 -60.0}

test trim-report-2.2 {worst picks follow their samples in the first order} -body {
    set result [trim_report::summary [trim_report::samples $forward 4]]
    set held [dict get $result worst_held held_reading]
    list [dict get $result worst_trimmed index] [dict get $result worst_trimmed trimmed] \
        [dict get $result worst_held index] [dict get $held number] [dict get $held offset] \
        [dict get $held supply] [dict get $held temp]
} -result {4 1.1 3 1 -4.7 1.08 -40.0}

test trim-report-2.3 {worst picks follow their samples in the other order} -body {
    set result [trim_report::summary [trim_report::samples $reversed 4]]
    set held [dict get $result worst_held held_reading]
    list [dict get $result worst_raw index] [dict get $result worst_raw raw] \
        [dict get $result worst_trimmed index] [dict get $result worst_trimmed trimmed] \
        [dict get $result worst_held index] [dict get $held number] [dict get $held offset] \
        [dict get $held supply] [dict get $held temp]
} -result {4 -60.0 1 1.1 2 4 -4.7 1.32 85.0}

test trim-report-3.1 {codes with TRIM5 set, largest magnitude and codes in range} -body {
    set result [trim_report::summary [trim_report::samples $forward 4]]
    list [dict get $result signed] [dict get $result largest_magnitude] \
        [dict get $result largest_sample index] [dict get $result in_range]
} -result {1 31 2 3}

test trim-report-3.2 {the largest magnitude in the other order} -body {
    set result [trim_report::summary [trim_report::samples $reversed 4]]
    list [dict get $result largest_magnitude] [dict get $result largest_sample index]
} -result {31 3}

test trim-report-4.1 {a missing run folder fails} -body {
    trim_report::samples [file join $cases no_such_runs] 4
} -returnCodes error -match glob -result {run folder not found:*}

test trim-report-4.2 {fewer samples than expected fail} -body {
    trim_report::samples $forward 5
} -returnCodes error -match glob -result {*holds 4 of 5 samples, missing 5}

test trim-report-4.3 {a missing sample fails} -setup {
    set folder [brokenRuns trim_missing_sample {}]
    file delete -force [file join $folder tt_sample_3]
} -body {
    trim_report::samples $folder 4
} -cleanup {
    removeDirectory trim_missing_sample
} -returnCodes error -match glob -result {*holds 3 of 4 samples, missing 3}

test trim-report-4.4 {more samples than expected fail} -body {
    trim_report::samples $forward 3
} -returnCodes error -match glob -result {*holds samples 4 beyond the expected 3}

test trim-report-4.5 {a sample without its log fails} -setup {
    set folder [brokenRuns trim_missing_log {}]
    file delete [file join $folder tt_sample_3 command.log]
} -body {
    trim_report::samples $folder 4
} -cleanup {
    removeDirectory trim_missing_log
} -returnCodes error -match glob -result {log of sample 3 not found:*}

set index 0
foreach {log pattern} {
    missing_figure.log  {sample 3: figure offset_trimmed_mv is missing}
    garbled.log         {sample 3: figure offset_raw_mv is not a finite number: "offset_raw_mv = 4,0000"}
    nan.log             {sample 3: figure offset_held_mv is not a finite number: "offset_held_mv = nan"}
    bench_error.log     {sample 3 reported an error: trim bench: held reading ran at 27.0 C*}
    held_mismatch.log   {sample 3: offset_held_mv of 3.9000 mV is not the largest held reading of -4.7000 mV}
} {
    incr index
    test trim-report-5.$index "[file rootname $log] in sample 3 fails" -setup {
        set folder [brokenRuns trim_broken_$index $log]
    } -body {
        trim_report::samples $folder 4
    } -cleanup {
        removeDirectory trim_broken_$index
    } -returnCodes error -match glob -result $pattern
}

test trim-report-6.1 {the record names both commands and lists every sample} -setup {
    set folder [makeDirectory trim_record]
    set path [file join $folder record.md]
} -body {
    trim_report::record $forward $path "make trim" 4 "tclsh scripts/trim_report.tcl record RUNS"
    set text [readFile $path]
    list [regexp {`make trim` left in} $text] [regexp {written by `tclsh scripts/trim_report.tcl record RUNS`} $text] \
        [regexp {\| untrimmed offset sigma \(mV\) \| 47\.48 \| \|} $text] \
        [regexp {\| worst untrimmed offset \(mV\) \| -60\.00 \| 1 \|} $text] \
        [regexp {\| worst held offset \(mV\) \| -4\.70 at 1\.08 V and -40 C \| 3 \|} $text] \
        [regexp {\| codes in range \| 3 of 4 \| \|} $text] \
        [regexp {\| 2 \| 56\.00 \| 31 \| 0\.82 \| -1\.90 \|} $text] \
        [regexp -all {(?n)^\| [1-4] \| } $text]
} -cleanup {
    removeDirectory trim_record
} -result {1 1 1 1 1 1 1 4}

test trim-report-7.1 {the table command writes one row per sample under the plot header} -setup {
    set folder [makeDirectory trim_table]
    set path [file join $folder trim.data]
} -body {
    set output [exec tclsh [file join $root scripts trim_report.tcl] table $forward $path 4]
    list [string match "*wrote $path*" $output] [readFile $path]
} -cleanup {
    removeDirectory trim_table
} -result [list 1 "sample raw_mv trimmed_mv held_mv code
1 -60.0000 0.9000 -2.4000 53
2 56.0000 0.8200 -1.9000 31
3 4.0000 1.0000 -4.7000 1
4 4.0000 1.1000 2.1000 1
"]

test trim-report-7.2 {the record command exits non-zero on a broken sample and writes nothing} -setup {
    set folder [brokenRuns trim_command_broken nan.log]
    set path [file join $folder record.md]
} -body {
    list [catch {exec tclsh [file join $root scripts trim_report.tcl] record $folder $path "make trim" 4} message] \
        [string match "*sample 3: figure offset_held_mv is not a finite number*" $message] [file exists $path]
} -cleanup {
    removeDirectory trim_command_broken
} -result {1 1 0}

test trim-report-7.3 {the table command expects 20 samples unless told} -setup {
    set folder [makeDirectory trim_default_count]
    set path [file join $folder trim.data]
} -body {
    list [catch {exec tclsh [file join $root scripts trim_report.tcl] table $forward $path} message] \
        [string match "*holds 4 of 20 samples, missing 5, 6,*" $message] [file exists $path]
} -cleanup {
    removeDirectory trim_default_count
} -result {1 1 0}

cleanupTests
