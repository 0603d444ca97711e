# Datasheet plot tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts plots.tcl]
set cases [file join $here cases]

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write one conv run folder as signoff and the post script leave it
proc convRun {root corner frf {post {}} {setupFrf {}}} {
    set path [file join $root spec conv ${corner}_frf_$frf]
    if {$setupFrf eq ""} {
        set setupFrf $frf
    }
    writeFile [file join $path conv.setup] "flo 9.15E+08\nfrf $setupFrf\nt0 5E-08\nt1 2.5E-07\nsupply 1.2\n"
    writeFile [file join $path run.log] "Circuit: * run\nlo_delay_ps = 96.4\n"
    writeFile [file join $path post.log] $post
    writeFile [file join $path cells.spice] "* The cells of bench conv\n* gm_core, extracted by Magic\n.subckt gm_core A B\n.ends gm_core\n* lo_buffer\n.subckt lo_buffer A B\n.ends lo_buffer\n"
    return $path
}

# Write one noise run folder whose deck sets fif twice, as signoff writes it
proc noiseRun {root corner fif deckFif output input} {
    set path [file join $root spec noise ${corner}_fif_$fif]
    writeFile [file join $path run.sp] ".param fif=$fif\n.param fif=5e6 couple=10n\n.csparam fif={fif}\n.end\n.param fif=$deckFif\n"
    writeFile [file join $path run.log] "held_gain = 9.5\noutput_nv = $output\ninput_nv = $input\n"
    writeFile [file join $path cells.spice] "* if_load, extracted by Magic\n.subckt if_load A B\n.ends if_load\n"
    return $path
}

test command-1 {a sweep command gives its bench, corners, values and folder} -body {
    set sweep [plots::parse_command "signoff sim signoff/shim_rail.toml conv --corner tt,slow --at frf=920e6,9.3e8 -j 3 --out build/x"]
    list [dict get $sweep bench] [dict get $sweep corners] [dict get $sweep parameter] \
        [dict get $sweep values] [dict get $sweep folder]
} -result {conv {tt slow} frf {920000000.0 930000000.0} build/x}

test command-2 {a command without a sweep fails} -body {
    plots::parse_command "signoff sim signoff/shim_rail.toml conv --corner tt --out build/x"
} -returnCodes error -match glob -result {*has no --at}

test command-3 {a garbled swept value fails} -body {
    plots::parse_command "signoff sim c.toml conv --corner tt --at frf=920e6,93o --out build/x"
} -returnCodes error -match glob -result {swept frf is not a finite number*}

test sweep-1 {known conv figures are read back at each corner and value} -setup {
    set root [makeDirectory sweep_conv]
    convRun $root tt 920000000.0 "gain_db = 15.870\nif_phase_deg = 30.02\n"
    convRun $root slow 920000000.0 "gain_db = 14.510\nif_phase_deg = 49.10\n"
    convRun $root tt 930000000.0 "gain_db = 15.100\nif_phase_deg = 35.50\n"
    convRun $root slow 930000000.0 "gain_db = 13.900\nif_phase_deg = 55.00\n"
} -body {
    set sweep [plots::read_sweep "signoff sim c.toml conv --corner tt,slow --at frf=920e6,930e6 --out $root"]
    list [lmap run [dict get $sweep runs] {
        list [dict get $run corner] [dict get $run value] {*}[dict values [dict get $run figures]]
    }] [dict get $sweep views]
} -cleanup {
    removeDirectory sweep_conv
} -result {{{tt 920000000.0 15.87 30.02} {tt 930000000.0 15.1 35.5} {slow 920000000.0 14.51 49.1} {slow 930000000.0 13.9 55.0}} {{gm_core extracted, lo_buffer from the schematic}}}

test sweep-2 {a missing, a garbled and a misplaced run each fail and are listed} -setup {
    set root [makeDirectory sweep_failed]
    convRun $root tt 920000000.0 "gain_db = 15.870\nif_phase_deg = 30.02\n"
    convRun $root tt 930000000.0 "gain_db = 15.1x\nif_phase_deg = 35.50\n"
    convRun $root slow 920000000.0 "if_phase_deg = 49.10\n"
    convRun $root slow 930000000.0 "gain_db = 13.900\nif_phase_deg = 55.00\n" 9.2E+08
} -body {
    set sweep [plots::read_sweep "signoff sim c.toml conv --corner tt,slow,fast --at frf=920e6,930e6 --out $root"]
    set text [plots::record [list $sweep] abc1234]
    list [llength [plots::Failures $sweep]] \
        [regexp {\| 920 \| 15.87 \| failed \| failed \| 30.02 \| failed \| failed \|} $text] \
        [regexp {conv at tt, frf = 930 MHz: figure gain_db is not a finite number} $text] \
        [regexp {conv at slow, frf = 920 MHz: figure gain_db is missing} $text] \
        [regexp {conv at slow, frf = 930 MHz: the deck ran at frf = 920000000.0, the sweep asked for 930000000.0} $text] \
        [regexp {conv at fast, frf = 920 MHz: no run folder} $text] \
        [regexp {conv at fast, frf = 930 MHz: no run folder} $text]
} -cleanup {
    removeDirectory sweep_failed
} -result {5 1 1 1 1 1 1}

