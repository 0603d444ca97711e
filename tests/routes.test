# Route record tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts routes.tcl]
set folder [file join $here cases routes]

set routeList {DRVA=xtop_drva:buffer.DRVA,core.DRVA IFP=IFP:core.IFP}

puts "routes.test: estimates"

test routes-1.1 {each route capacitor gives its net, name, fF and route} -body {
    routes::estimates [file join $folder routes.spice] shim_rail_routes
} -result {DRVA {CWDA 8.0 {buffer to the switch gates}} IFP {CWIP 10.0 {outputs to the pin}}}

test routes-1.2 {an element that is not a capacitor is refused} -body {
    routes::estimates [file join $folder routes_resistor.spice] shim_rail_routes
} -returnCodes error -match glob -result {*line 3: only capacitors stand for routes*}

test routes-1.3 {a net with two routes is refused} -body {
    routes::estimates [file join $folder routes_twice.spice] shim_rail_routes
} -returnCodes error -match glob -result {*line 4: DRVA has a second route}

test routes-1.4 {a route names its macro net and the leaf ports it joins} -body {
    list [routes::terminals [lindex $routeList 0]] [catch {routes::terminals DRVA=xtop_drva:buffer}]
} -result {{DRVA xtop_drva {buffer DRVA core DRVA}} 1}

puts "routes.test: arithmetic"

test routes-2.1 {the route is the macro's net less its leaf ports} -body {
    set macro [pairs::read [file join $folder shim_rail.spice] shim_rail]
    set leaves [dict create buffer [pairs::read [file join $folder buffer.spice] buffer] \
        core [pairs::read [file join $folder core.spice] core]]
    lmap value [routes::route $macro $leaves xtop_drva {buffer DRVA core DRVA}] {format %.2f $value}
} -result {13.00 3.00 10.00}

test routes-2.2 {a leaf without an extraction is refused, not read as zero} -body {
    set macro [pairs::read [file join $folder shim_rail.spice] shim_rail]
    routes::route $macro {} xtop_drva {buffer DRVA}
} -returnCodes error -result {no extraction of buffer}

test routes-2.3 {one fF switched at 915 MHz from 1.2 V draws 1.32 uW} -body {
    format %.3f [routes::switching_uw 1.0]
} -result 1.318

puts "routes.test: record"

test routes-3.1 {the record sets each route beside its estimate, and both views' conversion} -body {
    lassign [routes::record [file join $folder extract.log] $folder [file join $folder routes.spice] \
        $routeList {SRCA xtop_xcore_srca} [file join $folder simulation.log] \
        [file join $folder leaves] [file join $folder macro] tt "make routes: a; b"] text problems
    set lines [split $text \n]
    list $problems [lsearch -inline $lines {| DRVA |*}] [lsearch -inline $lines {| IFP |*}] \
        [lsearch -inline $lines {| SRCA |*}] [lsearch -inline $lines {| tt |*}]
} -result {{} {| DRVA | buffer.DRVA, core.DRVA | 8.0 | 13.00 | 3.00 | 10.00 |} {| IFP | core.IFP | 10.0 | 31.00 | 12.00 | 19.00 |} {| SRCA | 20.00 | 26.4 |} {| tt | 15.86 | 15.51 | 33.3 | 35.0 | 0.708 | 0.731 | 0.664 | 0.663 |}}

test routes-3.2 {a macro that failed to extract leaves every route without a value} -body {
    lassign [routes::record [file join $folder extract_failed.log] $folder [file join $folder routes.spice] \
        $routeList {SRCA xtop_xcore_srca} [file join $folder simulation.log] \
        [file join $folder leaves] [file join $folder macro] tt "make routes: a; b"] text problems
    list [lsearch -inline $problems {signoff extract of shim_rail*}] [lsearch -inline [split $text \n] {| DRVA |*}]
} -result {{signoff extract of shim_rail exited with 1} {| DRVA | buffer.DRVA, core.DRVA | 8.0 | no value | no value | no value |}}

test routes-3.3 {an estimate whose net is not in the route list is named} -body {
    lassign [routes::record [file join $folder extract.log] $folder [file join $folder routes.spice] \
        [lrange $routeList 0 0] {} [file join $folder simulation.log] \
        [file join $folder leaves] [file join $folder macro] tt "make routes: a; b"] text problems
    set problems
} -result {{estimate of IFP has no route in the list}}

test routes-3.4 {a missing run of one view is named, not read as zero} -body {
    lassign [routes::record [file join $folder extract.log] $folder [file join $folder routes.spice] \
        $routeList {} [file join $folder simulation.log] \
        [file join $folder leaves] [file join $folder macro] {tt slow} "make routes: a; b"] text problems
    list [llength $problems] [lsearch -inline [split $text \n] {| slow |*}]
} -result {2 {| slow | not run | not run | not run | not run | not run | not run | not run | not run |}}

cleanupTests
