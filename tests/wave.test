# Waveform measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts wave.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

# Sample a tone plus offset on a time grid
proc sampled {times amplitude freq phase {offset 0.0}} {
    set values {}
    foreach time $times {
        lappend values [expr {$offset + $amplitude * cos(2.0 * $::pi * $freq * $time + $phase)}]
    }
    return $values
}

proc uniformGrid {start stop count} {
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$start + ($stop - $start) * $index / double($count)}]
    }
    return $times
}

# Build a grid whose step varies from 0.1 to 1.9 times its mean
proc unevenGrid {start stop count} {
    set weights {}
    set total 0.0
    for {set index 0} {$index < $count} {incr index} {
        set weight [expr {1.0 + 0.6 * sin(0.37 * $index) + 0.3 * cos(2.9 * $index)}]
        lappend weights $weight
        set total [expr {$total + $weight}]
    }
    set times [list $start]
    set time $start
    foreach weight $weights {
        set time [expr {$time + ($stop - $start) * $weight / $total}]
        lappend times $time
    }
    lset times end $stop
    return $times
}

# Compare within a relative or absolute tolerance
proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc toneNear {result amplitude phase} {
    lassign $result measuredAmplitude measuredPhase
    list [near $measuredAmplitude $amplitude 1e-3] [expr {abs($measuredPhase - $phase) <= 1e-3}]
}

# Measure tone amplitude and phase
set index 0
foreach {grid phase} {uniformGrid 0.8 uniformGrid -2.1 unevenGrid 0.8 unevenGrid -2.1 unevenGrid 3.0} {
    incr index
    test wave-1.$index "tone of 0.37 V at $phase rad on [string map {Grid { grid}} $grid]" -body {
        set times [$grid 0.0 400e-9 800]
        toneNear [wave::tone $times [sampled $times 0.37 5e6 $phase 0.6] 5e6 0.0 400e-9] 0.37 $phase
    } -result {1 1}
}

test wave-1.10 {window edges between samples are interpolated} -body {
    set times [unevenGrid 0.0 400e-9 1000]
    toneNear [wave::tone $times [sampled $times 0.2 5e6 -0.4] 5e6 13.7e-9 213.7e-9] 0.2 -0.4
} -result {1 1}

test wave-1.11 {IF tone beside LO and RF feedthrough} -body {
    set times [uniformGrid 0.0 200e-9 20000]
    set values {}
    foreach time $times {
        lappend values [expr {0.7 + 0.05 * cos(2*$pi*5e6*$time - 1.2) + 0.3 * cos(2*$pi*915e6*$time + 0.5) \
            + 0.1 * cos(2*$pi*920e6*$time)}]
    }
    list {*}[toneNear [wave::tone $times $values 5e6 0.0 200e-9] 0.05 -1.2] \
        {*}[toneNear [wave::tone $times $values 915e6 0.0 200e-9] 0.3 0.5]
} -result {1 1 1 1}

test wave-1.12 {sine source written by ngspice} -body {
    set table [wave::read_table [file join $cases sine.data]]
    toneNear [wave::tone [dict get $table time] [dict get $table v(in)] 5e6 0.0 200e-9] 0.25 [expr {-$pi / 3.0}]
} -result {1 1}

test wave-1.13 {window of a partial period is refused} -body {
    set times [uniformGrid 0.0 400e-9 800]
    wave::tone $times [sampled $times 1.0 5e6 0.0] 5e6 0.0 350e-9
} -returnCodes error -match glob -result {*not a whole number}

test wave-1.14 {window beyond the samples is refused} -body {
    set times [uniformGrid 0.0 400e-9 800]
    wave::tone $times [sampled $times 1.0 5e6 0.0] 5e6 200e-9 600e-9
} -returnCodes error -match glob -result {*reaches outside the samples*}

test wave-1.15 {decreasing time is refused} -body {
    wave::tone {0.0 2e-7 1e-7 4e-7} {0.0 1.0 0.0 1.0} 5e6 0.0 4e-7
} -returnCodes error -match glob -result {time decreases*}

