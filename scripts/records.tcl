# Application records from swept sign-off runs

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval records {
    namespace export runs value
    variable pi [expr {acos(-1.0)}]
}

# Read every run of one bench under signoff sim folders, keyed by corner, parameters and sample
proc records::runs {folders bench} {
    set runs {}
    set found {}
    foreach folder $folders {
        lappend found {*}[lsort -dictionary [glob -nocomplain -types d [file join $folder spec $bench *]]]
    }
    if {![llength $found]} {
        error "no run of $bench under [join $folders {, }]" {} [list RECORDS RUNS]
    }
    foreach path $found {
        set fields [split [file tail $path] _]
        set corner [lindex $fields 0]
        set parameters [dict create]
        set sample 0
        foreach {name text} [lrange $fields 1 end] {
            if {$name eq "sample"} {
                set sample $text
            } else {
                dict set parameters $name $text
            }
        }
        set text {}
        foreach log {run.log post.log command.log} {
            if {[file isfile [file join $path $log]]} {
                append text [wave::Text [file join $path $log] log RECORDS] \n
            }
        }
        lappend runs [dict create name [file tail $path] corner $corner parameters $parameters \
            sample $sample text $text]
    }
    return $runs
}

# Spell a parameter value as signoff may, 50 and 50.0 alike
proc records::Same {value} {
    return [expr {[string is double -strict $value] ? [format %g $value] : $value}]
}

# The runs that match a corner, parameter values and a sample
proc records::select {runs corner parameters {sample 0}} {
    set chosen {}
    foreach run $runs {
        if {[dict get $run corner] ne $corner || [dict get $run sample] != $sample} {
            continue
        }
        set match 1
        dict for {name value} $parameters {
            if {![dict exists $run parameters $name]
                    || [Same [dict get $run parameters $name]] ne [Same $value]} {
                set match 0
            }
        }
        if {$match} {
            lappend chosen $run
        }
    }
    return $chosen
}

# One figure of one run, or an error naming the run
proc records::value {run name} {
    if {[catch {wave::figure [dict get $run text] $name} value]} {
        error "[dict get $run name]: $value" {} [list RECORDS VALUE]
    }
    return $value
}

# One figure of the single run that matches, noting a gap in problems
proc records::cell {runs corner parameters name format problemsVar {sample 0}} {
    upvar 1 $problemsVar problems
    set chosen [select $runs $corner $parameters $sample]
    if {[llength $chosen] != 1} {
        lappend problems "$corner [join $parameters { }] sample $sample: [llength $chosen] runs match"
        return "no value"
    }
    if {[catch {value [lindex $chosen 0] $name} value]} {
        lappend problems $value
        return "no value"
    }
    return [format $format $value]
}

# Pin power in dBm of a differential peak voltage into 100 Ohm
proc records::pin_dbm {millivolts} {
    set volts [expr {1e-3 * [wave::Number $millivolts "pin amplitude"]}]
    return [expr {10.0 * log10($volts * $volts / 200.0 / 1e-3)}]
}

# Input power where the gain has fallen by one dB from the first level's
proc records::compression_point {powers gains} {
    set reference [lindex $gains 0]
    set previousPower {}
    foreach power $powers gain $gains {
        set drop [expr {$reference - $gain}]
        if {$drop >= 1.0} {
            return [expr {$previousPower + ($power - $previousPower) * (1.0 - $previousDrop) / ($drop - $previousDrop)}]
        }
        set previousPower $power
        set previousDrop $drop
    }
    error "the gain falls by only [format %.2f $drop] dB over the sweep" {} [list RECORDS COMPRESSION]
}

# Heading of a record, with its command and the view that signoff reported
# The command is the make target, a colon and the commands it ran, separated by semicolons
proc records::Head {title command view text} {
    set colon [string first : $command]
    set target [string range $command 0 $colon-1]
    set commands [split [string range $command $colon+1 end] \;]
    set revision [lindex $view 1]
    return [list "# $title" "" "This record is written by `$target` at revision $revision, which ran" "" \
        {*}[lmap line $commands {string cat "    " [string trim $line]}] "" \
        "signoff reported: \"[lindex $view 0]\"" "" {*}$text]
}

