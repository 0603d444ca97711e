# Two-tone intermodulation

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval twotone {
    namespace export dbm level slope corner record
    variable corners {tt slow fast}
    variable levels {low high}
}

# Convert a differential tone amplitude to dBm into 100 Ohm
proc twotone::dbm {amplitude} {
    set amplitude [wave::Number $amplitude "tone amplitude"]
    if {$amplitude <= 0.0} {
        error "tone amplitude must be positive, got $amplitude" {} [list TWOTONE AMPLITUDE]
    }
    return [expr {10.0 * log10($amplitude * $amplitude / 200.0 / 1e-3)}]
}

# Find the RF and IF frequencies of both tones and both IM3 products
proc twotone::Plan {setup} {
    foreach name {flo frf spacing t0 t1} {
        if {![dict exists $setup $name]} {
            error "setup has no $name" {} [list TWOTONE SETUP]
        }
        set $name [wave::Number [dict get $setup $name] "setup $name"]
    }
    if {$spacing <= 0.0} {
        error "tone spacing must be positive, got $spacing" {} [list TWOTONE SETUP]
    }
    set if1 [expr {$frf - $flo}]
    set if2 [expr {$if1 + $spacing}]
    set imLow [expr {2.0 * $if1 - $if2}]
    if {$imLow <= 0.0} {
        error "lower IM3 product falls at $imLow Hz, the tones are too far apart for the IF" \
            {} [list TWOTONE SETUP]
    }
    return [dict create rf1 $frf rf2 [expr {$frf + $spacing}] if1 $if1 if2 $if2 \
        im_low $imLow im_high [expr {2.0 * $if2 - $if1}] t0 $t0 t1 $t1]
}

# Measure one level from a table of time, rfd and ifd
proc twotone::level {table setup} {
    set plan [Plan $setup]
    dict with plan {}
    foreach name {time rfd ifd} {
        if {![dict exists $table $name]} {
            error "waveform table has no $name column" {} [list TWOTONE TABLE]
        }
    }
    set times [dict get $table time]
    set rf [dict get $table rfd]
    set if [dict get $table ifd]

    # Take each tone over the whole window
    set amplitudes [dict create]
    foreach {name values freq} [list pin1 $rf $rf1 pin2 $rf $rf2 out1 $if $if1 out2 $if $if2 \
            im_low $if $im_low im_high $if $im_high] {
        dict set amplitudes $name [lindex [wave::tone $times $values $freq $t0 $t1] 0]
    }
    dict with amplitudes {}

    # Refer each side's IM3 to the mean tone level
    set pinDbm [expr {0.5 * ([dbm $pin1] + [dbm $pin2])}]
    set fundamental [expr {0.5 * ([wave::db $out1] + [wave::db $out2])}]
    set result [dict create pin1_mv [expr {1e3 * $pin1}] pin2_mv [expr {1e3 * $pin2}] \
        out1_mv [expr {1e3 * $out1}] out2_mv [expr {1e3 * $out2}] \
        im_low_mv [expr {1e3 * $im_low}] im_high_mv [expr {1e3 * $im_high}] \
        pin_dbm $pinDbm fundamental_dbv $fundamental \
        gain_db [expr {[wave::db [expr {($out1 + $out2) / ($pin1 + $pin2)}]]}]]
    foreach side {low high} {
        set im [wave::db [set im_$side]]
        dict set result im_${side}_dbv $im
        dict set result im_${side}_dbc [expr {$im - $fundamental}]
        dict set result iip3_${side}_dbm [expr {$pinDbm + 0.5 * ($fundamental - $im)}]
    }

    # Keep the worse side
    dict set result iip3_dbm [expr {min([dict get $result iip3_low_dbm], [dict get $result iip3_high_dbm])}]
    return $result
}

# IM3 slope of each side between two levels, and the one furthest from 3
proc twotone::slope {lower upper} {
    if {[dict get $upper pin_dbm] < [dict get $lower pin_dbm]} {
        lassign [list $upper $lower] lower upper
    }
    set step [expr {[dict get $upper pin_dbm] - [dict get $lower pin_dbm]}]
    if {$step < 1.0} {
        error [format "levels %.2f and %.2f dBm are not at least 1 dB apart" \
            [dict get $lower pin_dbm] [dict get $upper pin_dbm]] {} [list TWOTONE SLOPE]
    }
    set result [dict create step_db $step \
        fundamental [expr {([dict get $upper fundamental_dbv] - [dict get $lower fundamental_dbv]) / $step}]]
    set worst {}
    foreach side {low high} {
        set value [expr {([dict get $upper im_${side}_dbv] - [dict get $lower im_${side}_dbv]) / $step}]
        dict set result $side $value
        if {$worst eq "" || abs($value - 3.0) > abs($worst - 3.0)} {
            set worst $value
        }
    }
    dict set result worst $worst
    return $result
}

