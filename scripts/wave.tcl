# shim-rail waveform measurements

namespace eval wave {
    namespace export read_table tone mean if_phase_deg db figure
    variable pi [expr {acos(-1.0)}]
    variable numberPattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Convert decimal text to a finite double
proc wave::Finite {text} {
    variable numberPattern
    set text [string trim $text]
    if {![regexp $numberPattern $text]} {
        return {}
    }

    # Convert with scan, because expr reads "010" as octal and "1e400" as Inf
    scan $text %f value
    if {abs($value) > 1.7976931348623157e308} {
        return {}
    }
    return $value
}

proc wave::Number {text what} {
    set value [Finite $text]
    if {$value eq ""} {
        error "$what is not a finite number: \"$text\"" {} [list WAVE NUMBER]
    }
    return $value
}

# Read a whole file as text, or fail naming what it should have held
proc wave::Text {path what tag} {
    if {![file isfile $path]} {
        error "$what not found: $path" {} [list WAVE $tag]
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc wave::read_table {path} {
    set text [Text $path "wrdata file" TABLE]

    # Read the vector names
    set lines [split $text \n]
    set number 0
    set names {}
    foreach line $lines {
        incr number
        if {[string trim $line] ne ""} {
            set names [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {![llength $names]} {
        error "$path is empty" {} [list WAVE TABLE]
    }
    foreach name $names {
        if {[Finite $name] ne ""} {
            error "$path has no vector names (set wr_vecnames before wrdata)" {} [list WAVE TABLE]
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path repeats a vector name (set wr_singlescale before wrdata): $names" {} [list WAVE TABLE]
    }
    set columnCount [llength $names]

    # Read the rows
    set columns [lrepeat $columnCount {}]
    set rows 0
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columnCount} {
            error "$path line $number has [llength $fields] columns, expected $columnCount" {} [list WAVE TABLE]
        }

        # Take the quick check on plain lines and let Number report the rest
        set index 0
        set plain [regexp {^[-+0-9.eE\s]*$} $line]
        foreach field $fields {
            if {!$plain || ![string is double -strict $field] || [scan $field %f value] != 1
                    || abs($value) > 1.7976931348623157e308} {
                set value [Number $field "$path line $number column [expr {$index + 1}]"]
            }
            lset columns $index end+1 $value
            incr index
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path has $rows data rows, at least 2 are needed" {} [list WAVE TABLE]
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Cut a sampled waveform to a window
proc wave::Window {times values t0 t1} {
    set t0 [Number $t0 "window start"]
    set t1 [Number $t1 "window end"]
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values" {} [list WAVE WINDOW]
    }
    if {[llength $times] < 2} {
        error "a waveform needs at least 2 samples" {} [list WAVE WINDOW]
    }
    if {!($t1 > $t0)} {
        error "window end $t1 is not after its start $t0" {} [list WAVE WINDOW]
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "window $t0 to $t1 reaches outside the samples [lindex $times 0] to [lindex $times end]" \
            {} [list WAVE WINDOW]
    }

    # Keep inner samples and interpolate both edges
    set windowTimes {}
    set windowValues {}
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {$previousTime ne "" && $time < $previousTime} {
            error "time decreases from $previousTime to $time" {} [list WAVE WINDOW]
        }
        foreach edge [list $t0 $t1] {
            if {$time >= $edge && ($previousTime eq "" || $previousTime < $edge)} {
                if {$time == $edge || $previousTime eq ""} {
                    set edgeValue $value
                } else {
                    set edgeValue [expr {$previousValue + ($value - $previousValue) \
                        * ($edge - $previousTime) / ($time - $previousTime)}]
                }
                lappend windowTimes $edge
                lappend windowValues $edgeValue
            }
        }
        if {$time > $t0 && $time < $t1} {
            lappend windowTimes $time
            lappend windowValues $value
        }
        if {$time >= $t1} {
            break
        }
        set previousTime $time
        set previousValue $value
    }
    return [list $windowTimes $windowValues]
}

proc wave::tone {times values freq t0 t1} {
    variable pi
    set freq [Number $freq "tone frequency"]
    if {$freq <= 0.0} {
        error "tone frequency must be positive, got $freq" {} [list WAVE TONE]
    }
    lassign [Window $times $values $t0 $t1] windowTimes windowValues
    set span [expr {[lindex $windowTimes end] - [lindex $windowTimes 0]}]

    # Require whole periods, because a partial one leaks the other tones
    set periods [expr {$span * $freq}]
    if {$periods < 0.5 || abs($periods - round($periods)) > 1e-6} {
        error [format "window of %.9g s holds %.6f periods of %.9g Hz, not a whole number" \
            $span $periods $freq] {} [list WAVE TONE]
    }

    # Correlate with cosine and sine by trapezoid
    set omega [expr {2.0 * $pi * $freq}]
    set inPhase 0.0
    set quadrature 0.0
    set previousTime {}
    foreach time $windowTimes value $windowValues {
        set cosine [expr {$value * cos($omega * $time)}]
        set sine [expr {$value * sin($omega * $time)}]
        if {$previousTime ne ""} {
            set step [expr {$time - $previousTime}]
            set inPhase [expr {$inPhase + 0.5 * $step * ($cosine + $previousCosine)}]
            set quadrature [expr {$quadrature + 0.5 * $step * ($sine + $previousSine)}]
        }
        set previousTime $time
        set previousCosine $cosine
        set previousSine $sine
    }
    set inPhase [expr {2.0 * $inPhase / $span}]
    set quadrature [expr {-2.0 * $quadrature / $span}]

    set amplitude [Number [expr {hypot($inPhase, $quadrature)}] "tone amplitude"]
    return [list $amplitude [expr {atan2($quadrature, $inPhase)}]]
}

proc wave::mean {times values t0 t1} {
    lassign [Window $times $values $t0 $t1] windowTimes windowValues
    set area 0.0
    set previousTime {}
    foreach time $windowTimes value $windowValues {
        if {$previousTime ne ""} {
            set area [expr {$area + 0.5 * ($time - $previousTime) * ($value + $previousValue)}]
        }
        set previousTime $time
        set previousValue $value
    }
    set span [expr {[lindex $windowTimes end] - [lindex $windowTimes 0]}]
    return [Number [expr {$area / $span}] "mean"]
}

# Sample a waveform once per period at the same phase, so a periodic ripple drops out
proc wave::strobe {times values first period} {
    set first [Number $first "first strobe"]
    set period [Number $period "strobe period"]
    if {$period <= 0.0} {
        error "strobe period must be positive, got $period" {} [list WAVE STROBE]
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values" {} [list WAVE STROBE]
    }
    if {$first < [lindex $times 0]} {
        error "first strobe at $first is before the samples start at [lindex $times 0]" {} [list WAVE STROBE]
    }

    # Interpolate between the samples on either side of each strobe
    set strobes {}
    set next $first
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {$previousTime ne "" && $time < $previousTime} {
            error "time decreases from $previousTime to $time" {} [list WAVE STROBE]
        }
        while {$next <= $time} {
            if {$time == $next || $previousTime eq ""} {
                lappend strobes $next $value
            } else {
                lappend strobes $next [expr {$previousValue + ($value - $previousValue) \
                    * ($next - $previousTime) / ($time - $previousTime)}]
            }
            set next [expr {$first + $period * ([llength $strobes] / 2)}]
        }
        set previousTime $time
        set previousValue $value
    }
    if {[llength $strobes] < 4} {
        error "only [expr {[llength $strobes] / 2}] strobes fit the samples" {} [list WAVE STROBE]
    }
    return $strobes
}

# Time from which strobed values stay within a band around a final value, 0 if always
proc wave::settle {strobes final band} {
    set final [Number $final "final value"]
    set band [Number $band "settling band"]
    set settled [lindex $strobes 0]
    set outside 0
    foreach {time value} $strobes {
        if {$outside} {
            set settled $time
        }
        set outside [expr {abs($value - $final) > $band}]
    }
    if {$outside} {
        error "the last strobe lies outside the band of $band around $final" {} [list WAVE SETTLE]
    }
    return $settled
}

proc wave::if_phase_deg {phi_if phi_rf phi_lo} {
    variable pi
    set phi_if [Number $phi_if "IF phase"]
    set phi_rf [Number $phi_rf "RF phase"]
    set phi_lo [Number $phi_lo "LO phase"]

    # Wrap the difference to -180..180 degrees
    set difference [expr {$phi_if - ($phi_rf - $phi_lo)}]
    set wrapped [expr {atan2(sin($difference), cos($difference))}]
    return [expr {abs($wrapped) * 180.0 / $pi}]
}

proc wave::db {ratio} {
    set ratio [Number $ratio "ratio"]
    if {$ratio <= 0.0} {
        error "ratio must be positive for dB, got $ratio" {} [list WAVE NUMBER]
    }
    return [expr {20.0 * log10($ratio)}]
}

proc wave::figure {text name} {
    variable numberPattern
    set found {}
    foreach line [split $text \n] {
        set equals [string first = $line]
        if {$equals < 0 || ![string equal -nocase [string trim [string range $line 0 $equals-1]] $name]} {
            continue
        }

        # Allow the from=, to=, at=, targ= and trig= fields that meas appends
        set rest [string trim [string range $line $equals+1 end]]
        set fields [regexp -all -inline {\S+} $rest]
        set value [Finite [lindex $fields 0]]
        if {$value eq ""} {
            error "figure $name is not a finite number: \"$line\"" {} [list WAVE FIGURE $name]
        }
        if {![regexp {^\S+(?:\s+[A-Za-z]+=\s*\S+)*$} $rest]} {
            error "figure $name is garbled: \"$line\"" {} [list WAVE FIGURE $name]
        }
        lappend found $value
    }

    if {![llength $found]} {
        error "figure $name is missing" {} [list WAVE FIGURE $name]
    }
    if {[llength [lsort -real -unique $found]] > 1} {
        error "figure $name has different values: [join $found {, }]" {} [list WAVE FIGURE $name]
    }
    return [lindex $found 0]
}

# Report a singular matrix that no later stepping resolved
# The extracted rsil segments leave inner nodes that the first op iteration finds singular, and
# gmin or source stepping then converges. Only a warning with no completed stepping after it fails.
proc wave::unresolved_singular {text} {
    set position [string last "singular matrix" [string tolower $text]]
    if {$position < 0} {
        return 0
    }
    return [expr {![regexp -nocase {stepping completed} [string range $text $position end]]}]
}

# First line of an ngspice log that voids its results, or nothing
# A strict check also refuses any stepping or the transient fallback of a failed op.
proc wave::simulation_problem {text {strict 0}} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error|timestep too small} $line]} {
            return [string trim $line]
        }
        if {$strict && [regexp -nocase {transient op|gmin stepping|source stepping} $line]} {
            return [string trim $line]
        }
    }
    if {[unresolved_singular $text]} {
        return "singular matrix with no completed stepping"
    }
    return {}
}