# The closing line of a signoff sim log, which names the netlists it simulated, and the
# revision that the make target wrote into the log before the runs
proc records::view {path} {
    set text [wave::Text $path "sweep log" RECORDS]
    set found [lindex [Closings $text] end]
    set revision {}
    foreach line [split $text \n] {
        regexp {^== revision (.+)$} [string trim $line] -> revision
    }
    if {$found eq ""} {
        error "$path has no closing line of signoff sim" {} [list RECORDS VIEW]
    }
    if {$revision eq ""} {
        error "$path does not name the revision of its runs" {} [list RECORDS VIEW]
    }
    return [list $found $revision]
}

proc records::Problems {problems} {
    if {![llength $problems]} {
        return {}
    }
    return [list "" "## Runs that gave no value" "" {*}[lmap problem [lsort -unique $problems] {
        string cat "- " [string map {\n { }} $problem]
    }]]
}

# Start-up against the RF coupling, from one or more sweep folders
proc records::startup {folders corners couplings command view} {
    set runs [runs $folders startup]
    set problems {}
    set lines [Head "Start-up against the RF coupling" $command $view [list \
        "The supply ramps from 0 V to VDD in 1 us with the LO running and IREF from a source that\
        cannot lift its pin above VDD. Each RF pin is coupled through the capacitor below to a quiet\
        50 Ohm driver. The start-up time runs from the start of the ramp until the IF common mode,\
        VB and DACREF, read once per LO period, stay within 10 mV of their final values. Each final\
        level is the mean of those strobed samples over the last 0.2 us, so the IF common mode\
        carries the LO-rate ripple and sits a few mV above its average over whole periods."]]
    lappend lines "" "| Coupling | [join [lmap corner $corners {string cat $corner " (us)"}] { | }] |" \
        "|---|[string repeat ---| [llength $corners]]"
    foreach coupling $couplings {
        set cells [lmap corner $corners {
            cell $runs $corner [list couple $coupling] settle_us %.2f problems
        }]
        lappend lines "| $coupling | [join $cells { | }] |"
    }
    lappend lines "" "## Each level" ""
    lappend lines "| Coupling | Corner | IF common mode (us) | VB (us) | DACREF (us) | IF common mode, strobed (V) | VB (V) | DACREF (V) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach coupling $couplings {
        foreach corner $corners {
            set cells [lmap name {if_cm_settle_us vb_settle_us dacref_settle_us} {
                cell $runs $corner [list couple $coupling] $name %.2f problems
            }]
            lappend cells {*}[lmap name {if_cm_final_v vb_final_v dacref_final_v} {
                cell $runs $corner [list couple $coupling] $name %.3f problems
            }]
            lappend lines "| $coupling | $corner | [join $cells { | }] |"
        }
    }
    return [list [join [concat $lines [Problems $problems]] \n] [lsort -unique $problems]]
}

# Conversion gain against the RF level, and the 1 dB compression point of each corner
proc records::compression {folder corners levels command view} {
    set runs [runs $folder conv]
    set problems {}
    set lines [Head "Input compression" $command $view [list \
        "The conversion bench runs at each corner with the RF source amplitude below, per 50 Ohm half.\
        Pin power is the differential pin voltage's fundamental into 100 Ohm, and gain refers to the\
        pin voltage, as every gain figure of the macro does. The compression point is interpolated\
        where the gain has fallen 1 dB from that of the smallest level."]]
    lappend lines "" "## Compression points" "" "| Corner | Small-signal gain (dB) | Input 1 dB compression (dBm) |" "|---|---|---|"
    set table {}
    foreach corner $corners {
        set powers {}
        set gains {}
        foreach level $levels {
            set chosen [select $runs $corner [list arf $level]]
            if {[llength $chosen] != 1 || [catch {
                set pin [value [lindex $chosen 0] rf_pin_mv]
                set gain [value [lindex $chosen 0] gain_db]
            } message]} {
                lappend problems [expr {[llength $chosen] == 1 ? $message : "$corner arf $level: [llength $chosen] runs match"}]
                continue
            }
            lappend powers [pin_dbm $pin]
            lappend gains $gain
            lappend table [format "| %s | %s | %.2f | %.2f | %.2f | %.2f |" $corner $level $pin \
                [pin_dbm $pin] $gain [expr {$gain - [lindex $gains 0]}]]
        }
        if {[llength $gains] != [llength $levels]} {
            lappend lines "| $corner | no value | no value |"
            continue
        }
        if {[catch {compression_point $powers $gains} point]} {
            lappend problems "$corner: $point"
            lappend lines [format "| %s | %.2f | not reached |" $corner [lindex $gains 0]]
        } else {
            lappend lines [format "| %s | %.2f | %.1f |" $corner [lindex $gains 0] $point]
        }
    }
    lappend lines "" "## Levels" "" "| Corner | Source amplitude | Pin amplitude (mV) | Pin power (dBm) | Gain (dB) | Change (dB) |" \
        "|---|---|---|---|---|---|" {*}$table
    return [list [join [concat $lines [Problems $problems]] \n] [lsort -unique $problems]]
}