# Combine both levels of one corner, keeping the lower IIP3
proc twotone::corner {lower upper} {
    if {[dict get $upper pin_dbm] < [dict get $lower pin_dbm]} {
        lassign [list $upper $lower] lower upper
    }
    set slopes [slope $lower $upper]
    return [dict create low $lower high $upper slope $slopes \
        iip3_dbm [expr {min([dict get $lower iip3_dbm], [dict get $upper iip3_dbm])}]]
}

# Analyse one run folder
proc twotone::folder {path} {
    set setup [wave::read_setup [file join $path twotone.setup] {flo frf spacing t0 t1 low high}]
    set results {}
    foreach name {low high} {
        lappend results [level [wave::read_table [file join $path twotone_$name.data]] $setup]
    }
    return [dict replace [corner {*}$results] setup $setup]
}

# Find the first ngspice error in a run log
proc twotone::LogError {path} {
    if {[catch {open $path r} channel]} {
        return {}
    }
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match -nocase *error* $line]} {
            return [string trim $line]
        }
    }
    return {}
}

# Print a corner's figures as name = value lines
proc twotone::figures {result} {
    set lines {}
    foreach name {low high} {
        set level [dict get $result $name]
        foreach key {pin_dbm gain_db im_low_dbc im_high_dbc iip3_dbm} {
            lappend lines [format "%s_%s = %.3f" $name $key [dict get $level $key]]
        }
    }
    lappend lines [format "im3_slope = %.3f" [dict get $result slope worst]]
    lappend lines [format "iip3_dbm = %.3f" [dict get $result iip3_dbm]]
    return [join $lines \n]
}

# Read the model bench's figures at one corner
proc twotone::model_figures {folder corner} {
    set text [wave::run_text $folder model $corner]
    set figures [dict create]
    foreach name {iip3_dbm im3_slope gain_db transistor_gain_db gain_error_db} {
        dict set figures $name [wave::figure $text $name]
    }
    return $figures
}

