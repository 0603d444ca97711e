# Datasheet plots

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval plots {
    namespace export parse_command read_sweep record read_trim histogram
    variable benches {
        conv {
            heading {Conversion gain and IF phase against RF frequency}
            axis {RF frequency (MHz)}
            logarithmic 0
            png conversion.png
            figures {
                gain_db {Conversion gain (dB)}
                if_phase_deg {|IF phase| against RF times LO (deg)}
            }
            about {gain_db and if_phase_deg are printed by benches/conv_post.tcl from each run's waveforms.\
                if_phase_deg is the magnitude of the wrapped phase difference, so a phase that passes through\
                zero between two frequencies folds there.}
        }
        noise {
            heading {Noise density against frequency, held-phase estimate}
            axis {Frequency (MHz)}
            logarithmic 1
            png noise.png
            figures {
                input_nv {Input-referred noise density (nV/rtHz)}
                output_nv {Output noise density (nV/rtHz)}
            }
            about {Both densities come from .noise with the switches held in one LO phase, because ngspice\
                has no periodic noise analysis. input_nv is scaled by pi/2 and referred to the pins by the\
                held-phase gain at the same frequency, as the noise bench does at 5 MHz.}
        }
    }
    variable trimColumns {sample raw_mv trimmed_mv held_mv code}
    variable colors {#0060ad #dd181f #00a040 #9400d3 #e69f00}
}

# Join names as in a sentence
proc plots::Join {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Read the bench, corners, swept parameter and run folder from a signoff sim command
proc plots::parse_command {command} {
    set words [regexp -all -inline {\S+} $command]
    if {[lrange $words 0 1] ne {signoff sim} || [llength $words] < 4} {
        error "not a signoff sim command: \"$command\"" {} [list PLOTS COMMAND]
    }
    set benchNames {}
    set options [dict create]
    for {set index 3} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {$word eq "--schematic"} {
            dict set options $word 1
        } elseif {[string match -* $word]} {
            if {[dict exists $options $word] || $index + 1 >= [llength $words]} {
                error "option $word is repeated or has no value in \"$command\"" {} [list PLOTS COMMAND]
            }
            dict set options $word [lindex $words [incr index]]
        } else {
            lappend benchNames $word
        }
    }
    foreach option {--corner --at --out} {
        if {![dict exists $options $option]} {
            error "\"$command\" has no $option" {} [list PLOTS COMMAND]
        }
    }
    if {[llength $benchNames] != 1} {
        error "\"$command\" must run exactly one bench, it runs [llength $benchNames]" {} [list PLOTS COMMAND]
    }
    if {![regexp {^(\w+)=(.+)$} [dict get $options --at] -> parameter list]} {
        error "\"$command\" sweeps no NAME=VALUES" {} [list PLOTS COMMAND]
    }
    set values [lmap text [split $list ,] {wave::Number $text "swept $parameter"}]
    return [dict create command [join $words] config [lindex $words 2] bench [lindex $benchNames 0] \
        corners [split [dict get $options --corner] ,] parameter $parameter values $values \
        folder [dict get $options --out]]
}

proc plots::Same {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(abs($value), abs($expected))}
}

# Pair every corner and value of a sweep with its run folder, or with none
# signoff names each folder CORNER_PARAMETER_VALUE, and the value is compared as a number.
proc plots::run_folders {sweep} {
    dict with sweep {}
    set paths [glob -nocomplain -types d -directory [file join $folder spec $bench] *]
    set pairs {}
    foreach corner $corners {
        set prefix ${corner}_${parameter}_
        foreach value $values {
            set matches {}
            foreach path $paths {
                set name [file tail $path]
                if {[string first $prefix $name] == 0} {
                    set found [wave::Finite [string range $name [string length $prefix] end]]
                    if {$found ne "" && [Same $found $value]} {
                        lappend matches $path
                    }
                }
            }
            if {[llength $matches] > 1} {
                error "[llength $matches] run folders hold $bench at $corner, $parameter = $value" \
                    {} [list PLOTS RUNS]
            }
            lappend pairs [list $corner $value [lindex $matches 0]]
        }
    }
    return $pairs
}

# Find the value of a parameter that a run's deck used
# A deck that echoes it into BENCH.setup is read there. Otherwise the last .param in the deck
# that signoff wrote is taken, because ngspice keeps the last of two assignments.
proc plots::ran_at {path bench parameter} {
    set setupPath [file join $path $bench.setup]
    if {[file isfile $setupPath]} {
        set setup [wave::read_setup $setupPath {}]
        if {[dict exists $setup $parameter]} {
            return [dict get $setup $parameter]
        }
    }
    set deckPath [file join $path run.sp]
    set text {}
    foreach line [split [wave::Text $deckPath deck RUN] \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
                if {[string equal -nocase $name $parameter]} {
                    set text $value
                }
            }
        }
    }
    if {$text eq ""} {
        error "$deckPath sets no $parameter" {} [list PLOTS RUN]
    }
    return [wave::Number $text "$parameter in $deckPath"]
}