# Read the "name value" lines that a deck echoes beside its waveforms
proc wave::read_setup {path names} {
    set lines [split [Text $path "setup file" SETUP] \n]

    set setup [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path: garbled line \"$line\"" {} [list WAVE SETUP]
        }
        lassign $fields name text
        if {[dict exists $setup $name]} {
            error "$path: $name is given twice" {} [list WAVE SETUP]
        }
        dict set setup $name [Number $text "$path: $name"]
    }

    foreach name $names {
        if {![dict exists $setup $name]} {
            error "$path: $name is missing" {} [list WAVE SETUP]
        }
    }
    return $setup
}

# Read the first point of every real vector in an ASCII raw file
proc wave::read_raw {path} {
    set lines [split [Text $path "raw file" RAW] \n]

    # Find the variable count and the two sections
    set count {}
    set variablesAt {}
    set valuesAt {}
    set index 0
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
        } elseif {$line eq "Variables:"} {
            set variablesAt $index
        } elseif {$line eq "Values:"} {
            set valuesAt $index
            break
        } elseif {[regexp {^Flags:} $line] && ![regexp {real} $line]} {
            error "$path holds complex vectors, only real ones are read" {} [list WAVE RAW]
        }
        incr index
    }
    if {$count eq "" || $variablesAt eq "" || $valuesAt eq "" || $count < 1} {
        error "$path is not an ASCII raw file" {} [list WAVE RAW]
    }

    # Read the names, which can hold spaces, so split on tabs only
    set names {}
    foreach line [lrange $lines $variablesAt+1 $valuesAt-1] {
        set fields [split [string trimleft $line \t] \t]
        if {[llength $fields] < 3 || [lindex $fields 0] != [llength $names]} {
            error "$path: garbled variable line \"$line\"" {} [list WAVE RAW]
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables, its header says $count" {} [list WAVE RAW]
    }

    # Read the first point, which begins with its index
    set values {}
    foreach line [lrange $lines $valuesAt+1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $values]} {
            if {[lindex $fields 0] ne "0" || [llength $fields] != 2} {
                error "$path: the first point does not start with index 0" {} [list WAVE RAW]
            }
            set fields [lrange $fields 1 end]
        } elseif {[llength $fields] != 1} {
            break
        }
        lappend values [Number [lindex $fields 0] "$path value [expr {[llength $values] + 1}]"]
        if {[llength $values] == $count} {
            break
        }
    }
    if {[llength $values] != $count} {
        error "$path holds [llength $values] values for $count variables" {} [list WAVE RAW]
    }

    set vectors [dict create]
    foreach name $names value $values {
        dict set vectors $name $value
    }
    return $vectors
}

