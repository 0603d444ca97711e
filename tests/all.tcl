# shim-rail test runner

set runner [file normalize [info script]]
set here [file dirname $runner]

# Run one test file as a child process
# Line buffering is set here because a piped stdout would hold every result until the file ends.
if {[lindex $argv 0] eq "-child"} {
    fconfigure stdout -buffering line
    set testFile [lindex $argv 1]
    set argv [list -verbose pse {*}[lrange $argv 2 end]]
    set argc [llength $argv]
    source $testFile
    exit 0
}

# Read the listed misses
set missesPath [file join $here misses.txt]
if {![file isfile $missesPath]} {
    puts stderr "all.tcl: $missesPath is missing, create it even if empty"
    exit 2
}
set misses [dict create]
set channel [open $missesPath r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*([^\s#]\S*)\s*(.*?)\s*$} $line -> name reason]} {
        dict set misses $name $reason
    }
}
close $channel

# Take an optional -file pattern, as tcltest's own runner does
set pattern *.test
set at [lsearch -exact $argv -file]
if {$at >= 0} {
    set pattern [lindex $argv $at+1]
    set argv [lreplace $argv $at $at+1]
}
set testFiles [lsort [glob -nocomplain -directory $here $pattern]]
if {![llength $testFiles]} {
    puts stderr "all.tcl: no test file matches $pattern"
    exit 2
}

set passed {}
set failed {}

foreach testFile $testFiles {
    set label [file tail $testFile]
    puts "running $label"
    flush stdout

    # Stream the child output and collect results by name
    set filePassed [dict create]
    set fileFailed [dict create]
    set summary {}
    set channel [open |[list [info nameofexecutable] $runner -child $testFile {*}$argv 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set filePassed $name 1
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict set fileFailed $name 1
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> \
                total filePassCount skipCount fileFailCount]} {
            set summary [list $filePassCount $fileFailCount]
        }
    }

    # Count a crash or a count mismatch as a failure of the whole file
    set problem {}
    if {[catch {close $channel} message]} {
        set problem "exited with an error: $message"
    } elseif {![llength $summary]} {
        set problem "printed no tcltest summary"
    } elseif {$summary ne [list [dict size $filePassed] [dict size $fileFailed]]} {
        set problem "summary [lindex $summary 0] passed, [lindex $summary 1] failed does not match\
            [dict size $filePassed] passed, [dict size $fileFailed] failed by name"
    }
    lappend passed {*}[dict keys $filePassed]
    lappend failed {*}[dict keys $fileFailed]
    if {$problem ne ""} {
        puts "==== $label $problem"
        lappend failed $label
    }
}

# Report misses against the list
set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "FAILED: $name"
        lappend unlisted $name
    }
}
dict for {name reason} $misses {
    if {$name in $passed} {
        puts "listed miss now passes: $name"
    }
}

puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]