# Read the figures of one run, after checking that its deck ran at the swept value
proc plots::read_run {path bench parameter value names} {
    set used [ran_at $path $bench $parameter]
    if {![Same $used $value]} {
        error "the deck ran at $parameter = $used, the sweep asked for $value" {} [list PLOTS RUN]
    }
    set text {}
    foreach log {run.log post.log} {
        if {[file isfile [file join $path $log]]} {
            append text [wave::Text [file join $path $log] log RUN] \n
        }
    }
    if {$text eq ""} {
        error "$path holds no run.log or post.log" {} [list PLOTS RUN]
    }
    set figures [dict create]
    foreach name $names {
        dict set figures $name [wave::figure $text $name]
    }
    set setup {}
    if {[file isfile [file join $path $bench.setup]]} {
        set setup [wave::read_setup [file join $path $bench.setup] {}]
    }
    return [dict create figures $figures setup $setup]
}

# Name the netlists of a run from the cells file that signoff wrote for it
# Each cell there opens with a comment naming it, and extracted cells say so in that comment.
proc plots::run_view {path} {
    set extracted {}
    set schematic {}
    set previous {}
    foreach line [split [wave::Text [file join $path cells.spice] "cells file" RUN] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            if {[regexp {^\*\s*(\S+), extracted by Magic\s*$} $previous -> named] && $named eq $cell} {
                lappend extracted $cell
            } elseif {[regexp {^\*\s*(\S+)\s*$} $previous -> named] && $named eq $cell} {
                lappend schematic $cell
            }
        }
        set previous $line
    }
    if {![llength $extracted] && ![llength $schematic]} {
        error "[file join $path cells.spice] names no cell" {} [list PLOTS VIEW]
    }
    if {![llength $schematic]} {
        return "[Join $extracted] extracted"
    }
    if {![llength $extracted]} {
        return "[Join $schematic] from the schematic"
    }
    return "[Join $extracted] extracted, [Join $schematic] from the schematic"
}

# Take the first line of a run log that reports an error
proc plots::LogError {path} {
    if {[catch {wave::Text [file join $path run.log] log RUN} text]} {
        return {}
    }
    foreach line [split $text \n] {
        if {[string match -nocase *error* $line]} {
            return [string trim $line]
        }
    }
    return {}
}

proc plots::Megahertz {value} {
    format %g [expr {$value / 1e6}]
}

# Read every run of one sweep, keeping each failure with its reason
proc plots::read_sweep {command} {
    variable benches
    set sweep [parse_command $command]
    set bench [dict get $sweep bench]
    set parameter [dict get $sweep parameter]
    if {![dict exists $benches $bench]} {
        error "no plot is made from bench $bench" {} [list PLOTS COMMAND]
    }
    set names [dict keys [dict get $benches $bench figures]]

    set runs {}
    set views {}
    foreach entry [run_folders $sweep] {
        lassign $entry corner value path
        set run [dict create corner $corner value $value]
        set where "$bench at $corner, $parameter = [Megahertz $value] MHz"
        if {$path eq ""} {
            dict set run error "no run folder under [dict get $sweep folder]"
        } elseif {[catch {read_run $path $bench $parameter $value $names} result]} {
            set reason [string map {\n { }} $result]
            set logError [LogError $path]
            if {$logError ne ""} {
                append reason ". The run log says: $logError"
            }
            dict set run error $reason
        } else {
            set run [dict merge $run $result]
        }
        if {$path ne "" && ![catch {run_view $path} view]} {
            lappend views $view
        }
        if {[dict exists $run error]} {
            puts "plots: $where failed: [dict get $run error]"
        } else {
            puts "plots: $where: [join [lmap name $names {
                format "%s %.4g" $name [dict get $run figures $name]}] {, }]"
        }
        lappend runs $run
    }
    dict set sweep runs $runs
    dict set sweep views [lsort -unique $views]
    return $sweep
}

