# Extracted capacitance of the differential pairs

source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval pairs {
    namespace export read value compare statements capacitors
    variable limit 2.0
}

# Farads of a SPICE value, with or without a scale suffix
proc pairs::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?f?$} \
            $text -> number scale]} {
        error "not a capacitance: \"$text\"" {} [list PAIRS VALUE]
    }
    set value [expr {double($number)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Statements inside one cell's subcircuit, each with its first line number and
# its continuation lines joined
proc pairs::statements {path cell} {
    set text [wave::Text $path "extracted netlist" PAIRS]

    # join continuation lines, keeping each statement's first line number
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $statements]} {
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } else {
            lappend statements [list $number $line]
        }
    }

    # keep what lies between the cell's .subckt and its .ends
    set inside {}
    set state before
    foreach statement $statements {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {\**} $first]} {
            continue
        }
        if {$first eq ".subckt"} {
            if {$state eq "inside"} {
                error "$path line $number: a subcircuit inside $cell" {} [list PAIRS PARSE]
            }
            if {[string equal -nocase [lindex $words 1] $cell]} {
                set state inside
            }
            continue
        }
        if {$first eq ".ends" && $state eq "inside"} {
            set state closed
            continue
        }
        if {$state eq "inside"} {
            lappend inside $statement
        }
    }
    if {$state eq "before"} {
        error "$path holds no subcircuit $cell" {} [list PAIRS PARSE]
    }
    if {$state eq "inside"} {
        error "$path: subcircuit $cell has no .ends" {} [list PAIRS PARSE]
    }
    return $inside
}

# Every capacitor of one cell between two different nets, as the two nets in
# lower case, because SPICE ignores case, and the value in farads
proc pairs::capacitors {path cell} {
    set capacitors {}
    foreach statement [statements $path $cell] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            error "$path line $number: a capacitor needs two nodes and a value: \"$line\"" {} [list PAIRS PARSE]
        }
        lassign $words name first second text
        if {[catch {value $text} farads]} {
            error "$path line $number: $farads" {} [list PAIRS PARSE]
        }
        if {$farads < 0} {
            error "$path line $number: negative capacitance \"$text\"" {} [list PAIRS PARSE]
        }

        # A capacitor with both ends on one net loads nothing.
        set first [string tolower $first]
        set second [string tolower $second]
        if {$first ne $second} {
            lappend capacitors [list $first $second $farads]
        }
    }
    return $capacitors
}

# Total capacitance on each net of one cell's extracted netlist, keyed by the
# net's name in lower case
proc pairs::read {path cell} {
    set totals [dict create]
    foreach capacitor [capacitors $path $cell] {
        lassign $capacitor first second farads
        foreach net [list $first $second] {
            set sum [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
            dict set totals $net [expr {$sum + $farads}]
        }
    }
    return $totals
}

# One net's total in fF. A net that no capacitor touches is refused, because
# every drawn net carries some wire.
proc pairs::net {totals name} {
    set key [string tolower $name]
    if {![dict exists $totals $key] || [dict get $totals $key] <= 0.0} {
        error "no capacitor touches $name" {} [list PAIRS NET]
    }
    return [expr {1e15 * [dict get $totals $key]}]
}

# Both nets of a pair in fF and their difference in percent of the mean
proc pairs::compare {totals pair} {
    lassign [split $pair /] first second
    set a [net $totals $first]
    set b [net $totals $second]
    return [list $a $b [expr {200.0 * abs($a - $b) / ($a + $b)}]]
}

# The revision and each leaf's extraction from the log of make pairs
proc pairs::log {path} {
    set revision {}
    set leaves [dict create]
    set current {}
    foreach line [split [wave::Text $path "extraction log" PAIRS] \n] {
        if {[regexp {^== revision (.+)$} $line -> revision]} {
            continue
        }
        if {[regexp {^== (signoff extract \S+ (\S+))$} $line -> command current]} {
            dict set leaves $current [dict create command $command output {} code {}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^== exit (\d+)$} $line -> code]} {
            dict set leaves $current code $code
            set current {}
        } elseif {[string trim $line] ne ""} {
            dict set leaves $current output [concat [dict get $leaves $current output] [list [string trim $line]]]
        }
    }
    if {$revision eq ""} {
        error "$path does not name the revision of its extractions" {} [list PAIRS LOG]
    }
    return [list $revision $leaves]
}

