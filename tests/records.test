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

puts "records.test: noise record"

set noiseCase [file join $here cases noise_record]

test records-3.1 {a 36 percent rppd share takes 15 nV/rtHz to 12} -body {
    format %.2f [records::without_share 15.0 36.0]
} -result 12.00

test records-3.2 {a share outside 0 to 100 percent is refused} -body {
    records::without_share 15.0 100.0
} -returnCodes error -match glob -result {rppd share of 100.0 % lies outside*}

test records-3.3 {1 uV running against 100 mV held lies 100 dB below} -body {
    list [format %.1f [records::below_db 100.0 1.0]] [catch {records::below_db 100.0 0.0}]
} -result {100.0 1}

test records-3.4 {a running tone still falling from the first window gives a lower bound} -body {
    list [records::injection_below 100.0 1.1 1.0] [records::injection_below 100.0 3.0 1.0]
} -result {100.0 {at least 100.0}}

test records-3.5 {the view is read from every closing line of signoff sim} -body {
    set schematic "Not a sign-off. Schematic of gm_core; runs in x"
    set configured "Not a sign-off. Configured netlists; runs in y"
    list [records::netlists [list $schematic $schematic]] [records::netlists [list $configured]] \
        [catch {records::netlists [list $schematic $configured]}] \
        [records::netlists [records::closings [file join $noiseCase sweep.log]]]
} -result {schematic extracted 1 schematic}

test records-3.6 {the noise record gives the held noise without rppd and the running injection} -body {
    lassign [records::noise [list [file join $noiseCase held] [file join $noiseCase injection]] {tt fast} {10p 10n} \
        [records::closings [file join $noiseCase sweep.log]] "make x: sim a; sim b" \
        [records::view [file join $noiseCase sweep.log]]] text problems
    set lines [split $text \n]
    list [lsearch -inline $lines {| tt | 10p *}] [lsearch -inline $lines {| tt | 3.00 *}] \
        [lsearch -inline $lines {| tt | 2.00 *}] [regexp {leaves' schematics} $text]
} -result {{| tt | 10p | 15.00 | 36.0 | 3.50 | 12.00 |} {| tt | 3.00 | 0.00 |} {| tt | 2.00 | 12.000 | 12.000 | 100.00 | 1.1 | 1 | 100.0 |} 1}

test records-3.7 {a missing run and one that ngspice voided show as such, never as numbers} -body {
    lassign [records::noise [list [file join $noiseCase held] [file join $noiseCase injection]] {tt fast} {10p 10n} \
        [records::closings [file join $noiseCase sweep.log]] "make x: sim a; sim b" \
        [records::view [file join $noiseCase sweep.log]]] text problems
    set lines [split $text \n]
    list [lsearch -inline $lines {| fast | 10n *}] [lsearch -inline $lines {| fast | no value *}] \
        [lsearch -inline $lines {| fast | failed *}] [llength $problems] [regexp {## Runs that gave no value} $text]
} -result {{| fast | 10n | not run | not run | not run | no value |} {| fast | no value | no value |} {| fast | failed | failed | failed | failed | failed | failed | no value |} 2 1}

test records-3.8 {the noise record is written, and its command fails, when a run gave no value} -body {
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