proc plots::View {sweep} {
    set views [dict get $sweep views]
    if {![llength $views]} {
        return "not known, no run left a cells file"
    }
    return [join $views {; }]
}

proc plots::Failures {sweep} {
    set failures {}
    foreach run [dict get $sweep runs] {
        if {[dict exists $run error]} {
            lappend failures [format "%s at %s, %s = %s MHz: %s" [dict get $sweep bench] [dict get $run corner] \
                [dict get $sweep parameter] [Megahertz [dict get $run value]] [dict get $run error]]
        }
    }
    return $failures
}

# Name the revision that the runs came from
proc plots::revision {} {
    if {[catch {exec git rev-parse --short HEAD 2>@1} revision]} {
        return "an unknown revision"
    }
    if {![catch {exec git status --porcelain -- circuits benches scripts signoff layout Makefile 2>@1} changes]
            && [string trim $changes] ne ""} {
        append revision " with uncommitted changes"
    }
    return $revision
}

# Write the record of every sweep, failed runs included
proc plots::record {sweeps revision} {
    variable benches
    set lines [list "# Datasheet sweeps" ""]
    lappend lines "This record is written by `make plots` at revision $revision. Each sweep ran once with\
        one ngspice process per corner and value, and its figures are read from what the bench printed in\
        each run's own folder. A run that gave no figure is marked failed and listed at the end with its reason." ""
    set failures {}
    foreach sweep $sweeps {
        set bench [dict get $sweep bench]
        set settings [dict get $benches $bench]
        set corners [dict get $sweep corners]
        lappend lines "## [dict get $settings heading]" "" "    [dict get $sweep command]" ""
        lappend lines "Netlists: [View $sweep]. [dict get $settings about]" ""

        # One row per swept value, one column per figure and corner
        set header [list "[dict get $sweep parameter] (MHz)"]
        foreach name [dict keys [dict get $settings figures]] {
            foreach corner $corners {
                lappend header "$name at $corner"
            }
        }
        lappend lines "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"
        foreach value [lsort -real -unique [dict get $sweep values]] {
            set cells [list [Megahertz $value]]
            foreach name [dict keys [dict get $settings figures]] {
                foreach corner $corners {
                    set cell "failed"
                    foreach run [dict get $sweep runs] {
                        if {[dict get $run corner] eq $corner && [Same [dict get $run value] $value]
                                && [dict exists $run figures]} {
                            set cell [format %.4g [dict get $run figures $name]]
                        }
                    }
                    lappend cells $cell
                }
            }
            lappend lines "| [join $cells { | }] |"
        }
        lappend lines ""
        lappend failures {*}[Failures $sweep]
    }
    lappend lines "## Failed runs" ""
    if {[llength $failures]} {
        foreach failure $failures {
            lappend lines "- $failure"
        }
    } else {
        lappend lines "Every run gave its figures."
    }
    return [join $lines \n]
}