# Record every pair of every leaf, each judged against the limit
proc pairs::record {logPath folder leafPairs command} {
    variable limit
    lassign [log $logPath] revision extractions
    set problems {}
    set rows {}
    set reports {}
    foreach {leaf pairs} $leafPairs {
        if {![dict exists $extractions $leaf]} {
            set reason "the log holds no extraction of $leaf"
            lappend reports "| $leaf | not run |"
        } else {
            set extraction [dict get $extractions $leaf]
            set output [regsub -all {\s+} [join [dict get $extraction output] " "] " "]
            set code [dict get $extraction code]
            set reason {}
            if {$code eq ""} {
                set reason "signoff extract did not finish"
            } elseif {$code != 0} {
                set reason "signoff extract exited with $code and reported \"$output\""
            }
            lappend reports "| $leaf | [string map {| /} $output] |"
        }

        # read the leaf's netlist when its extraction succeeded
        set totals {}
        if {$reason eq "" && [catch {read [file join $folder $leaf.spice] $leaf} totals]} {
            set reason $totals
        }
        foreach pair $pairs {
            if {$reason ne ""} {
                puts "pairs: $leaf $pair not measured, $reason"
                lappend problems "$leaf $pair: not measured, $reason"
                lappend rows "| $leaf | $pair | no value | no value | no value | not measured |"
                continue
            }
            if {[catch {compare $totals $pair} figures]} {
                puts "pairs: $leaf $pair not measured, $figures"
                lappend problems "$leaf $pair: $figures"
                lappend rows "| $leaf | $pair | no value | no value | no value | not measured |"
                continue
            }
            lassign $figures a b mismatch
            set result [expr {$mismatch <= $limit ? "met" : "missed"}]
            if {$result ne "met"} {
                lappend problems [format "%s %s: %.2f %% apart" $leaf $pair $mismatch]
            }
            lassign [split $pair /] first second
            puts [format "pairs: %s %s %.3f fF, %s %.3f fF, %.2f %% apart, %s" $leaf $first $a $second $b $mismatch $result]
            lappend rows [format "| %s | %s | %.3f | %.3f | %.2f | %s |" $leaf $pair $a $b $mismatch $result]
        }
    }

    set commands [lmap {leaf extraction} $extractions {dict get $extraction command}]
    set lines [list "# Extracted capacitance of the differential pairs" "" \
        "This record is written by `$command` at revision $revision, which ran" "" \
        {*}[lmap line $commands {string cat "    " $line}] "" \
        "Each leaf is extracted alone, capacitance only, from the layout that `make layout` draws.\
        A net's capacitance is the sum of every capacitor in the extracted netlist that has the net\
        on one of its terminals, to ground and to other nets alike, each counted in full. Drawn\
        capacitors (cap_cmim) and the devices' own capacitances are not counted. The mismatch is\
        the difference of the two nets in percent of their mean, and a pair is met when it is at\
        most [format %.0f $limit] percent." "" \
        "| Leaf | Pair | First net (fF) | Second net (fF) | Mismatch (%) | Result |" \
        "|---|---|---|---|---|---|" {*}$rows "" "## Extractions" "" \
        "| Leaf | signoff extract reported |" "|---|---|" {*}$reports]
    if {[llength $problems]} {
        lappend lines "" "## Pairs missed or not measured" "" {*}[lmap problem $problems {string cat "- " $problem}]
    }
    return [list [join $lines \n] $problems]
}

if {[info exists argv0] && [file tail $argv0] eq "pairs.tcl"} {
    set leaves [lassign $argv out command logPath folder]
    set leafPairs {}
    foreach leaf $leaves {
        lassign [split $leaf :] name pairs
        lappend leafPairs $name [split $pairs ,]
    }
    records::write $out [pairs::record $logPath $folder $leafPairs $command] pairs "pairs missed or not measured"
}
