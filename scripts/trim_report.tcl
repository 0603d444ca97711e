# Trim sample report

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval trim_report {
    namespace export samples summary record table
    variable heldCount 4
    variable progress {
        {^trim bench: trimming at }
        {^trim bench: code \d+, status \w+, readings }
        {^trim bench: holding code }
        {^trim bench: trap stalled, repeating the reading with gear$}
        {^trim bench: windows moved .*, reading again after }
    }
}

# Read one figure, naming the sample if it is missing or not a finite number
proc trim_report::Figure {text name index} {
    if {[catch {wave::figure $text $name} value]} {
        error "sample $index: $value" {} [list TRIM_REPORT FIGURE $index $name]
    }
    return $value
}

# Position of the largest magnitude in a list, the first one on a tie
proc trim_report::Largest {values} {
    set best 0
    for {set position 1} {$position < [llength $values]} {incr position} {
        if {abs([lindex $values $position]) > abs([lindex $values $best])} {
            set best $position
        }
    }
    return $best
}

# Read the figures of one sample from its bench log
proc trim_report::Sample {folder index} {
    variable heldCount
    variable progress
    set path [file join $folder tt_sample_$index command.log]
    set text [wave::Text $path "log of sample $index" TRIM_REPORT]

    # Take every line that is neither a figure nor a progress line as the bench's error
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^\w+\s*=} $line]} {
            continue
        }
        set known 0
        foreach pattern $progress {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "sample $index reported an error: $line" {} [list TRIM_REPORT BENCH $index]
        }
    }

    # Read the trim figures
    set sample [dict create index $index]
    foreach {key name} {raw offset_raw_mv trimmed offset_trimmed_mv held offset_held_mv
            lsb trim_lsb_mv code trim_code in_range trim_in_range} {
        dict set sample $key [Figure $text $name $index]
    }
    set code [dict get $sample code]
    if {$code != round($code) || $code < 0 || $code > 63} {
        error "sample $index: trim_code $code is not a code from 0 to 63" {} [list TRIM_REPORT CODE $index]
    }
    dict set sample code [expr {int($code)}]
    if {[dict get $sample in_range] != 0 && [dict get $sample in_range] != 1} {
        error "sample $index: trim_in_range is [dict get $sample in_range], not 0 or 1" \
            {} [list TRIM_REPORT CODE $index]
    }
    dict set sample in_range [expr {int([dict get $sample in_range])}]
    dict set sample trimmed [expr {abs([dict get $sample trimmed])}]

    # Read the held readings and keep the largest
    set readings {}
    for {set number 1} {$number <= $heldCount} {incr number} {
        set reading [dict create number $number]
        foreach {key name} {offset offset_mv supply supply_v temp temp_c} {
            dict set reading $key [Figure $text held_${number}_$name $index]
        }
        lappend readings $reading
    }
    set worst [lindex $readings [Largest [lmap reading $readings {dict get $reading offset}]]]
    dict set sample held_reading $worst

    # Check the largest held reading against the bench's own figure
    # Both are printed to 0.1 uV from the same value, so they agree exactly unless the log is mixed up.
    if {abs(abs([dict get $worst offset]) - [dict get $sample held]) > 1e-4} {
        error [format "sample %d: offset_held_mv of %.4f mV is not the largest held reading of %.4f mV" \
            $index [dict get $sample held] [dict get $worst offset]] {} [list TRIM_REPORT HELD $index]
    }
    return $sample
}

# Read samples 1 to COUNT of a run folder, which must hold exactly those
proc trim_report::samples {folder count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "sample count must be an integer of at least 2, got \"$count\"" {} [list TRIM_REPORT COUNT]
    }
    if {![file isdirectory $folder]} {
        error "run folder not found: $folder" {} [list TRIM_REPORT FOLDER]
    }

    # Compare the sample folders with the expected count
    set found {}
    foreach path [glob -nocomplain -type d -directory $folder tt_sample_*] {
        if {![regexp {^tt_sample_([1-9][0-9]*)$} [file tail $path] -> index]} {
            error "$folder holds an unexpected folder [file tail $path]" {} [list TRIM_REPORT FOLDER]
        }
        lappend found $index
    }
    set missing {}
    for {set index 1} {$index <= $count} {incr index} {
        if {$index ni $found} {
            lappend missing $index
        }
    }
    set extra {}
    foreach index [lsort -integer $found] {
        if {$index > $count} {
            lappend extra $index
        }
    }
    if {[llength $missing]} {
        error "$folder holds [llength $found] of $count samples, missing [join $missing {, }]" \
            {} [list TRIM_REPORT COUNT]
    }
    if {[llength $extra]} {
        error "$folder holds samples [join $extra {, }] beyond the expected $count" {} [list TRIM_REPORT COUNT]
    }

    set samples {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend samples [Sample $folder $index]
    }
    return $samples
}

