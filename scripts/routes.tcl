# Route capacitance of the drawn macro

source [file join [file dirname [file normalize [info script]]] switch_load.tcl]

namespace eval routes {
    namespace export estimates terminals route record
}

# Each estimated route capacitor as net, capacitor name, fF and the route it stands for
proc routes::estimates {path cell} {
    set estimates [dict create]
    set state before
    set number 0
    set ports {}
    foreach line [split [wave::Text $path "route netlist" ROUTES] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {\**} $first]} {
            continue
        }
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set state inside
            set ports [lmap port [lrange $words 2 end] {string toupper $port}]
            continue
        }
        if {$first eq ".ends" && $state eq "inside"} {
            set state closed
            continue
        }
        if {$state ne "inside"} {
            continue
        }
        if {![string match c* $first]} {
            error "$path line $number: only capacitors stand for routes: \"$line\"" {} [list ROUTES PARSE]
        }
        set semicolon [string first ";" $line]
        set about [expr {$semicolon < 0 ? "" : [string trim [string range $line $semicolon+1 end]]}]
        set words [regexp -all -inline {\S+} [expr {$semicolon < 0 ? $line : [string range $line 0 $semicolon-1]}]]
        if {[llength $words] != 4} {
            error "$path line $number: a route needs two nodes and a value: \"$line\"" {} [list ROUTES PARSE]
        }
        lassign $words name net ground text
        if {![string equal -nocase $ground VSS]} {
            error "$path line $number: route $name returns to $ground, not VSS" {} [list ROUTES PARSE]
        }
        if {[catch {pairs::value $text} farads]} {
            error "$path line $number: $farads" {} [list ROUTES PARSE]
        }
        set net [string toupper $net]
        if {$net ni $ports} {
            error "$path line $number: $net is no port of $cell" {} [list ROUTES PARSE]
        }
        if {[dict exists $estimates $net]} {
            error "$path line $number: $net has a second route" {} [list ROUTES PARSE]
        }
        dict set estimates $net [list $name [expr {1e15 * $farads}] $about]
    }
    if {$state eq "before"} {
        error "$path holds no subcircuit $cell" {} [list ROUTES PARSE]
    }
    if {$state eq "inside"} {
        error "$path: subcircuit $cell has no .ends" {} [list ROUTES PARSE]
    }
    return $estimates
}

# A route's terminals from "NET=macro_net:leaf.PORT,leaf.PORT"
proc routes::terminals {text} {
    if {![regexp {^([A-Za-z0-9_]+)=([A-Za-z0-9_]+):(.+)$} $text -> net macroNet list]} {
        error "not a route: \"$text\"" {} [list ROUTES ROUTE]
    }
    set leaves {}
    foreach item [split $list ,] {
        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} $item -> leaf port]} {
            error "not a leaf port: \"$item\" in \"$text\"" {} [list ROUTES ROUTE]
        }
        lappend leaves $leaf $port
    }
    return [list $net $macroNet $leaves]
}

# The route's own capacitance, the macro's net less its leaves' share, all in fF
proc routes::route {macroTotals leafTotals macroNet leaves} {
    set macro [pairs::net $macroTotals $macroNet]
    set share 0.0
    foreach {leaf port} $leaves {
        if {![dict exists $leafTotals $leaf]} {
            error "no extraction of $leaf" {} [list ROUTES LEAF]
        }
        set share [expr {$share + [pairs::net [dict get $leafTotals $leaf] $port]}]
    }
    return [list $macro $share [expr {$macro - $share}]]
}

# Power that a switched capacitance draws from the supply at the LO rate, in uW
proc routes::switching_uw {femtofarads} {
    return [switch_load::microwatts [expr {1e-15 * $femtofarads}] 1]
}

# Macro against leaf-level conversion at one corner
proc routes::Conversion {leafRuns macroRuns corner problemsVar} {
    upvar 1 $problemsVar problems
    set cells {}
    foreach {name format} {gain_db %.2f if_phase_deg %.1f power_mw %.3f if_cm_v %.3f} {
        foreach view {leaves macro} runs [list $leafRuns $macroRuns] {
            set found {}
            lappend cells [records::Show [records::Reading $runs $corner {} $name found] $format]
            lappend problems {*}[lmap problem $found {string cat "$view, " $problem}]
        }
    }
    return "| $corner | [join $cells { | }] |"
}

