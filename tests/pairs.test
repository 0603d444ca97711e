# Differential pair record tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts pairs.tcl]
set cases [file join $here cases]
set folder [file join $cases pairs]

proc figures {values} {
    lmap value $values {format %.3f $value}
}

puts "pairs.test: values"

test pairs-1.1 {values with and without a scale suffix} -body {
    figures [lmap text {1.34819e-15 9.0f 0.5fF 2p 1e-3p .25F} {expr {1e15 * [pairs::value $text]}}]
} -result {1.348 9.000 0.500 2000.000 1.000 0.250}

test pairs-1.2 {nan, inf, a decimal comma and nothing are refused} -body {
    lmap text {nan inf 1,5f {}} {catch {pairs::value $text}}
} -result {1 1 1 1}

puts "pairs.test: netlists"

test pairs-2.1 {each net sums its capacitors to ground and to other nets, in its own cell only} -body {
    set totals [pairs::read [file join $folder pair_cell.spice] pair_cell]
    figures [lmap net {INP INN mid VSS 0} {pairs::net $totals $net}]
} -result {12.500 12.000 0.500 19.000 1.000}

test pairs-2.2 {a pair's mismatch is its difference in percent of the mean} -body {
    set totals [pairs::read [file join $folder pair_cell.spice] pair_cell]
    lassign [pairs::compare $totals INP/INN] first second mismatch
    list [figures [list $first $second]] [format %.2f $mismatch]
} -result {{12.500 12.000} 4.08}

test pairs-2.3 {a net that no capacitor touches is refused, a port too} -body {
    set totals [pairs::read [file join $folder pair_cell.spice] pair_cell]
    list [catch {pairs::net $totals VDD} message] $message [catch {pairs::compare $totals INP/INX}]
} -result {1 {no capacitor touches VDD} 1}

test pairs-2.4 {a value that is not a number stops the reading} -body {
    pairs::read [file join $cases pairs_garbled.spice] pair_cell
} -returnCodes error -match glob -result {*line 4: not a capacitance: "1,2f"}

test pairs-2.5 {a capacitor without its value stops the reading} -body {
    pairs::read [file join $cases pairs_short.spice] pair_cell
} -returnCodes error -match glob -result {*line 4: a capacitor needs two nodes and a value*}

test pairs-2.6 {a subcircuit without .ends stops the reading} -body {
    pairs::read [file join $cases pairs_open.spice] pair_cell
} -returnCodes error -match glob -result {*subcircuit pair_cell has no .ends}

test pairs-2.7 {a netlist of another cell or none at all is refused} -body {
    list [catch {pairs::read [file join $folder pair_cell.spice] if_load} message] $message \
        [catch {pairs::read [file join $folder if_load.spice] if_load}]
} -match glob -result {1 {*holds no subcircuit if_load} 1}

puts "pairs.test: record"

test pairs-3.1 {a refused leaf is listed as not measured, even with an old netlist in place} -body {
    lassign [pairs::record [file join $folder pairs.log] $folder \
        {refused_cell {INP/INN} pair_cell {INP/INN} unfinished_cell {INP/INN} missing_cell {INP/INN}} "make pairs"] text problems
    set lines [split $text \n]
    list [lsearch -inline $lines {| refused_cell | INP/INN |*}] [lsearch -inline $lines {| pair_cell | INP/INN |*}] \
        [lsearch -inline $lines {| unfinished_cell | INP/INN |*}] [lsearch -inline $lines {| missing_cell | INP/INN |*}] \
        [llength $problems] [regexp {at revision abc1234, which ran} $text]
} -result {{| refused_cell | INP/INN | no value | no value | no value | not measured |} {| pair_cell | INP/INN | 12.500 | 12.000 | 4.08 | missed |} {| unfinished_cell | INP/INN | no value | no value | no value | not measured |} {| missing_cell | INP/INN | no value | no value | no value | not measured |} 4 1}

test pairs-3.2 {the reason for a refused leaf is what signoff reported} -body {
    lassign [pairs::record [file join $folder pairs.log] $folder {refused_cell {INP/INN}} "make pairs"] text problems
    lindex $problems 0
} -result {refused_cell INP/INN: not measured, signoff extract exited with 1 and reported "FAIL refused_cell: the layout does not match the schematic: the port EN has no label on a drawn shape of the top cell"}

test pairs-3.3 {a log that does not name its revision is refused} -body {
    pairs::log [makeFile "== signoff extract signoff/a.toml a\n== exit 0\n" norevision.log]
} -returnCodes error -match glob -result {*does not name the revision*}

cleanupTests