# Average over time
test wave-2.1 {mean of a tone on an offset} -body {
    set times [unevenGrid 0.0 400e-9 800]
    near [wave::mean $times [sampled $times 0.3 5e6 0.7 0.45] 0.0 400e-9] 0.45 1e-4
} -result 1

test wave-2.2 {mean of a ramp over part of the record} -body {
    wave::mean {0.0 1.0 3.0 4.0} {0.0 1.0 3.0 4.0} 0.5 3.5
} -result 2.0

test wave-2.3 {mean of the ngspice sine source} -body {
    set table [wave::read_table [file join $cases sine.data]]
    near [wave::mean [dict get $table time] [dict get $table v(in)] 0.0 200e-9] 0.6 1e-4
} -result 1

# Compare the IF phase with RF and LO
set index 0
foreach {ifDegrees rfDegrees loDegrees expected} {
    10     0    0     10.0
    350    0    0     10.0
    190    0    0     170.0
    -350   0    0     10.0
    180    0    0     180.0
    0      0    0     0.0
    30     50   40    20.0
    -40    100  170   30.0
    725    0    0     5.0
} {
    incr index
    test wave-3.$index "IF at $ifDegrees deg, RF at $rfDegrees, LO at $loDegrees reads $expected" -body {
        set degrees [expr {$pi / 180.0}]
        near [wave::if_phase_deg [expr {$ifDegrees * $degrees}] [expr {$rfDegrees * $degrees}] \
            [expr {$loDegrees * $degrees}]] $expected 1e-9
    } -result 1
}

test wave-3.20 {inverted IF reads 180 minus the phase} -body {
    set normal [wave::if_phase_deg 0.5 1.0 0.3]
    set inverted [wave::if_phase_deg [expr {0.5 + $pi}] 1.0 0.3]
    list [near $normal [expr {0.2 * 180.0 / $pi}] 1e-9] [near $inverted [expr {180.0 - $normal}] 1e-9]
} -result {1 1}

test wave-3.21 {non-finite phase is refused} -body {
    wave::if_phase_deg nan 0.0 0.0
} -returnCodes error -match glob -result {IF phase is not a finite number*}

# Convert ratios to dB
test wave-4.1 {ratio of 10 is 20 dB} -body {
    near [wave::db 10] 20.0 1e-12
} -result 1

test wave-4.2 {ratio of 0.5 is -6.02 dB} -body {
    format %.4f [wave::db 0.5]
} -result -6.0206

set index 2
foreach ratio {0 -1 0.0 inf nan 1e400 abc {}} {
    incr index
    test wave-4.$index "ratio \"$ratio\" is refused" -body {
        wave::db $ratio
    } -returnCodes error -match glob -result {ratio*}
}

# Read wrdata tables
test wave-5.1 {ngspice wrdata file is read by vector name} -body {
    set table [wave::read_table [file join $cases sine.data]]
    list [dict keys $table] [llength [dict get $table time]] [lindex [dict get $table time] 0] \
        [expr {[lindex [dict get $table time] end] == 200e-9}] [lindex [dict get $table v(out)] 1]
} -result {{time v(in) v(out)} 208 0.0 1 0.725000673}

test wave-5.2 {garbled number is refused} -body {
    wave::read_table [file join $cases garbled.data]
} -returnCodes error -match glob -result {*garbled.data line 4 column 2 is not a finite number: "7.25136017e-0I"}

test wave-5.3 {nan is refused} -body {
    wave::read_table [file join $cases nan.data]
} -returnCodes error -match glob -result {*nan.data line 5 column 2 is not a finite number: "nan"}

test wave-5.4 {missing file is refused} -body {
    wave::read_table [file join $cases absent.data]
} -returnCodes error -match glob -result {wrdata file not found*}

test wave-5.5 {short row is refused} -body {
    wave::read_table [file join $cases columns.data]
} -returnCodes error -match glob -result {*columns.data line 3 has 2 columns, expected 3}