# Trimmed codes against the RF driver's resistance
proc records::trim_driver {folder samples drivers others command view} {
    set runs [runs $folder trim]
    set problems {}
    set lines [Head "Trim against the RF driver" $command $view [list \
        "Each mismatch sample is trimmed at tt with the resistance below behind each 10 nF coupling\
        capacitor, then its code is read again with each other driver. The LO feedthrough at the\
        gates mixes to DC through the sample's mismatch, so the offset depends on what drives the\
        pins. Offsets are in mV."]]
    lappend lines "" "| Sample | Trimmed with (Ohm) | Code | Untrimmed | Trimmed | [join [lmap other $others {string cat "Read with $other Ohm"}] { | }] |" \
        "|---|---|---|---|---|[string repeat ---| [llength $others]]"
    foreach sample $samples {
        foreach driver $drivers {
            set parameters [list driver $driver]
            set cells [list [cell $runs tt $parameters trim_code %.0f problems $sample] \
                [cell $runs tt $parameters offset_raw_mv %.2f problems $sample] \
                [cell $runs tt $parameters offset_trimmed_mv %.2f problems $sample]]
            foreach other $others {
                lappend cells [cell $runs tt $parameters driver_${other}_offset_mv %.2f problems $sample]
            }
            lappend lines "| $sample | $driver | [join $cells { | }] |"
        }
    }
    return [list [join [concat $lines [Problems $problems]] \n] [lsort -unique $problems]]
}

# Gain, IF phase and offset against the LO's duty, edges and skew
proc records::lo_tolerance {folders samples cases command view} {
    set runs [runs $folders conv]
    set problems {}
    set lines [Head "LO tolerance" $command $view [list \
        "The conversion bench runs at tt on each mismatch sample with the LO below. Duty is the\
        LOP high time, and skew delays LON against LOP. The offset is the mean differential IF over\
        the window, with trim code 0, and its change is taken against the nominal LO on the same\
        sample."]]
    lappend lines "" "| LO | Sample | Gain (dB) | IF phase (deg) | Offset (mV) | Gain change (dB) | Offset change (mV) |" \
        "|---|---|---|---|---|---|---|"
    foreach sample $samples {
        set nominal [select $runs tt {duty 0.5 tedge 40p skew 0} $sample]
        set reference {}
        if {[llength $nominal] == 1 && ![catch {
            list [value [lindex $nominal 0] gain_db] [value [lindex $nominal 0] if_offset_mv]
        } reference]} {
        } else {
            lappend problems "sample $sample: no nominal run"
            set reference {}
        }
        foreach {label parameters} $cases {
            set chosen [select $runs tt $parameters $sample]
            if {[llength $chosen] != 1 || [catch {
                set run [lindex $chosen 0]
                set gain [value $run gain_db]
                set phase [value $run if_phase_deg]
                set offset [value $run if_offset_mv]
            } message]} {
                lappend problems [expr {[llength $chosen] == 1 ? $message : "$label sample $sample: [llength $chosen] runs match"}]
                lappend lines "| $label | $sample | no value | no value | no value | no value | no value |"
                continue
            }
            set changes {"no value" "no value"}
            if {[llength $reference] == 2} {
                lassign $reference referenceGain referenceOffset
                set changes [list [format %.2f [expr {$gain - $referenceGain}]] [format %.2f [expr {$offset - $referenceOffset}]]]
            }
            lappend lines [format "| %s | %s | %.2f | %.1f | %.2f | %s |" $label $sample $gain $phase $offset [join $changes { | }]]
        }
    }
    return [list [join [concat $lines [Problems $problems]] \n] [lsort -unique $problems]]
}

