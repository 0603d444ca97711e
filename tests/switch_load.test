# Switched capacitance tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts switch_load.tcl]
set cell [file join $here cases switch_load switch_cell.spice]

proc femto {items} {
    lmap item $items {
        lassign $item kind label farads factor
        list $kind $label [format %.3f [expr {1e15 * $farads}]] $factor
    }
}

puts "switch_load.test: swing and power"

test switch_load-1.1 {a net held still counts once, one in the opposite phase twice, one in phase not at all} -body {
    lmap other {vss ifn srcb drvb drva} {switch_load::swing srca $other}
} -result {1 1 2 0 2}

test switch_load-1.2 {a junction without grading keeps its zero-bias capacitance, a graded one loses some} -body {
    list [format %.3f [expr {1e15 * [switch_load::junction 1e-15 0.7 0.0]}]] \
        [expr {[switch_load::junction 1e-15 0.7 0.3] < 1e-15}]
} -result {1.000 1}

test switch_load-1.3 {one femtofarad costs about 1.3 uW at 1.2 V and 915 MHz} -body {
    format %.3f [switch_load::microwatts 1e-15 1]
} -result 1.318

puts "switch_load.test: netlists"

test switch_load-2.1 {wire is split by the other net, and a capacitor on one net alone is left out} -body {
    femto [lrange [switch_load::net_load $cell switch_cell SRCA] 0 3]
} -result {{coupling {to DRVB} 0.500 0} {coupling {to IFN} 3.000 1} {coupling {to SRCB} 1.000 2} {{wire to ground} {to VSS} 2.000 1}}

test switch_load-2.2 {junctions count every source or drain on the net except on its own well, dummies none} -body {
    set items [switch_load::net_load $cell switch_cell SRCA]
    lmap item [lrange $items 4 end] {lrange $item 0 1}
} -result {{devices {3 source or drain junctions}} {devices {overlap to DRVA}} {devices {overlap to RFP}}}

test switch_load-2.3 {an overlap to the inverting gate counts twice} -body {
    set items [switch_load::net_load $cell switch_cell SRCA]
    lindex [lsearch -inline -index 1 $items {overlap to DRVA}] 3
} -result 2

test switch_load-2.4 {a gate counts its area and its overlaps to source and drain} -body {
    lmap item [switch_load::net_load $cell switch_cell DRVA] {lrange $item 1 1}
} -result {{{overlap to SRCA}} {{overlap to VDD}} {{overlap to VSS}} {{2 gate areas}}}

test switch_load-2.5 {a size that is not a number stops the reading} -body {
    switch_load::devices [makeFile ".subckt bad_cell A\nX0 a b c VSS sg13_lv_nmos w=2,5u l=1u\n.ends bad_cell\n" bad.spice] bad_cell
} -returnCodes error -match glob -result {*w of X0 is not a number*}

cleanupTests