test wave-5.6 {single data row is refused} -body {
    wave::read_table [file join $cases short.data]
} -returnCodes error -match glob -result {*has 1 data rows*}

test wave-5.7 {file without vector names is refused} -body {
    wave::read_table [file join $cases noheader.data]
} -returnCodes error -match glob -result {*no vector names*}

# Find figures in ngspice output
set log {
No. of Data Rows : 1043
gain_db             =  1.523400e+01
vavg                =  4.043133e-02 from=  1.000000e-08 to=  1.000000e-07
Error: measure  lo_delay_ps  trig(AT) : out of interval
 meas tran lo_delay_ps trig v(lop) val=0.6 rise=1 targ v(srca) val=0.6 fall=1 failed!
gain = 3.2
power_mw = 0.74
power_mw = 7.400000e-01
bad_phase = nan
bad_comma = 1,5
bad_huge = 1e400
bad_tail = 2.5 3
bad_complex = 0.000000e+00,1.000000e+00
twice = 1.0
twice = 1.5
}

set index 0
foreach {name expected} {gain_db 15.234 vavg 0.04043133 gain 3.2 power_mw 0.74 GAIN_DB 15.234} {
    incr index
    test wave-6.$index "figure $name is found" -body {
        wave::figure $log $name
    } -result $expected
}

set index 10
foreach {name pattern} {
    lo_delay_ps {figure lo_delay_ps is missing}
    absent      {figure absent is missing}
    twice       {figure twice has different values*}
    bad_phase   {figure bad_phase is not a finite number*}
    bad_comma   {figure bad_comma is not a finite number*}
    bad_huge    {figure bad_huge is not a finite number*}
    bad_tail    {figure bad_tail is garbled*}
    bad_complex {figure bad_complex is not a finite number*}
} {
    incr index
    test wave-6.$index "figure $name is refused" -body {
        wave::figure $log $name
    } -returnCodes error -match glob -result $pattern
}

# Poly resistor noise list
set listRaw [file join $cases noise_list.raw]
set groups {rppd xdut.xtop.xbias rsil xdut.xtop.xload}

proc command_value {text name} {
    if {![regexp -line "^let $name = (\\S+)\$" $text -> value]} {
        error "no let line for $name"
    }
    return $value
}

test noise-list-1.1 {read names with spaces and the first point of an ASCII raw file} -body {
    set vectors [wave::read_raw $listRaw]
    list [dict size $vectors] [dict get $vectors frequency] \
        [dict get $vectors "onoise_n.xdut.xtop.xbias.xrbp.nr1_body thermal noise"] \
        [dict get $vectors onoise_n.xdut.xtop.xcore.xma1.nsg13_lv_nmos]
} -result {11 5000000.0 2.9e-10 9e-9}

test noise-list-1.2 {each group counts only its own poly resistors, worst and root-sum-square} -body {
    set text [wave::noise_commands [wave::read_raw $listRaw] $groups]
    lmap name {rppd_count rppd_worst_out rppd_total_out rsil_count rsil_worst_out rsil_total_out} {
        format %.4g [command_value $text $name]
    }
} -result {2 4e-10 5e-10 2 4e-09 5e-09}

test noise-list-1.3 {the worst resistor is found in either order} -body {
    set vectors [wave::read_raw $listRaw]
    dict set vectors onoise_n.xdut.xtop.xbias.xrbp.nr1 4.0e-10
    dict set vectors onoise_n.xdut.xtop.xbias.xrbn.nr1 3.0e-10
    format %.4g [command_value [wave::noise_commands $vectors $groups] rppd_worst_out]
} -result 4e-10

test noise-list-1.4 {a cell with no poly resistor fails} -body {
    wave::noise_commands [wave::read_raw $listRaw] {rppd xdut.xtop.xcore}
} -returnCodes error -result {no poly resistor below xdut.xtop.xcore in the noise list}

test noise-list-1.5 {a silent resistor fails} -body {
    wave::noise_commands [wave::read_raw [file join $cases noise_silent.raw]] $groups
} -returnCodes error -match glob -result {xdut.xtop.xload.r7_snake makes no noise*}