# Transistor two-tone at levels above the recorded ones
proc records::twotone_range {folder corners levels command view} {
    set runs [runs $folder twotone]
    lassign $levels low high
    set problems {}
    set lines [Head "Two-tone above the recorded levels" $command $view [list \
        "The transistor two-tone bench runs with tones at 920.0 and 920.4 MHz at the two levels below,\
        per tone at the source, as \`make twotone\` does at -35 and -25 dBm. Pin power is per tone,\
        from the differential pin voltage into 100 Ohm. The IIP3 of each level is the lower of its two\
        IM3 sides, and the slope is the worst IM3 slope between the two levels."]]
    lappend lines "" "| Corner | Level | Pin power per tone (dBm) | Gain (dB) | Lower IM3 (dBc) | Upper IM3 (dBc) | IIP3 (dBm) |" \
        "|---|---|---|---|---|---|---|"
    set slopes {}
    foreach corner $corners {
        set parameters [list low $low high $high]
        foreach name {low high} {
            set cells [lmap key {pin_dbm gain_db im_low_dbc im_high_dbc iip3_dbm} {
                cell $runs $corner $parameters ${name}_$key %.2f problems
            }]
            lappend lines "| $corner | $name | [join $cells { | }] |"
        }
        lappend slopes "| $corner | [cell $runs $corner $parameters im3_slope %.2f problems] |"
    }
    lappend lines "" "| Corner | IM3 slope |" "|---|---|" {*}$slopes
    return [list [join [concat $lines [Problems $problems]] \n] [lsort -unique $problems]]
}

# Supply current against the time after EN falls, the LO running and then held
proc records::power_down {folders corners marks command view} {
    lassign $folders runningFolder heldFolder
    set running [runs $runningFolder power_down]
    set held [runs $heldFolder power_down]
    set runningLast [Last $running]
    set problems {}
    set lines [Head "Power-down current against time" $command $view [list \
        "EN falls after 20 ns of the running mixer, with IREF fed by a source that cannot lift its\
        pin above VDD and its current counted in the supply. The current is the supply's net charge\
        over ten LO periods from each mark, divided by their length. Both runs use the loose\
        tolerances of the start-up bench (reltol 1e-3, trtol 20). The first runs keep the LO\
        running to $runningLast us. The LO at 915 MHz costs about ten minutes of a run per simulated\
        10 us of the extracted macro, so the later marks come from runs whose LO is held with LOP\
        low from the start. The marks that both runs read show how little the running LO adds."]]
    lappend lines "" "| Corner | After EN falls (us) | LO running (nA) | LO held (nA) |" "|---|---|---|---|"
    foreach corner $corners {
        foreach mark $marks {
            set name current_${mark}us_na
            set first [expr {$mark <= $runningLast ? [cell $running $corner {} $name %.1f problems] : "not run"}]
            lappend lines "| $corner | $mark | $first | [cell $held $corner {} $name %.1f problems] |"
        }
    }
    lappend lines "" "| Corner | Running current before EN falls (uA) | IF level at $runningLast us, LO running (V) | IF level at [lindex $marks end] us, LO held (V) |" "|---|---|---|---|"
    foreach corner $corners {
        lappend lines "| $corner | [cell $running $corner {} running_current_ua %.1f problems] | [cell $running $corner {} if_cm_v %.3f problems] | [cell $held $corner {} if_cm_v %.3f problems] |"
    }
    return [list [join [concat $lines [Problems $problems]] \n] [lsort -unique $problems]]
}

# Every closing line of signoff sim in a sweep log
proc records::closings {path} {
    return [Closings [wave::Text $path "sweep log" RECORDS]]
}

proc records::Closings {text} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "Not a sign-off.*" $line]} {
            lappend found $line
        }
    }
    return $found
}

# The netlists that every sweep of a log simulated, from signoff's closing lines
proc records::netlists {closings} {
    set schematic [llength [lsearch -all $closings "*Schematic of*"]]
    if {![llength $closings]} {
        error "the sweep log has no closing line of signoff sim" {} [list RECORDS NETLISTS]
    }
    if {$schematic == [llength $closings]} {
        return schematic
    }
    if {$schematic == 0} {
        return extracted
    }
    error "the sweeps of one record ran on different netlists" {} [list RECORDS NETLISTS]
}

