# Switched capacitance of the LO nets

source [file join [file dirname [file normalize [info script]]] pairs.tcl]

namespace eval switch_load {
    namespace export devices junction net_load
    variable vdd 1.2
    variable flo 915e6
    variable epsilon0 8.854e-12

    # Sign of each switching net against LOP. Nets not listed are held still:
    # the rails, RF and IF, and the buffer's stack and keeper nodes.
    variable phases {srca -1 srcb 1 drva 1 drvb -1 mida -1 midb 1 lop 1 lon -1}

    # JUNCAP2 bottom, STI-edge and gate-edge parameters and oxide of the kit's
    # sg13_lv models at tt. The overlap length is the model's lov with pre_layout=0,
    # as the extraction sets it.
    variable models {
        sg13_lv_nmos {bulk vss tox 2.2404e-9 lov 2.0423e-8
            bottom {9.7636e-4 0.70829 0.31309} sti {2.5279e-11 0.79368 0.27362} gate {3e-11 2.0 0.5424}}
        sg13_lv_pmos {bulk vdd tox 1.9704e-9 lov 1.6404e-8
            bottom {8.6306e-4 0.7686 0.3618} sti {3.1915e-11 1.7036 0.2548} gate {2.7474e-11 1.399 0.6475}}
    }
}

# Swing factor of a capacitor from net to other: 1 to a net held still, 2 to a
# net switching in the opposite phase, whose capacitor costs 4 C V^2 f shared by
# both ends, and 0 to a net switching with it
proc switch_load::swing {net other} {
    variable phases
    if {![dict exists $phases $net] || ![dict exists $phases $other]} {
        return 1
    }
    return [expr {1 - [dict get $phases $net] * [dict get $phases $other]}]
}

# Charge over capacitance of a junction swung from 0 to the supply, with its
# zero-bias capacitance, built-in voltage and grading
proc switch_load::junction {zero built grading} {
    variable vdd
    set charge [expr {$zero * $built / (1.0 - $grading) * (pow(1.0 + $vdd / $built, 1.0 - $grading) - 1.0)}]
    return [expr {$charge / $vdd}]
}

# MOS instances of one cell, each as a dict of its nets and sizes in metres
proc switch_load::devices {path cell} {
    variable models
    set devices {}
    foreach statement [pairs::statements $path $cell] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6} {
            continue
        }
        set model [string tolower [lindex $words 5]]
        if {![dict exists $models $model]} {
            continue
        }
        set device [dict create name [lindex $words 0] model $model \
            d [string tolower [lindex $words 1]] g [string tolower [lindex $words 2]] \
            s [string tolower [lindex $words 3]] w 0 l 0 ad 0 pd 0 as 0 ps 0]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key text] && [dict exists $device [string tolower $key]]} {
                if {[catch {pairs::value $text} parsed]} {
                    error "$path line $number: $key of [lindex $words 0] is not a number: \"$text\"" {} [list SWITCH PARSE]
                }
                dict set device [string tolower $key] $parsed
            }
        }
        lappend devices $device
    }
    return $devices
}

