# Application record tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts records.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Write one run folder of a bench with its log
proc write_run {folder bench name log text} {
    set path [file join $folder spec $bench $name]
    file mkdir $path
    set channel [open [file join $path $log] w]
    puts $channel $text
    close $channel
}

puts "records.test: arithmetic"

test records-1.1 {100 mV of differential peak into 100 Ohm is -13.0 dBm} -body {
    format %.2f [records::pin_dbm 100.0]
} -result -13.01

test records-1.2 {the compression point is interpolated where the gain has fallen 1 dB} -body {
    near [records::compression_point {-30 -20 -10 -5} {15.0 14.9 14.5 13.5}] -7.5 1e-9
} -result 1

test records-1.3 {a sweep that never falls 1 dB is refused} -body {
    records::compression_point {-30 -20 -10} {15.0 14.9 14.5}
} -returnCodes error -match glob -result {the gain falls by only 0.50 dB*}

puts "records.test: runs"

test records-2.1 {runs are keyed by corner, parameters and sample, 50 and 50.0 alike} -body {
    set folder [makeDirectory runs_keys]
    write_run $folder trim tt_driver_50.0_reread_1.0_sample_2 command.log "trim_code = 7"
    write_run $folder trim tt_driver_200.0_reread_1.0_sample_2 command.log "trim_code = 9"
    set runs [records::runs $folder trim]
    set chosen [records::select $runs tt {driver 50} 2]
    list [llength $runs] [llength $chosen] [records::value [lindex $chosen 0] trim_code] \
        [llength [records::select $runs tt {driver 50} 1]]
} -result {2 1 7.0 0}

test records-2.2 {a bench with no runs is refused} -body {
    records::runs [makeDirectory runs_empty] startup
} -returnCodes error -match glob -result {no run of startup under*}