# One figure of the single run that matches, "not run" or "failed" in its place
proc records::Reading {runs corner parameters name problemsVar} {
    upvar 1 $problemsVar problems
    set chosen [select $runs $corner $parameters]
    set where [string trim "$corner [join $parameters { }]"]
    if {![llength $chosen]} {
        lappend problems "$where: no run"
        return "not run"
    }
    if {[llength $chosen] > 1} {
        lappend problems "$where: [llength $chosen] runs match"
        return failed
    }

    # Refuse every figure of a run that ngspice voided
    set problem [wave::simulation_problem [dict get [lindex $chosen 0] text]]
    if {$problem ne ""} {
        lappend problems "$where: $problem"
        return failed
    }
    if {[catch {value [lindex $chosen 0] $name} value]} {
        lappend problems $value
        return failed
    }
    return $value
}

proc records::Show {value format} {
    if {[string is double -strict $value]} {
        return [format $format $value]
    }
    return $value
}

# Input noise with the rppd resistors' share of the output noise power taken out
proc records::without_share {density percent} {
    set density [wave::Number $density "input noise"]
    set percent [wave::Number $percent "rppd share"]
    if {$percent < 0.0 || $percent >= 100.0} {
        error "rppd share of $percent % lies outside 0 to 100 %" {} [list RECORDS SHARE]
    }
    return [expr {$density * sqrt(1.0 - $percent / 100.0)}]
}

# How far a running IF tone in uV lies below a held one in mV, in dB
proc records::below_db {heldMillivolts runningMicrovolts} {
    set held [wave::Number $heldMillivolts "held IF amplitude"]
    set running [wave::Number $runningMicrovolts "running IF amplitude"]
    if {$held <= 0.0 || $running <= 0.0} {
        error "IF amplitudes must be positive, got $held mV held and $running uV running" {} [list RECORDS BELOW]
    }
    return [expr {20.0 * log10(1e3 * $held / $running)}]
}

# The running level below the held one, a lower bound while the second window still falls
proc records::injection_below {heldMillivolts earlyMicrovolts lateMicrovolts} {
    set below [format %.1f [below_db $heldMillivolts $lateMicrovolts]]
    set early [wave::Number $earlyMicrovolts "first window's IF amplitude"]
    if {$lateMicrovolts < 0.5 * $early} {
        return "at least $below"
    }
    return $below
}

# Held-phase noise at two couplings with the rppd share, and the running-mixer injection
proc records::noise {folders corners couplings closings command view} {
    set problems {}
    foreach {name bench} {held noise injected injection} {
        if {[catch {runs $folders $bench} $name]} {
            lappend problems [set $name]
            set $name {}
        }
    }
    set netlist unknown
    if {[catch {netlists $closings} netlist]} {
        lappend problems $netlist
        set netlist unknown
    }
    set netlistText [dict get {
        schematic "Every run simulated the leaves' schematics (signoff sim --schematic)."
        extracted "Every run simulated the leaves' extraction, from the layouts that the configuration lists."
        unknown "The runs did not all simulate the same netlists, so the view is not stated."
    } $netlist]
    lassign $couplings recommended reference
    set lines [Head "Noise with the recommended coupling" $command $view [list $netlistText "" \
        "The noise bench holds the LO in phase A and refers the 5 MHz output noise to the differential\
        pin voltage, times pi/2. Each RF pin is coupled through the capacitor below to a noiseless 50 Ohm\
        half of the source. The rppd share is the two rppd bias resistors' part of the output noise\
        power, and the last column is the input noise with that share taken out."]]
    lappend lines "" "## Held-phase noise" "" \
        "| Corner | Coupling | Input noise (nV/rtHz) | rppd share (%) | rppd, one device (nV/rtHz) | Without rppd (nV/rtHz) |" \
        "|---|---|---|---|---|---|"
    set differences {}
    foreach corner $corners {
        set without [dict create]
        foreach coupling $couplings {
            set parameters [list couple $coupling]
            set density [Reading $held $corner $parameters input_nv problems]
            set share [Reading $held $corner $parameters rppd_share_pct problems]
            set device [Reading $held $corner $parameters rppd_in_nv problems]
            set rest "no value"
            if {[string is double -strict $density] && [string is double -strict $share]} {
                if {[catch {without_share $density $share} rest]} {
                    lappend problems "$corner couple $coupling: $rest"
                    set rest failed
                }
            }
            dict set without $coupling [list $density $rest]
            lappend lines "| $corner | $coupling | [Show $density %.2f] | [Show $share %.1f] | [Show $device %.2f] | [Show $rest %.2f] |"
        }
        set cells {}
        foreach index {0 1} {
            lassign [list [lindex [dict get $without $recommended] $index] [lindex [dict get $without $reference] $index]] high low
            if {[string is double -strict $high] && [string is double -strict $low]} {
                lappend cells [format %.2f [expr {$high - $low}]]
            } else {
                lappend cells "no value"
            }
        }
        lappend differences "| $corner | [join $cells { | }] |"
    }
    lappend lines "" "| Corner | $recommended minus $reference (nV/rtHz) | Without rppd, $recommended minus $reference (nV/rtHz) |" \
        "|---|---|---|" {*}$differences

    lappend lines "" "## Running-mixer injection" "" \
        "The injection bench drives a 5 MHz current of the amplitude below into RFP and out of RFN, with\
        each pin coupled through 10 pF to a 50 Ohm termination. The held level comes from an .ac with\
        the LO held in phase A. The running level is the 5 MHz tone of the IF difference with the LO\
        running, over the second of two windows of one IF period (200 ns) that follow the start-up.\
        Where the second window reads under half the first, the start-up is still dying out, so the\
        running level can only be lower and the difference is given as a lower bound." "" \
        "| Corner | Injected (uA) | Pins, held (mV) | Pins, running (mV) | IF, held (mV) | IF running, first window (uV) | IF running (uV) | Running below held (dB) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set cells {}
        foreach {name format} {inject_ua %.2f held_pin_mv %.3f running_pin_mv %.3f held_if_mv %.2f \
                running_if_early_uv %.3g running_if_uv %.3g} {
            set $name [Reading $injected $corner {} $name problems]
            lappend cells [Show [set $name] $format]
        }
        set below "no value"
        if {[string is double -strict $held_if_mv] && [string is double -strict $running_if_uv]
                && [string is double -strict $running_if_early_uv]} {
            if {[catch {injection_below $held_if_mv $running_if_early_uv $running_if_uv} below]} {
                lappend problems "$corner injection: $below"
                set below failed
            }
        }
        lappend lines "| $corner | [join $cells { | }] | $below |"
    }
    return [list [join [concat $lines [Problems $problems]] \n] [lsort -unique $problems]]
}