# Load items of one net in one cell, each as {kind label farads factor}
proc switch_load::net_load {path cell net} {
    variable models
    variable epsilon0
    set net [string tolower $net]
    set items {}

    # wire, to the rails and to each other net
    set wire [dict create]
    foreach capacitor [pairs::capacitors $path $cell] {
        lassign $capacitor first second farads
        if {$first eq $net} {
            set other $second
        } elseif {$second eq $net} {
            set other $first
        } else {
            continue
        }
        set sum [expr {[dict exists $wire $other] ? [dict get $wire $other] : 0.0}]
        dict set wire $other [expr {$sum + $farads}]
    }
    foreach other [lsort [dict keys $wire]] {
        set kind [expr {$other in {vss vdd 0} ? "wire to ground" : "coupling"}]
        lappend items [list $kind "to [string toupper $other]" [dict get $wire $other] [swing $net $other]]
    }

    # devices' own junctions, overlaps and gates
    set junctions 0.0
    set junctionCount 0
    set overlaps [dict create]
    set gates 0.0
    set gateCount 0
    foreach device [devices $path $cell] {
        set model [dict get $models [dict get $device model]]
        set cox [expr {3.9 * $epsilon0 / [dict get $model tox]}]
        set w [dict get $device w]
        if {[dict get $device d] eq [dict get $device s]} {
            continue
        }
        foreach {terminal area perimeter} {d ad pd s as ps} {
            if {[dict get $device $terminal] ne $net || [dict get $model bulk] eq $net} {
                continue
            }
            lassign [dict get $model bottom] zero built grading
            set c [junction [expr {$zero * [dict get $device $area]}] $built $grading]
            lassign [dict get $model sti] zero built grading
            set sti [expr {max(0.0, [dict get $device $perimeter] - $w)}]
            set c [expr {$c + [junction [expr {$zero * $sti}] $built $grading]}]
            lassign [dict get $model gate] zero built grading
            set junctions [expr {$junctions + $c + [junction [expr {$zero * $w}] $built $grading]}]
            incr junctionCount
            set gate [dict get $device g]
            set overlap [expr {$w * [dict get $model lov] * $cox}]
            set sum [expr {[dict exists $overlaps $gate] ? [dict get $overlaps $gate] : 0.0}]
            dict set overlaps $gate [expr {$sum + $overlap}]
        }
        if {[dict get $device g] eq $net} {
            set gates [expr {$gates + $w * [dict get $device l] * $cox}]
            incr gateCount
            foreach terminal {d s} {
                set other [dict get $device $terminal]
                set overlap [expr {$w * [dict get $model lov] * $cox}]
                set sum [expr {[dict exists $overlaps $other] ? [dict get $overlaps $other] : 0.0}]
                dict set overlaps $other [expr {$sum + $overlap}]
            }
        }
    }
    if {$junctionCount} {
        lappend items [list devices "$junctionCount source or drain junctions" $junctions 1]
    }
    foreach other [lsort [dict keys $overlaps]] {
        lappend items [list devices "overlap to [string toupper $other]" [dict get $overlaps $other] [swing $net $other]]
    }
    if {$gateCount} {
        lappend items [list devices "$gateCount gate areas" $gates 1]
    }
    return $items
}

# Power of a capacitance in uW at tt
proc switch_load::microwatts {farads factor} {
    variable vdd
    variable flo
    return [expr {1e6 * $factor * $farads * $vdd * $vdd * $flo}]
}

if {[info exists argv0] && [file tail $argv0] eq "switch_load.tcl"} {
    set totals [dict create]
    foreach argument $argv {
        lassign [split $argument :] path nets
        set cell [file rootname [file tail $path]]
        foreach net [split $nets ,] {
            puts "switch_load: $cell $net"
            set wire 0.0
            set own 0.0
            foreach item [switch_load::net_load $path $cell $net] {
                lassign $item kind label farads factor
                set power [switch_load::microwatts $farads $factor]
                puts [format "  %-15s %-32s %8.3f fF  x%d %8.2f uW" $kind $label [expr {1e15 * $farads}] $factor $power]
                if {$kind eq "devices"} {
                    set own [expr {$own + $power}]
                } else {
                    set wire [expr {$wire + $power}]
                }
            }
            puts [format "  %-48s %8.2f uW wire, %.2f uW devices" "$cell $net" $wire $own]
            foreach {key value} [list $net,wire $wire $net,devices $own] {
                dict set totals $key [expr {([dict exists $totals $key] ? [dict get $totals $key] : 0.0) + $value}]
            }
        }
    }

    puts "switch_load: totals at $switch_load::vdd V and [expr {$switch_load::flo / 1e6}] MHz"
    set all 0.0
    foreach net [lsort -unique [lmap key [dict keys $totals] {lindex [split $key ,] 0}]] {
        set wire [dict get $totals $net,wire]
        set own [dict get $totals $net,devices]
        set all [expr {$all + $wire + $own}]
        puts [format "  %-6s %8.2f uW wire %8.2f uW devices %8.2f uW" $net $wire $own [expr {$wire + $own}]]
    }
    puts [format "  %-6s %44.2f uW" all $all]
    puts "switch_load: junctions from the kit's JUNCAP2 parameters over a full swing, overlaps and gates\
        from its oxide; the transconductors' channel charge is not counted"
}