# Untrimmed statistics, worst samples and code usage
proc trim_report::summary {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "a summary needs at least 2 samples, got $count" {} [list TRIM_REPORT COUNT]
    }

    # Take the sample sigma, divided by N - 1
    set raws [lmap sample $samples {dict get $sample raw}]
    set mean [expr {[tcl::mathop::+ {*}$raws] / double($count)}]
    set squares 0.0
    foreach raw $raws {
        set squares [expr {$squares + ($raw - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    # Pick the worst sample of each offset by magnitude
    set result [dict create count $count mean $mean sigma $sigma]
    foreach key {raw trimmed held} {
        set values [lmap sample $samples {dict get $sample $key}]
        dict set result worst_$key [lindex $samples [Largest $values]]
    }

    # Count the codes
    set magnitudes [lmap sample $samples {expr {[dict get $sample code] & 31}}]
    dict set result signed [tcl::mathop::+ {*}[lmap sample $samples {expr {[dict get $sample code] >= 32}}]]
    dict set result largest_magnitude [tcl::mathfunc::max {*}$magnitudes]
    dict set result largest_sample [lindex $samples [lsearch -exact $magnitudes [dict get $result largest_magnitude]]]
    dict set result in_range [tcl::mathop::+ {*}[lmap sample $samples {dict get $sample in_range}]]
    return $result
}

# Revision of the working tree, noting uncommitted changes to what the runs use
proc trim_report::Revision {} {
    set revision unknown
    catch {set revision [string trim [exec git rev-parse --short HEAD]]}
    catch {
        if {[string trim [exec git status --porcelain -- circuits benches trim]] ne ""} {
            append revision ", with uncommitted changes to circuits, benches or trim"
        }
    }
    return $revision
}

# Write the markdown record
proc trim_report::record {folder path runCommand count ownCommand} {
    set samples [samples $folder $count]
    set result [summary $samples]
    dict with result {}
    set held [dict get $worst_held held_reading]

    set lines [list "# Trim report" ""]
    lappend lines "This record is written by `$ownCommand` at revision [Revision]. It reads the $count\
        mismatch samples that `$runCommand` left in `$folder`, one trim bench log per sample." ""
    lappend lines "Each sample was trimmed at tt and then measured with its code held at four supplies and\
        temperatures. The untrimmed and held offsets are signed readings of V(IFP) - V(IFN), and the trimmed\
        offset is absolute. Sigma is the sample standard deviation, divided by N - 1." ""
    lappend lines "## Figures" ""
    lappend lines "| Figure | Value | Sample |" "|---|---|---|"
    lappend lines [format "| untrimmed offset mean (mV) | %.2f | |" $mean]
    lappend lines [format "| untrimmed offset sigma (mV) | %.2f | |" $sigma]
    lappend lines [format "| worst untrimmed offset (mV) | %.2f | %d |" [dict get $worst_raw raw] [dict get $worst_raw index]]
    lappend lines [format "| worst trimmed offset (mV) | %.2f | %d |" [dict get $worst_trimmed trimmed] \
        [dict get $worst_trimmed index]]
    lappend lines [format "| worst held offset (mV) | %.2f at %.2f V and %.0f C | %d |" [dict get $held offset] \
        [dict get $held supply] [dict get $held temp] [dict get $worst_held index]]
    lappend lines "| codes with TRIM5 set | $signed of $count | |"
    lappend lines "| largest magnitude | $largest_magnitude | [dict get $largest_sample index] |"
    lappend lines "| codes in range | $in_range of $count | |"

    lappend lines "" "## Samples" ""
    lappend lines "| Sample | Untrimmed (mV) | Code | Trimmed (mV) | Worst held (mV) |" "|---|---|---|---|---|"
    foreach sample $samples {
        lappend lines [format "| %d | %.2f | %d | %.2f | %.2f |" [dict get $sample index] [dict get $sample raw] \
            [dict get $sample code] [dict get $sample trimmed] [dict get $sample held_reading offset]]
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $result
}

# Write the data table for a plot
proc trim_report::table {folder path count} {
    set samples [samples $folder $count]
    set lines [list "sample raw_mv trimmed_mv held_mv code"]
    foreach sample $samples {
        lappend lines [format "%d %.4f %.4f %.4f %d" [dict get $sample index] [dict get $sample raw] \
            [dict get $sample trimmed] [dict get $sample held_reading offset] [dict get $sample code]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [llength $samples]
}

# Run as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh scripts/trim_report.tcl record RUNS RECORD COMMAND ?COUNT? | table RUNS OUT ?COUNT?"
    set action [lindex $argv 0]
    if {!(($action eq "record" && [llength $argv] in {4 5}) || ($action eq "table" && [llength $argv] in {3 4}))} {
        puts stderr $usage
        exit 2
    }
    try {
        if {$action eq "record"} {
            lassign $argv -> folder path runCommand count
            if {$count eq ""} {
                set count 20
            }
            set own [join [list tclsh scripts/trim_report.tcl record $folder $path "\"$runCommand\"" $count]]
            puts "trim report: reading $count samples from $folder"
            set result [trim_report::record $folder $path $runCommand $count $own]
            puts [format "trim report: sigma %.2f mV, worst trimmed %.2f mV, worst held %.2f mV" \
                [dict get $result sigma] [dict get $result worst_trimmed trimmed] \
                [dict get $result worst_held held]]
            puts "trim report: wrote $path"
        } else {
            lassign $argv -> folder path count
            if {$count eq ""} {
                set count 20
            }
            puts "trim report: reading $count samples from $folder"
            trim_report::table $folder $path $count
            puts "trim report: wrote $path"
        }
    } on error {message} {
        puts stderr "trim report: $message"
        exit 1
    }
}