# The last mark that a set of power-down runs reads, from their after parameter
proc records::Last {runs} {
    set afters [lsort -unique [lmap run $runs {dict get $run parameters after}]]
    if {[llength $afters] != 1 || ![regexp {^(\d+)u$} [lindex $afters 0] -> mark]} {
        error "power-down runs with after [join $afters {, }], not one whole number of us" {} [list RECORDS MARK]
    }
    return $mark
}

# Write a record, and fail after writing it when any item gave no value
proc records::write {path result {tool records} {failure "runs gave no value"}} {
    lassign $result text problems
    set channel [open $path w]
    puts $channel $text
    close $channel
    puts "$tool: wrote $path"
    if {[llength $problems]} {
        puts stderr "$tool: [llength $problems] $failure, listed in $path"
        exit 1
    }
}

if {[info exists argv0] && [file tail $argv0] eq "records.tcl"} {
    set arguments [lassign $argv kind out command view]
    set logView [records::view $view]
    switch -- $kind {
        startup {
            lassign $arguments folders corners couplings
            records::write $out [records::startup $folders [split $corners ,] [split $couplings ,] $command $logView]
        }
        compression {
            lassign $arguments folder corners levels
            records::write $out [records::compression $folder [split $corners ,] [split $levels ,] $command $logView]
        }
        trim_driver {
            lassign $arguments folder samples drivers others
            records::write $out [records::trim_driver $folder [split $samples ,] [split $drivers ,] [split $others ,] $command $logView]
        }
        lo_tolerance {
            lassign $arguments folders samples cases
            records::write $out [records::lo_tolerance $folders [split $samples ,] $cases $command $logView]
        }
        twotone_range {
            lassign $arguments folder corners levels
            records::write $out [records::twotone_range $folder [split $corners ,] [split $levels ,] $command $logView]
        }
        power_down {
            lassign $arguments folders corners marks
            records::write $out [records::power_down $folders [split $corners ,] [split $marks ,] $command $logView]
        }
        noise {
            lassign $arguments folders corners couplings
            records::write $out [records::noise $folders [split $corners ,] [split $couplings ,] \
                [records::closings $view] $command $logView]
        }
        default {
            puts stderr "records: unknown record $kind"
            exit 2
        }
    }
}