# Write the record of every corner, failures included
# The model must lie within 1 dB of the transistors at tt. The other corners are reported only.
proc twotone::record {folder modelFolder path command} {
    variable corners
    set rows {}
    set levelRows {}
    set modelRows {}
    set failures {}
    set missed 0
    set transistorIip3s [dict create]
    foreach corner $corners {
        set runFolder [file join $folder spec twotone $corner]
        if {[catch {folder $runFolder} result]} {
            lappend rows [format "| %s | failed | | | |" $corner]
            set failure [format "%s: %s" $corner [string map {\n " "} $result]]
            set logError [LogError [file join $runFolder run.log]]
            if {$logError ne ""} {
                append failure ". The run log says: $logError"
            }
            lappend failures $failure
            puts "failed $failure"
            continue
        }
        if {![info exists plan]} {
            set plan [Plan [dict get $result setup]]
            set setup [dict get $result setup]
        }
        dict set transistorIip3s $corner [format %.2f [dict get $result iip3_dbm]]
        set slopes [dict get $result slope]
        puts [format "%s: IIP3 %.2f dBm, IM3 slope %.2f" $corner [dict get $result iip3_dbm] [dict get $slopes worst]]
        lappend rows [format "| %s | %.2f | %.2f | %.2f | %.2f |" $corner [dict get $result iip3_dbm] \
            [dict get $slopes low] [dict get $slopes high] [dict get $slopes fundamental]]
        foreach name {low high} {
            set level [dict get $result $name]
            lappend levelRows [format "| %s | %s | %.2f | %.2f | %.2f | %.3f | %.3f | %.1f | %.1f | %.2f | %.2f |" \
                $corner $name [dict get $level pin_dbm] [dict get $level gain_db] \
                [expr {0.5 * ([dict get $level out1_mv] + [dict get $level out2_mv])}] \
                [dict get $level im_low_mv] [dict get $level im_high_mv] \
                [dict get $level im_low_dbc] [dict get $level im_high_dbc] \
                [dict get $level iip3_low_dbm] [dict get $level iip3_high_dbm]]
        }
    }

    # Set the model beside the transistors
    foreach corner $corners {
        set transistorIip3 [expr {[dict exists $transistorIip3s $corner] ? [dict get $transistorIip3s $corner] : ""}]
        if {[catch {model_figures $modelFolder $corner} model]} {
            lappend modelRows [format "| %s | %s | failed | | | |" $corner \
                [expr {$transistorIip3 eq "" ? "failed" : $transistorIip3}]]
            lappend failures [format "%s, model: %s" $corner [string map {\n " "} $model]]
            puts "failed model at $corner: $model"
            if {$corner eq "tt"} {
                set missed 1
            }
            continue
        }
        set modelIip3 [dict get $model iip3_dbm]
        if {$transistorIip3 eq ""} {
            set difference ""
            set verdict "no transistor run"
            if {$corner eq "tt"} {
                set missed 1
            }
        } else {
            set difference [format %.2f [expr {$modelIip3 - $transistorIip3}]]
            set within [expr {abs($difference) <= 1.0}]
            if {$corner eq "tt"} {
                set verdict [expr {$within ? "met" : "missed"}]
                set missed [expr {!$within}]
            } else {
                set verdict [expr {$within ? "within 1 dB" : "outside 1 dB"}]
            }
        }
        puts [format "%s: model IIP3 %.2f dBm, %s" $corner $modelIip3 $verdict]
        lappend modelRows [format "| %s | %s | %.2f | %s | %s | %.3f |" $corner \
            [expr {$transistorIip3 eq "" ? "failed" : $transistorIip3}] $modelIip3 $difference $verdict \
            [dict get $model gain_error_db]]
    }

    set revision unknown
    catch {set revision [string trim [exec git rev-parse --short HEAD]]}
    set state ""
    catch {
        if {[string trim [exec git status --porcelain -- circuits benches]] ne ""} {
            set state ", with uncommitted changes to circuits or benches"
        }
    }

    set text "# Transistor two-tone record

This record is written by `$command` from the schematic view of every cell at revision $revision$state.
It runs `signoff sim records/twotone.toml twotone --corner [join $corners ,] -j 3 --out $folder`,
which simulates the whole macro at each corner in its own ngspice process, and
`signoff sim records/twotone.toml model --corner [join $corners ,] -j 3 --out $modelFolder`, which fits the
Verilog-A model from block runs at the same corner and runs the same two-tone deck on it. It then analyses
the saved waveforms and the model bench's figures.
"
    if {[info exists plan]} {
        dict with plan {}
        append text [format "Tones at %.1f and %.1f MHz RF with the LO at %.1f MHz put the IF tones at %.1f and %.1f MHz\
and the lower and upper IM3 products at %.1f and %.1f MHz. Each level is measured over %.3g us after %.3g ns of settling,\
which holds whole periods of the LO, both RF tones and every IF product. The two levels are set at %.0f and\
%.0f dBm per tone at the source.\n" [expr {$rf1 / 1e6}] [expr {$rf2 / 1e6}] [expr {[dict get $setup flo] / 1e6}] \
            [expr {$if1 / 1e6}] [expr {$if2 / 1e6}] [expr {$im_low / 1e6}] [expr {$im_high / 1e6}] \
            [expr {($t1 - $t0) * 1e6}] [expr {$t0 * 1e9}] [dict get $setup low] [dict get $setup high]]
    }
    append text "Amplitudes are differential peak values. Input power is per tone, from the differential pin voltage into 100 Ohm (P = V_peak^2 / 200).
The IIP3 of a corner is the lower of its two levels and its two IM3 sides. The specification's IIP3 limit
of -4 dBm is held by the model, which must lie within 1 dB of these runs at tt. Slow and fast are
compared too, and a difference over 1 dB there is reported, not judged.

## Model against transistors

| Corner | Transistor IIP3 (dBm) | Model IIP3 (dBm) | Difference (dB) | Check | Model gain error (dB) |
|---|---|---|---|---|---|
[join $modelRows \n]

## Transistor IIP3

| Corner | IIP3 (dBm) | Lower IM3 slope | Upper IM3 slope | Fundamental slope |
|---|---|---|---|---|
[join $rows \n]

## Levels

| Corner | Level | Pin power per tone (dBm) | Gain (dB) | Fundamental (mV) | Lower IM3 (mV) | Upper IM3 (mV) | Lower IM3 (dBc) | Upper IM3 (dBc) | IIP3, lower (dBm) | IIP3, upper (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
[join $levelRows \n]
"
    if {[llength $failures]} {
        append text "\n## Failures\n\n"
        foreach failure $failures {
            append text "- $failure\n"
        }
    }

    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [expr {[llength $failures] + $missed}]
}

# Run as the bench's post script or as the record writer
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        post {
            set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
            puts [twotone::figures [twotone::folder $folder]]
        }
        record {
            if {[llength $argv] != 5} {
                puts stderr "usage: twotone.tcl record TRANSISTOR_FOLDER MODEL_FOLDER RECORD COMMAND"
                exit 2
            }
            lassign $argv -> folder modelFolder path command
            set failed [twotone::record $folder $modelFolder $path $command]
            puts "wrote $path, $failed failure(s) or missed check(s)"
            exit [expr {$failed > 0}]
        }
        default {
            puts stderr "usage: twotone.tcl post | record TRANSISTOR_FOLDER MODEL_FOLDER RECORD COMMAND"
            exit 2
        }
    }
}