# Quote text as a gnuplot string, with a newline between lines
proc plots::Quote {lines} {
    set escaped [lmap line $lines {string map {\\ \\\\ \" \\\"} $line}]
    return "\"[join $escaped {\n}]\""
}

# Break a long line between words for a title
proc plots::Wrap {text {width 140}} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

proc plots::Preamble {png width height} {
    variable colors
    set lines [list "set terminal png notruecolor size $width,$height font 'Sans,9' noenhanced" \
        "set output [Quote [list $png]]" "set grid" "set key outside right top samplen 2"]
    set index 0
    foreach color $colors {
        lappend lines "set linetype [incr index] lc rgb '$color' lw 2 pt 7 ps 0.8"
    }
    return $lines
}

# Write a corner's points of one figure as a gnuplot data block, or nothing when it has none
proc plots::DataBlock {sweep corner name label} {
    set rows {}
    foreach run [dict get $sweep runs] {
        if {[dict get $run corner] eq $corner && [dict exists $run figures]} {
            lappend rows [list [expr {[dict get $run value] / 1e6}] [dict get $run figures $name]]
        }
    }
    if {![llength $rows]} {
        return {}
    }
    set lines [list "\$$label << EOD"]
    foreach row [lsort -real -index 0 $rows] {
        lappend lines [format "%.9g %.9g" {*}$row]
    }
    lappend lines EOD
    return $lines
}

# Make the gnuplot script of one sweep, with a panel for each figure
proc plots::sweep_script {sweep png revision} {
    variable benches
    set settings [dict get $benches [dict get $sweep bench]]
    set names [dict keys [dict get $settings figures]]
    set lines [Preamble $png 880 [expr {110 + 310 * [llength $names]}]]

    # Name the LO in the title and mark the IF above the first panel when the runs echoed it
    set title [dict get $settings heading]
    set top {}
    foreach run [dict get $sweep runs] {
        if {[dict exists $run setup flo]} {
            set lo [Megahertz [dict get $run setup flo]]
            append title ", LO at $lo MHz"
            set top [list "set x2tics" "set link x2 via x-$lo inverse x+$lo" "set x2label 'IF frequency (MHz)'"]
            break
        }
    }
    set title [list $title "make plots at revision $revision, which ran" {*}[Wrap [dict get $sweep command]] \
        "Netlists: [View $sweep]"]

    # Leave a line below the title for the IF axis label
    if {[llength $top]} {
        lappend title ""
    }

    set panels {}
    set blockIndex 0
    foreach name $names {
        set series {}
        set index 0
        foreach corner [dict get $sweep corners] {
            incr index
            set block [DataBlock $sweep $corner $name data[incr blockIndex]]
            if {[llength $block]} {
                lappend lines {*}$block
                lappend series "\$data$blockIndex using 1:2 with linespoints linetype $index title '$corner'"
            }
        }
        if {![llength $series]} {
            error "no run of [dict get $sweep bench] gave $name" {} [list PLOTS PLOT]
        }
        lappend panels [list [dict get $settings figures $name] $series]
    }

    lappend lines "set multiplot layout [llength $panels],1 title [Quote $title] font 'Sans,8'" \
        "set lmargin 10" "set rmargin 12"
    if {[dict get $settings logarithmic]} {
        lappend lines "set logscale x" "set format x '%g'"
    }
    foreach panel $panels {
        lassign $panel label series
        lappend lines "set xlabel [Quote [list [dict get $settings axis]]]" "set ylabel [Quote [list $label]]"
        lappend lines {*}$top "plot [join $series {, }]"
        if {[llength $top]} {
            lappend lines "unset x2tics" "unset x2label" "unset link x2" "set xtics mirror"
            set top {}
        }
    }
    lappend lines "unset multiplot"
    return [join $lines \n]
}

# Read the trim report's table of one row per mismatch sample
proc plots::read_trim {path} {
    variable trimColumns
    set lines [split [wave::Text $path "trim table" TRIM] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $trimColumns} {
        error "$path must begin with the line \"$trimColumns\", it begins \"[lindex $lines 0]\"" {} [list PLOTS TRIM]
    }
    set rows {}
    set samples {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $trimColumns]} {
            error "$path line $number has [llength $fields] fields, expected [llength $trimColumns]" {} [list PLOTS TRIM]
        }
        lassign $fields sample raw trimmed held code
        if {![regexp {^[0-9]+$} $sample] || ![regexp {^[0-9]+$} $code] || [scan $code %d] > 63} {
            error "$path line $number: the sample must be a whole number and the code one from 0 to 63" \
                {} [list PLOTS TRIM]
        }
        scan $sample %d sample
        if {$sample in $samples} {
            error "$path line $number repeats sample $sample" {} [list PLOTS TRIM]
        }
        lappend samples $sample
        set row [dict create sample $sample code [scan $code %d]]
        foreach name {raw_mv trimmed_mv held_mv} text [list $raw $trimmed $held] {
            dict set row $name [wave::Number $text "$path line $number $name"]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path holds no samples" {} [list PLOTS TRIM]
    }
    return $rows
}

# Count values into bins of a width centred on its multiples
proc plots::histogram {values width} {
    set counts [dict create]
    foreach value $values {
        dict incr counts [expr {round($value / $width)}]
    }
    return $counts
}

# Make the gnuplot script of the trim histogram
proc plots::trim_script {rows tablePath png revision view width} {
    set names {raw_mv trimmed_mv held_mv}
    set labels {{before trim (raw_mv)} {after trim (trimmed_mv)} {trimmed code held over supply and temperature (held_mv)}}
    set counts [lmap name $names {histogram [lmap row $rows {dict get $row $name}] $width}]
    set bins [lsort -integer -unique [concat {*}[lmap count $counts {dict keys $count}]]]

    set lines [Preamble $png 880 480]
    set title [list "IF offset over [llength $rows] mismatch samples at tt, bins of [format %g $width] mV" \
        "make plots at revision $revision, from $tablePath" "Netlists of the trim bench: $view"]
    lappend lines "set title [Quote $title] font 'Sans,8'" "set key inside left top Left reverse opaque box" "set xlabel 'IF offset (mV)'" \
        "set ylabel 'Samples'" "set style fill solid 0.7 border -1"
    set most [tcl::mathfunc::max {*}[concat {*}[lmap count $counts {dict values $count}]]]

    # Raise the top by a third so that the key clears the tallest bin
    lappend lines "set yrange \[0:[expr {int(ceil($most * 4.0 / 3.0)) + 1}]\]"
    lappend lines "set ytics [expr {max(1, int(ceil($most / 8.0)))}]" "set format y '%.0f'"
    lappend lines "set xrange \[[expr {([lindex $bins 0] - 1) * $width}]:[expr {([lindex $bins end] + 1) * $width}]\]"
    lappend lines "\$bins << EOD"
    foreach bin $bins {
        set row [list [format %g [expr {$bin * $width}]]]
        foreach count $counts {
            lappend row [expr {[dict exists $count $bin] ? [dict get $count $bin] : 0}]
        }
        lappend lines [join $row " "]
    }
    lappend lines EOD
    set third [expr {$width / 3.0}]
    set series {}
    foreach label $labels column {2 3 4} shift {-1 0 1} index {1 2 3} {
        lappend series "\$bins using (\$1+($shift*$third)):(\$$column > 0 ? \$$column : NaN):($third)\
            with boxes linetype $index title [Quote [list $label]]"
    }
    lappend lines "plot [join $series {, }]"
    return [join $lines \n]
}

# Name the netlists that a configuration's benches use, from its drawn cells
proc plots::config_view {path} {
    set drawn {}
    foreach cell [wave::read_tables $path cell] {
        if {[dict exists $cell layout]} {
            lappend drawn [dict get $cell name]
        }
    }
    if {![llength $drawn]} {
        return "every cell from the schematic, as in $path"
    }
    return "[Join $drawn] extracted, the other cells from the schematic, as in $path"
}

# Run gnuplot on a script and check that it wrote the picture
proc plots::render {script png} {
    file delete $png
    file mkdir [file join build plots]
    set scriptPath [file join build plots [file tail [file rootname $png]].gp]
    set channel [open $scriptPath w]
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $scriptPath 2>@1} output]} {
        error "gnuplot failed on $scriptPath: $output" {} [list PLOTS GNUPLOT]
    }
    if {$output ne ""} {
        puts "plots: gnuplot says: $output"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png" {} [list PLOTS GNUPLOT]
    }
    puts "plots: wrote $png ([file size $png] bytes)"
}