# Name every kit poly resistor in a netlist whose two ends are one net
# An extracted cell holds such shorted dummies, which make no noise by construction.
proc wave::shorted_resistors {path} {
    set names {}
    foreach line [split [Text $path netlist NETLIST] \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] >= 5 && [lindex $fields 4] in {rsil rppd rhigh}
                && [lindex $fields 1] eq [lindex $fields 2]} {
            lappend names [lindex $fields 0]
        }
    }
    return [lsort -unique $names]
}

# List each kit poly resistor below a hierarchy prefix with its output noise density
# The kit's rsil, rppd and rhigh hold one r3_cmc device named nr1, and that name survives
# extraction, while the instance names above it do not. A silent device fails unless the
# netlist shows it as a shorted dummy, and dummies are returned apart.
proc wave::resistor_noise {vectors prefix {dummies {}}} {
    set prefix [string tolower $prefix]
    set found {}
    set skipped {}
    dict for {name value} $vectors {
        if {![regexp {^onoise_n\.(.+)\.nr1$} $name -> device]} {
            continue
        }
        if {![string match $prefix.* $device]} {
            continue
        }
        if {$value == 0.0 && [lindex [split $device .] end] in $dummies} {
            lappend skipped $device
            continue
        }
        if {!($value > 0.0)} {
            error "$device makes no noise ($value V/rtHz)" {} [list WAVE NOISE]
        }
        lappend found [list $device $value]
    }
    if {![llength $found]} {
        error "no poly resistor below $prefix in the noise list" {} [list WAVE NOISE]
    }
    return [list [lsort -index 0 $found] [lsort $skipped]]
}