# Write the record from the extractions, the routes file and both conversion runs
proc routes::record {extractLog folder routesPath routeList switched simulationLog leafFolder macroFolder corners command} {
    lassign [pairs::log $extractLog] revision extractions
    set closings [records::closings $simulationLog]
    set problems {}

    # read every extraction that succeeded
    set totals [dict create]
    set reports {}
    dict for {cell extraction} $extractions {
        set output [regsub -all {\s+} [join [dict get $extraction output] " "] " "]
        set code [dict get $extraction code]
        lappend reports "| $cell | [string map {| /} $output] |"
        if {$code eq "" || $code != 0} {
            lappend problems "signoff extract of $cell [expr {$code eq {} ? {did not finish} : "exited with $code"}]"
            continue
        }
        if {[catch {pairs::read [file join $folder $cell.spice] $cell} cellTotals]} {
            lappend problems $cellTotals
            continue
        }
        dict set totals $cell $cellTotals
    }
    set macroTotals [expr {[dict exists $totals shim_rail] ? [dict get $totals shim_rail] : {}}]
    set leafTotals [dict remove $totals shim_rail]

    # set each route beside its estimate
    set estimates [estimates $routesPath shim_rail_routes]
    set rows {}
    foreach item $routeList {
        lassign [terminals $item] net macroNet leaves
        set estimate [expr {[dict exists $estimates $net] ? [format %.1f [lindex [dict get $estimates $net] 1]] : "none"}]
        set ports [join [lmap {leaf port} $leaves {string cat $leaf . $port}] {, }]
        if {![llength $macroTotals]} {
            lappend rows "| $net | $ports | $estimate | no value | no value | no value |"
            continue
        }
        if {[catch {route $macroTotals $leafTotals $macroNet $leaves} figures]} {
            lappend problems "$net: $figures"
            lappend rows "| $net | $ports | $estimate | no value | no value | no value |"
            continue
        }
        lassign $figures macro share own
        puts [format "routes: %s macro %.2f fF, leaves %.2f fF, route %.2f fF, estimate %s fF" $net $macro $share $own $estimate]
        lappend rows [format "| %s | %s | %s | %.2f | %.2f | %.2f |" $net $ports $estimate $macro $share $own]
    }
    dict for {net estimate} $estimates {
        if {![llength [lsearch -all -regexp $routeList "^${net}="]]} {
            lappend problems "estimate of $net has no route in the list"
        }
    }

    # switched nets at the LO rate
    set switchRows {}
    foreach {net macroNet} $switched {
        if {![llength $macroTotals] || [catch {pairs::net $macroTotals $macroNet} femtofarads]} {
            lappend problems "$net: no capacitance in the macro's extraction"
            lappend switchRows "| $net | no value | no value |"
            continue
        }
        lappend switchRows [format "| %s | %.2f | %.1f |" $net $femtofarads [switching_uw $femtofarads]]
    }

    # conversion on both views
    set leafRuns {}
    set macroRuns {}
    if {[catch {records::runs $leafFolder conv} leafRuns]} {
        lappend problems $leafRuns
        set leafRuns {}
    }
    if {[catch {records::runs $macroFolder conv} macroRuns]} {
        lappend problems $macroRuns
        set macroRuns {}
    }
    set conversion [lmap corner $corners {Conversion $leafRuns $macroRuns $corner problems}]

    set colon [string first : $command]
    set commands [split [string range $command $colon+1 end] \;]
    set lines [list "# Routes of the drawn macro" "" \
        "This record is written by `[string range $command 0 $colon-1]` at revision $revision, which ran" "" \
        {*}[lmap line $commands {string cat "    " [string trim $line]}] "" \
        "signoff reported:" "" {*}[lmap closing $closings {string cat "- " $closing}] "" \
        "## Routes" "" \
        "The macro and each leaf are extracted alone, capacitance only. A net's capacitance is the\
        sum of every capacitor in the extracted netlist with the net on one terminal, to ground and\
        to other nets alike, each counted in full. The route's own share is the macro's net less\
        the leaf ports that it joins. The estimate is the capacitor that circuits/shim_rail_routes.spice\
        puts on that net for the leaf-level benches." "" \
        "| Net | Leaf ports | Estimate (fF) | Macro net (fF) | Leaf ports (fF) | Route (fF) |" \
        "|---|---|---|---|---|---|" {*}$rows "" \
        "## Switched nets" "" \
        [format "Wire capacitance that the LO charges once per period, from the macro's extraction,\
        and its power at %.2f V and %.0f MHz. The devices' own capacitance is in their models and\
        not counted here." $switch_load::vdd [expr {$switch_load::flo / 1e6}]] "" \
        "| Net | Wire (fF) | Power (uW) |" "|---|---|---|" {*}$switchRows "" \
        "## Conversion" "" \
        "The leaf-level figures come from the conv bench of signoff/shim_rail.toml, with each leaf\
        extracted alone and the estimated routes. The macro's come from benches/macro_conv.sp on the\
        whole macro's extraction." "" \
        "| Corner | Gain, leaves (dB) | Gain, macro (dB) | IF phase, leaves (deg) | IF phase, macro (deg) | Power, leaves (mW) | Power, macro (mW) | IF common mode, leaves (V) | IF common mode, macro (V) |" \
        "|---|---|---|---|---|---|---|---|---|" {*}$conversion "" \
        "## Extractions" "" "| Cell | signoff extract reported |" "|---|---|" {*}$reports]
    set lines [concat $lines [records::Problems $problems]]
    return [list [join $lines \n] [lsort -unique $problems]]
}

if {[info exists argv0] && [file tail $argv0] eq "routes.tcl"} {
    lassign $argv out command extractLog folder routesPath routeList switched simulationLog leafFolder macroFolder corners
    records::write $out [routes::record $extractLog $folder $routesPath $routeList $switched \
        $simulationLog $leafFolder $macroFolder [split $corners ,] $command] routes
}