test records-2.3 {a start-up record names a run with no figure and reports it} -body {
    set folder [makeDirectory runs_startup]
    foreach corner {tt slow} {
        write_run $folder startup ${corner}_couple_10p post.log [join [list settle_us=2.1 \
            if_cm_settle_us=1.5 vb_settle_us=1.6 dacref_settle_us=2.1 if_cm_final_v=0.66 \
            vb_final_v=0.44 dacref_final_v=0.6] \n]
    }
    write_run $folder startup fast_couple_10p post.log "startup: if_cm moves by 9.0 mV"
    lassign [records::startup [list $folder] {tt slow fast} {10p} "make x: sim" [list "Not a sign-off. Configured netlists" abc1234]] text problems
    list [llength $problems] [lsearch -inline [split $text \n] {| 10p |*}] [regexp {## Runs that gave no value} $text]
} -result {7 {| 10p | 2.10 | 2.10 | no value |} 1}

test records-2.4 {a sweep log that does not name its revision is refused} -body {
    set path [makeFile "== signoff sim x\nNot a sign-off. Configured netlists; runs in y" sweep.log]
    records::view $path
} -returnCodes error -match glob -result {*does not name the revision*}

test records-2.5 {the revision and signoff's closing line are read from a sweep log} -body {
    set path [makeFile "== revision abc1234\n== signoff sim x\nNot a sign-off. Configured netlists; runs in y\n" swept.log]
    records::view $path
} -result {{Not a sign-off. Configured netlists; runs in y} abc1234}

test records-2.6 {a two-tone range record takes each level's figures and the slope} -body {
    set folder [makeDirectory runs_twotone]
    set figures {}
    foreach name {low high} value {-2.0 -3.7} {
        foreach key {pin_dbm gain_db im_low_dbc im_high_dbc} {
            lappend figures "${name}_$key = 1.0"
        }
        lappend figures "${name}_iip3_dbm = $value"
    }
    write_run $folder twotone fast_high_-15.0_low_-20.0 post.log [join [list {*}$figures "im3_slope = 3.4"] \n]
    lassign [records::twotone_range $folder fast {-20 -15} "make x: sim" {{Not a sign-off.} abc1234}] text problems
    list $problems [lsearch -inline [split $text \n] {| fast | high *}] [lsearch -inline [split $text \n] {| fast | 3.40 |}]
} -result {{} {| fast | high | 1.00 | 1.00 | 1.00 | 1.00 | -3.70 |} {| fast | 3.40 |}}

test records-3.1 {a power-down record reads the running runs to their last mark and the held runs to 100 us} -body {
    set running [makeDirectory runs_power_running]
    set held [makeDirectory runs_power_held]
    write_run $running power_down tt_after_10u_loose_1.0 run.log [join {current_1us_na=32.0 \
        current_2us_na=16.0 current_5us_na=7.0 current_10us_na=4.5 running_current_ua=475.0 if_cm_v=1.12} \n]
    write_run $held power_down tt_after_100u_held_1.0_loose_1.0 run.log [join {current_1us_na=31.0 \
        current_2us_na=16.1 current_5us_na=7.4 current_10us_na=4.6 current_20us_na=3.2 \
        current_50us_na=2.3 current_100us_na=2.0 running_current_ua=258.0 if_cm_v=1.18} \n]
    lassign [records::power_down [list $running $held] tt {1 2 5 10 20 50 100} "make x: sim" {{Not a sign-off.} abc1234}] text problems
    set lines [split $text \n]
    list $problems [lsearch -inline $lines {| tt | 10 |*}] [lsearch -inline $lines {| tt | 100 |*}] \
        [lsearch -inline $lines {| tt | 475.0 |*}]
} -result {{} {| tt | 10 | 4.5 | 4.6 |} {| tt | 100 | not run | 2.0 |} {| tt | 475.0 | 1.120 | 1.180 |}}

test records-3.2 {a held run that stopped early is named, not read as zero} -body {
    set running [makeDirectory runs_power_running_2]
    set held [makeDirectory runs_power_held_2]
    write_run $running power_down fast_after_10u_loose_1.0 run.log [join {current_1us_na=140.0 \
        current_2us_na=80.0 current_5us_na=40.0 current_10us_na=20.0 running_current_ua=527.0 if_cm_v=1.28} \n]
    write_run $held power_down fast_after_100u_held_1.0_loose_1.0 run.log "Error: timestep too small"
    lassign [records::power_down [list $running $held] fast {1 100} "make x: sim" {{Not a sign-off.} abc1234}] text problems
    list [llength $problems] [lsearch -inline [split $text \n] {| fast | 100 |*}]
} -result {3 {| fast | 100 | not run | no value |}}

test records-3.3 {running runs that read to different marks are refused} -body {
    set running [makeDirectory runs_power_mixed]
    write_run $running power_down tt_after_10u_loose_1.0 run.log "current_1us_na=1.0"
    write_run $running power_down slow_after_5u_loose_1.0 run.log "current_1us_na=1.0"
    records::power_down [list $running $running] {tt slow} {1} "make x: sim" {{Not a sign-off.} abc1234}
} -returnCodes error -match glob -result {power-down runs with after 10u, 5u*}
puts "records.test: noise record"

set noiseCase [file join $here cases noise_record]

test records-4.1 {a 36 percent rppd share takes 15 nV/rtHz to 12} -body {
    format %.2f [records::without_share 15.0 36.0]
} -result 12.00

test records-4.2 {a share outside 0 to 100 percent is refused} -body {
    records::without_share 15.0 100.0
} -returnCodes error -match glob -result {rppd share of 100.0 % lies outside*}

test records-4.3 {1 uV running against 100 mV held lies 100 dB below} -body {
    list [format %.1f [records::below_db 100.0 1.0]] [catch {records::below_db 100.0 0.0}]
} -result {100.0 1}

test records-4.4 {a running tone still falling from the first window gives a lower bound} -body {
    list [records::injection_below 100.0 1.1 1.0] [records::injection_below 100.0 3.0 1.0]
} -result {100.0 {at least 100.0}}

test records-4.5 {the view is read from every closing line of signoff sim} -body {
    set schematic "Not a sign-off. Schematic of gm_core; runs in x"
    set configured "Not a sign-off. Configured netlists; runs in y"
    list [records::netlists [list $schematic $schematic]] [records::netlists [list $configured]] \
        [catch {records::netlists [list $schematic $configured]}] \
        [records::netlists [records::closings [file join $noiseCase sweep.log]]]
} -result {schematic extracted 1 schematic}

test records-4.6 {the noise record gives the held noise without rppd and the running injection} -body {
    lassign [records::noise [list [file join $noiseCase held] [file join $noiseCase injection]] {tt fast} {10p 10n} \
        [records::closings [file join $noiseCase sweep.log]] "make x: sim a; sim b" \
        [records::view [file join $noiseCase sweep.log]]] text problems
    set lines [split $text \n]
    list [lsearch -inline $lines {| tt | 10p *}] [lsearch -inline $lines {| tt | 3.00 *}] \
        [lsearch -inline $lines {| tt | 2.00 *}] [regexp {leaves' schematics} $text]
} -result {{| tt | 10p | 15.00 | 36.0 | 3.50 | 12.00 |} {| tt | 3.00 | 0.00 |} {| tt | 2.00 | 12.000 | 12.000 | 100.00 | 1.1 | 1 | 100.0 |} 1}

test records-4.7 {a missing run and one that ngspice voided show as such, never as numbers} -body {
    lassign [records::noise [list [file join $noiseCase held] [file join $noiseCase injection]] {tt fast} {10p 10n} \
        [records::closings [file join $noiseCase sweep.log]] "make x: sim a; sim b" \
        [records::view [file join $noiseCase sweep.log]]] text problems
    set lines [split $text \n]
    list [lsearch -inline $lines {| fast | 10n *}] [lsearch -inline $lines {| fast | no value *}] \
        [lsearch -inline $lines {| fast | failed *}] [llength $problems] [regexp {## Runs that gave no value} $text]
} -result {{| fast | 10n | not run | not run | not run | no value |} {| fast | no value | no value |} {| fast | failed | failed | failed | failed | failed | failed | no value |} 2 1}

test records-4.8 {the noise record is written, and its command fails, when a run gave no value} -body {
    set out [file join [temporaryDirectory] noise.md]
    set code [catch {exec tclsh [file join $root scripts records.tcl] noise $out "make x: sim a; sim b" \
        [file join $noiseCase sweep.log] "[file join $noiseCase held] [file join $noiseCase injection]" tt,fast 10p,10n} message]
    set channel [open $out]
    set text [read $channel]
    close $channel
    list $code [regexp {^# Noise with the recommended coupling} $text] [regexp {at revision abc1234} $text]
} -cleanup {
    file delete $out
} -result {1 1 1}

cleanupTests