# Run as a command from make plots
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        sweeps {
            if {[llength $argv] < 4} {
                puts stderr "usage: plots.tcl sweeps RECORD PICTURES COMMAND ?COMMAND ...?"
                exit 2
            }
            lassign $argv -> recordPath pictures
            set revision [plots::revision]
            set sweeps {}
            set failed 0
            foreach command [lrange $argv 3 end] {
                set sweep [plots::read_sweep $command]
                lappend sweeps $sweep
                incr failed [llength [plots::Failures $sweep]]
                set png [file join $pictures [dict get $plots::benches [dict get $sweep bench] png]]
                if {[catch {plots::render [plots::sweep_script $sweep $png $revision] $png} message]} {
                    puts "plots: no picture of [dict get $sweep bench]: $message"
                    file delete $png
                    incr failed
                }
            }
            set channel [open $recordPath w]
            puts $channel [plots::record $sweeps $revision]
            close $channel
            puts "plots: wrote $recordPath, $failed failure(s)"
            exit [expr {$failed > 0}]
        }
        trim {
            if {[llength $argv] != 5} {
                puts stderr "usage: plots.tcl trim TABLE PICTURE CONFIG SAMPLES"
                exit 2
            }
            lassign $argv -> tablePath png configPath samples
            if {[catch {plots::read_trim $tablePath} rows]} {
                puts "plots: $rows"
                exit 1
            }
            if {[llength $rows] != $samples} {
                puts "plots: $tablePath holds [llength $rows] samples, $samples are expected"
                exit 1
            }
            set script [plots::trim_script $rows $tablePath $png [plots::revision] \
                [plots::config_view $configPath] 2.0]
            if {[catch {plots::render $script $png} message]} {
                puts "plots: $message"
                exit 1
            }
        }
        default {
            puts stderr "usage: plots.tcl sweeps RECORD PICTURES COMMAND ... | trim TABLE PICTURE CONFIG SAMPLES"
            exit 2
        }
    }
}