test noise-list-1.6 {a raw file shorter than its header fails} -body {
    wave::read_raw [file join $cases noise_short.raw]
} -returnCodes error -match glob -result {*lists 9 variables, its header says 11}

test noise-list-1.7 {a missing raw file fails} -body {
    wave::read_raw [file join $cases no_such.raw]
} -returnCodes error -match glob -result {raw file not found:*}

test noise-list-1.8 {the command writes an ngspice script, and none when a group is missing} -body {
    set folder [makeDirectory noise_list_run]
    set script [file join [file dirname $here] scripts wave.tcl]
    set good [file join $folder good.cmd]
    set bad [file join $folder bad.cmd]
    set netlist [file join $cases noise_dummy.spice]
    exec tclsh $script noise_list $listRaw $good $netlist {*}$groups
    set channel [open $good]
    set lines [split [read $channel] \n]
    close $channel
    set code [catch {exec tclsh $script noise_list $listRaw $bad $netlist rppd xdut.xtop.xcore} message]
    list [lrange $lines 0 1] [lindex [lsearch -all -inline $lines .endc] 0] \
        $code [string match "*Error: noise list: no poly resistor*" $message] [file exists $bad]
} -result {{*ng_script .control} .endc 1 1 0}

test noise-list-1.9 {a silent resistor that the netlist shows shorted is counted as a dummy} -body {
    set dummies [wave::shorted_resistors [file join $cases noise_dummy.spice]]
    set text [wave::noise_commands [wave::read_raw [file join $cases noise_dummy.raw]] $groups $dummies]
    list $dummies [format %.4g [command_value $text rsil_count]] \
        [format %.4g [command_value $text rsil_dummies]] [format %.4g [command_value $text rsil_total_out]]
} -result {x15 1 1 4e-09}

test noise-list-1.10 {the same silent resistor fails when its ends are two nets} -body {
    set dummies [wave::shorted_resistors [file join $cases noise_nodummy.spice]]
    wave::noise_commands [wave::read_raw [file join $cases noise_dummy.raw]] $groups $dummies
} -returnCodes error -match glob -result {xdut.xtop.xload.x15 makes no noise*}

test noise-list-1.11 {a missing netlist fails} -body {
    wave::shorted_resistors [file join $cases no_such.spice]
} -returnCodes error -match glob -result {netlist not found:*}

# Crossing report
set limitsPath [file join [file dirname $here] signoff shim_rail.limits.toml]
set crossingConfig [file join $cases crossings.toml]

proc write_runs {folder runs} {
    foreach {bench corner log text} $runs {
        file mkdir [file join $folder spec $bench $corner]
        set channel [open [file join $folder spec $bench $corner $log] w]
        puts $channel $text
        close $channel
    }
}

test crossing-1.1 {read the tables of one name, with numbers, strings and lists} -body {
    set corners [wave::read_tables $crossingConfig corner]
    set bench [lindex [wave::read_tables $crossingConfig bench] 0]
    list [llength $corners] [dict get [lindex $corners 1] name] [dict get [lindex $corners 1] temp] \
        [dict get $bench cell]
} -result {2 cold -40.0 {lo_buffer gm_core}}

test crossing-1.2 {a line that is no key and value fails} -body {
    wave::read_tables [file join $cases garbled.toml] corner
} -returnCodes error -match glob -result {*line 3 is not a key and value*}