test sweep-3 {noise runs are checked against the last fif that the deck sets} -setup {
    set root [makeDirectory sweep_noise]
    noiseRun $root tt 1000000.0 1000000.0 107.21 17.399
    noiseRun $root tt 20000000.0 5e6 58.32 11.47
} -body {
    set sweep [plots::read_sweep "signoff sim c.toml noise --corner tt --at fif=1e6,2e7 --out $root"]
    lmap run [dict get $sweep runs] {
        expr {[dict exists $run error] ? [dict get $run error] : [dict get $run figures]}
    }
} -cleanup {
    removeDirectory sweep_noise
} -result {{input_nv 17.399 output_nv 107.21} {the deck ran at fif = 5000000.0, the sweep asked for 20000000.0}}

test sweep-4 {the plot takes each corner's points in frequency order} -setup {
    set root [makeDirectory sweep_plot]
    noiseRun $root tt 20000000.0 20000000.0 58.32 11.47
    noiseRun $root tt 1000000.0 1000000.0 107.21 17.399
} -body {
    set sweep [plots::read_sweep "signoff sim c.toml noise --corner tt --at fif=2e7,1e6 --out $root"]
    set script [plots::sweep_script $sweep doc/noise.png abc1234]
    list [regexp {\$data1 << EOD\n1 17.399\n20 11.47\nEOD} $script] \
        [regexp {\$data2 << EOD\n1 107.21\n20 58.32\nEOD} $script] [regexp {held-phase estimate} $script] \
        [regexp {make plots at revision abc1234} $script] [regexp {if_load extracted} $script]
} -cleanup {
    removeDirectory sweep_plot
} -result {1 1 1 1 1}

test sweep-5 {a figure that no run gave leaves no plot} -setup {
    set root [makeDirectory sweep_empty]
} -body {
    set sweep [plots::read_sweep "signoff sim c.toml noise --corner tt --at fif=1e6 --out $root"]
    plots::sweep_script $sweep doc/noise.png abc1234
} -cleanup {
    removeDirectory sweep_empty
} -returnCodes error -result {no run of noise gave input_nv}

test trim-1 {a known table is read back} -body {
    set rows [plots::read_trim [file join $cases trim_report.data]]
    list [llength $rows] [lindex $rows 0] [dict get [lindex $rows 10] raw_mv]
} -result {20 {sample 1 code 36 raw_mv -12.4 trimmed_mv 0.85 held_mv 3.1} 34.8}

test trim-2 {a garbled value fails} -body {
    plots::read_trim [file join $cases trim_garbled.data]
} -returnCodes error -match glob -result {*line 3 trimmed_mv is not a finite number: "0.4O"}

test trim-3 {a missing value fails} -body {
    plots::read_trim [file join $cases trim_short.data]
} -returnCodes error -match glob -result {*line 4 has 4 fields, expected 5}

test trim-4 {a table without its header fails} -body {
    plots::read_trim [file join $cases short.data]
} -returnCodes error -match glob -result {*must begin with the line "sample raw_mv trimmed_mv held_mv code"*}

test trim-5 {a missing table fails} -body {
    plots::read_trim [file join $cases no_such_trim_report.data]
} -returnCodes error -match glob -result {trim table not found: *}

test histogram-1 {values fall in bins centred on multiples of the width, both signs} -body {
    set counts [plots::histogram {4.9 -5.1 -3.9 -1.0 -0.9 0.9 1.0 3.1} 2.0]
    lmap bin [lsort -integer [dict keys $counts]] {list $bin [dict get $counts $bin]}
} -result {{-3 1} {-2 1} {-1 1} {0 2} {1 1} {2 2}}

test histogram-2 {the trim plot counts each column in its own series} -body {
    set script [plots::trim_script [plots::read_trim [file join $cases trim_report.data]] \
        tests/cases/trim_report.data doc/trim_offset.png abc1234 "gm_core extracted" 10.0]
    regexp {\$bins << EOD\n(.*?)\nEOD} $script -> table
    set table
} -result "-30 1 0 0\n-20 3 0 0\n-10 4 0 0\n0 5 20 16\n10 5 0 4\n20 1 0 0\n30 1 0 0"

cleanupTests