# Write ngspice commands that set each group's count, worst and root-sum-square density
proc wave::noise_commands {vectors groups {dummies {}}} {
    set commands {}
    foreach {label prefix} $groups {
        lassign [resistor_noise $vectors $prefix $dummies] devices skipped
        foreach device $skipped {
            lappend commands "echo \"noise list: $label $device is a shorted dummy and makes no noise\""
        }
        set worst 0.0
        set power 0.0
        foreach pair $devices {
            lassign $pair device value
            lappend commands [format "echo \"noise list: %s %s %.4g V/rtHz\"" $label $device $value]
            set worst [expr {max($worst, $value)}]
            set power [expr {$power + $value * $value}]
        }
        lappend commands "let ${label}_count = [llength $devices]"
        lappend commands "let ${label}_dummies = [llength $skipped]"
        lappend commands [format "let %s_worst_out = %.6e" $label $worst]
        lappend commands [format "let %s_total_out = %.6e" $label [expr {sqrt($power)}]]
    }
    return [join $commands \n]
}

# Read every [[NAME]] table of a TOML file whose values are numbers, strings or string lists
proc wave::read_tables {path name} {
    set lines [split [Text $path "TOML file" TOML] \n]
    set tables {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[(\S+)\]\]$} $line -> table] || [regexp {^\[(\S+)\]$} $line -> table]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$name\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key text]} {
            error "$path line $number is not a key and value: \"$line\"" {} [list WAVE TOML]
        }
        if {[regexp {^"([^"]*)"$} $text -> value]} {
        } elseif {[regexp {^\[(.*)\]$} $text -> items]} {
            set value [regexp -all -inline {[^",\s][^",]*[^",\s]|[^",\s]} [regsub -all {"} $items { }]]
        } elseif {$text in {true false}} {
            set value [expr {$text eq "true"}]
        } else {
            set value [Number $text "$path line $number"]
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# Collect the name = value figures of one bench run at one corner
proc wave::run_text {folder bench corner} {
    set text {}
    set found 0
    foreach log {run.log post.log command.log} {
        set path [file join $folder spec $bench $corner $log]
        if {[file isfile $path]} {
            append text [Text $path log RUN] \n
            set found 1
        }
    }
    if {!$found} {
        error "no log of $bench at $corner under $folder" {} [list WAVE RUN]
    }
    return $text
}

# Look up BENCH.NAME at one crossing, noting a figure that is missing
proc wave::Lookup {values figure crossing problemsVar} {
    upvar 1 $problemsVar problems
    lassign [split $figure .] bench name
    if {[catch {figure [dict get $values $bench $crossing] $name} value]} {
        lappend problems "$figure at $crossing: $value"
        return {}
    }
    return $value
}

# Write the crossing report from the run folder, the limits and the crossings configuration
proc wave::crossing_report {folder limitsPath configPath command view figures} {
    set corners [read_tables $configPath corner]
    set crossings [lmap corner $corners {dict get $corner name}]
    set benches [lsort -unique [lmap figure $figures {lindex [split $figure .] 0}]]
    set problems {}

    # Read every figure once, and note each that is missing
    set values [dict create]
    foreach crossing $crossings {
        foreach bench $benches {
            if {[catch {run_text $folder $bench $crossing} text]} {
                lappend problems $text
                set text {}
            }
            dict set values $bench $crossing $text
        }
    }

    set lines [list "# Crossing runs" ""]
    lappend lines "Each bench below ran once at the three crossings, where one transistor extreme meets\
        passives that do not cancel its spread. The file is generated by \`make crossings\`, which ran" ""
    lappend lines "    $command" ""
    lappend lines "Netlists, as signoff reported them: [string trimright $view .]." ""
    lappend lines "| Crossing | MOS | Supply (V) | Temperature (C) | rsil and cap_cmim |" "|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines [format "| %s | %s | %g | %g | %s |" [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] [dict get $corner res]]
    }

    # Judge the rows that hold at every corner
    lappend lines "" "## Rows" ""
    lappend lines "| Row | Figure | Limit | [join $crossings { | }] | Status |"
    lappend lines "|---|---|---|[string repeat ---| [llength $crossings]]---|"
    foreach row [read_tables $limitsPath spec] {
        set figure [dict get $row figure]
        if {[dict exists $row corners] || [dict exists $row samples]
                || [lindex [split $figure .] 0] ni $benches} {
            continue
        }
        set limit {}
        if {[dict exists $row min]} {
            lappend limit "at least [format %g [dict get $row min]]"
        }
        if {[dict exists $row max]} {
            lappend limit "at most [format %g [dict get $row max]]"
        }
        set cells {}
        set missed {}
        set lacking {}
        foreach crossing $crossings {
            set value [Lookup $values $figure $crossing problems]
            if {$value eq ""} {
                lappend cells "no value"
                lappend lacking $crossing
                continue
            }
            lappend cells [format %.4g $value]
            if {([dict exists $row min] && $value < [dict get $row min])
                    || ([dict exists $row max] && $value > [dict get $row max])} {
                lappend missed $crossing
            }
        }
        set status [expr {[llength $missed] ? "missed at [join $missed {, }]" : "met"}]
        if {[llength $lacking]} {
            set status "no value at [join $lacking {, }]"
        }
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            append status " (stretch)"
        }
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        lappend lines "| [dict get $row name] | $figure | [join $limit { and }]$unit | [join $cells { | }] | $status |"
    }

    # List the other figures
    lappend lines "" "## Bench figures" ""
    lappend lines "| Figure | [join $crossings { | }] |" "|---|[string repeat ---| [llength $crossings]]"
    foreach figure $figures {
        set cells [lmap crossing $crossings {
            set value [Lookup $values $figure $crossing problems]
            expr {$value eq "" ? "no value" : [format %.4g $value]}
        }]
        lappend lines "| $figure | [join $cells { | }] |"
    }
    if {[llength $problems]} {
        lappend lines "" "## Runs that gave no value" ""
        foreach problem [lsort -unique $problems] {
            lappend lines "- [string map {\n { }} $problem]"
        }
    }
    return [list [join $lines \n] [lsort -unique $problems]]
}

# Run as a command: noise_list from a noise deck, crossings from make crossings
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]
        && [lindex $argv 0] eq "crossings"} {
    lassign $argv action folder limitsPath configPath logPath reportPath
    if {$reportPath eq "" || [llength $argv] < 7} {
        puts "usage: tclsh wave.tcl crossings RUNS LIMITS CONFIG SIMLOG REPORT FIGURE ..."
        exit 2
    }
    set log [wave::Text $logPath "crossing log" RUN]
    if {![regexp -line {^Not a sign-off\. (.*?)(?:; runs in .*)?$} $log -> view]} {
        puts "crossings: $logPath has no closing line naming the view"
        exit 1
    }
    if {![regexp -line {^== (signoff sim .*)$} $log -> command]} {
        puts "crossings: $logPath does not name its command"
        exit 1
    }
    lassign [wave::crossing_report $folder $limitsPath $configPath $command $view [lrange $argv 6 end]] \
        text problems
    set channel [open $reportPath w]
    puts $channel $text
    close $channel
    puts "crossings: wrote $reportPath"
    foreach problem $problems {
        puts "crossings: $problem"
    }
    exit [expr {[llength $problems] > 0}]
}

# Run from a noise deck: tclsh wave.tcl noise_list RAW COMMANDS NETLIST LABEL PREFIX ...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv action rawPath commandPath netlistPath
    set groups [lrange $argv 4 end]
    if {$action ne "noise_list" || $netlistPath eq "" || ![llength $groups] || [llength $groups] % 2} {
        puts "usage: tclsh wave.tcl noise_list RAW COMMANDS NETLIST LABEL PREFIX ?LABEL PREFIX ...?"
        exit 2
    }
    file delete $commandPath
    if {[catch {wave::noise_commands [wave::read_raw $rawPath] $groups \
            [wave::shorted_resistors $netlistPath]} commands]} {
        puts "Error: noise list: $commands"
        exit 1
    }
    set channel [open $commandPath w]
    puts $channel "*ng_script\n.control\n$commands\n.endc"
    close $channel
    puts "noise list: [expr {[llength $groups] / 2}] groups written to $commandPath"
}