test crossing-1.3 {each crossing is judged against the rows that hold at every corner} -body {
    set folder [makeDirectory crossing_runs]
    write_runs $folder {
        conv hot run.log "lo_delay_ps = 200"
        conv hot post.log "gain_db = 11.9\nif_phase_deg = 40"
        conv cold run.log "lo_delay_ps = 120"
        conv cold post.log "gain_db = 12.1\nif_phase_deg = 95"
        cmloop hot run.log "phase_margin_deg = 61"
        cmloop cold run.log "phase_margin_deg = 59"
    }
    lassign [wave::crossing_report $folder $limitsPath $crossingConfig "signoff sim x" "Schematic of all" \
        {conv.lo_delay_ps cmloop.phase_margin_deg}] text problems
    list $problems [lsearch -all -inline -regexp [split $text \n] {^\| (function|gain|cm_stability|power|noise) }] \
        [lsearch -inline [split $text \n] {| conv.lo_delay_ps *}]
} -result [list {} [list \
    {| function | conv.if_phase_deg | at most 90 deg | 40 | 95 | missed at cold |} \
    {| gain | conv.gain_db | at least 12 dB | 11.9 | 12.1 | missed at hot |} \
    {| cm_stability | cmloop.phase_margin_deg | at least 60 deg | 61 | 59 | missed at cold |}] \
    {| conv.lo_delay_ps | 200 | 120 |}]

test crossing-1.4 {a run with no log and a missing figure are reported, never passed} -body {
    set folder [makeDirectory crossing_gaps]
    write_runs $folder {
        conv hot run.log "lo_delay_ps = 200"
        conv hot post.log "if_phase_deg = 40"
        conv cold run.log "lo_delay_ps = 120"
        conv cold post.log "gain_db = 12.1\nif_phase_deg = 30"
    }
    lassign [wave::crossing_report $folder $limitsPath $crossingConfig "signoff sim x" "Schematic of all" \
        {conv.lo_delay_ps cmloop.phase_margin_deg}] text problems
    list [llength $problems] [lsearch -inline [split $text \n] {| gain *}] \
        [lsearch -inline [split $text \n] {| cm_stability *}] [regexp {## Runs that gave no value} $text]
} -result [list 5 {| gain | conv.gain_db | at least 12 dB | no value | 12.1 | no value at hot |} \
    {| cm_stability | cmloop.phase_margin_deg | at least 60 deg | no value | no value | no value at hot, cold |} 1]

puts "wave.test: strobes and settling"

test strobe-1.1 {a ripple at the strobe period drops out of an exponential settling} -body {
    set times [unevenGrid 0.0 100e-9 4000]
    set values [lmap time $times {
        expr {0.5 * (1.0 - exp(-$time / 10e-9)) + 0.02 * sin(2.0 * $pi * $time / 1e-9)}
    }]
    set strobes [wave::strobe $times $values 0.5e-9 1e-9]
    set worst 0.0
    foreach {time value} $strobes {
        set worst [expr {max($worst, abs($value - 0.5 * (1.0 - exp(-$time / 10e-9))))}]
    }
    list [expr {[llength $strobes] / 2}] [expr {$worst < 1e-4}]
} -result {100 1}

test strobe-1.2 {a strobe before the first sample is refused} -body {
    wave::strobe {1.0 2.0 3.0} {0.0 1.0 2.0} 0.5 1.0
} -returnCodes error -match glob -result {first strobe at 0.5 is before*}

test settle-1.1 {settling of an exponential into a 10 mV band} -body {
    set times [uniformGrid 0.0 100e-9 1000]
    set values [lmap time $times {expr {0.5 * (1.0 - exp(-$time / 10e-9))}}]
    set strobes [wave::strobe $times $values 0.0 1e-9]
    set settled [wave::settle $strobes 0.5 0.01]
    # 0.5 exp(-t / 10 ns) falls to 10 mV at 39.1 ns, so the first strobe inside is at 40 ns
    expr {abs($settled - 40e-9) < 1e-12}
} -result 1

test settle-1.2 {a value always inside the band settles at the first strobe} -body {
    wave::settle {0.0 0.5 1.0 0.505 2.0 0.498} 0.5 0.01
} -result 0.0

test settle-1.3 {a run that ends outside the band is refused} -body {
    wave::settle {0.0 0.0 1.0 0.3 2.0 0.45} 0.5 0.01
} -returnCodes error -match glob -result {the last strobe lies outside*}

test settle-1.4 {a garbled final value is refused} -body {
    wave::settle {0.0 0.0 1.0 0.3} nan 0.01
} -returnCodes error -match glob -result {*final value*}

cleanupTests
