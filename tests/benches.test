# Bench arithmetic on a stand-in circuit

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts wave.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set pi [expr {acos(-1.0)}]

# Load the kit's MOS models, because the benches hold devices of their own
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set, and the bench tests need the kit's models"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set initFolder [makeDirectory spice_init]
set channel [open [file join $initFolder .spiceinit] w]
puts $channel "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc} {
    puts $channel "osdi '[file join $kit osdi $model.osdi]'"
}
close $channel

# Write a deck from a template with the kit's typical models and the stand-in cells
proc write_deck {folder title body parameters {standIn known_loop}} {
    global kit root
    set deck [open [file join $folder deck.sp] w]
    puts $deck $title
    puts $deck ".lib [file join $kit models cornerMOSlv.lib] mos_tt"
    puts $deck ".lib [file join $kit models cornerRES.lib] res_typ"
    puts $deck ".param vdd=1.2 [join [lmap {name value} $parameters {string cat $name = $value}]]"
    puts $deck ".include [file join $root tests cases $standIn.spice]"
    puts $deck $body
    close $deck

    # Put the stand-in beside the deck as cells.spice, where signoff puts the cells
    file copy -force [file join $root tests cases $standIn.spice] [file join $folder cells.spice]
    return [file join $folder deck.sp]
}

# Run one deck in its folder with the kit loaded and the project root set
# The exit code is kept in lastCode, because a deck that stops itself still prints what it had.
proc run_spice {deck} {
    global initFolder root env lastCode
    set saved [array get env]
    set env(SPICE_USERINIT_DIR) $initFolder
    set env(ROOT) $root
    set here [pwd]
    cd [file dirname $deck]
    try {
        set lastCode [catch {exec -ignorestderr ngspice -b $deck 2>@1} output]
        if {$lastCode && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "ngspice did not run: $output"
        }
    } finally {
        cd $here
        foreach name {SPICE_USERINIT_DIR ROOT} {
            if {[dict exists $saved $name]} {
                set env($name) [dict get $saved $name]
            } else {
                unset env($name)
            }
        }
    }
    return $output
}

# Run a project deck around the stand-in core and return what ngspice printed
# The stand-in has no leaves, so the routes between them are left out.
# The stand-in rests MID at 0.63 V and both outputs at 0.8 V unless told otherwise.
proc run_deck {bench parameters {tag {}} {standIn known_loop}} {
    global root
    set folder [makeDirectory run_$bench$tag]
    set text [read [set channel [open [file join $root benches $bench.sp]]]][close $channel]
    set lines [split $text \n]
    set body [lmap line [lrange $lines 1 end] {
        if {[string match ".include circuits/*" $line] || [string match "XROUTES *" $line]} continue
        set line
    }]
    set settings [dict merge {mid_dc 0.63 if_dc 0.8 if_split 0} $parameters]
    set deck [write_deck $folder [lindex $lines 0] [join $body \n] $settings $standIn]
    return [run_spice $deck]
}

# Return ratio of the stand-in loop at one frequency
proc known_loop {gain frequency} {
    global pi
    set w [expr {2 * $pi * $frequency}]

    # Z = R / (1 + j w R C) and the first pole 1 / (1 + j w R1 C1)
    set zDen [list 1.0 [expr {$w * 20e3 * 1.0e-12}]]
    set pDen [list 1.0 [expr {$w * 1e3 * 1.5915e-12}]]
    set reDen [expr {[lindex $zDen 0] * [lindex $pDen 0] - [lindex $zDen 1] * [lindex $pDen 1]}]
    set imDen [expr {[lindex $zDen 0] * [lindex $pDen 1] + [lindex $zDen 1] * [lindex $pDen 0]}]
    set magnitude [expr {$gain * 1e-3 * 20e3 / hypot($reDen, $imDen)}]
    set phase [expr {-atan2($imDen, $reDen) * 180 / $pi}]
    return [list $magnitude $phase]
}

# Find where the known loop crosses unity by bisection
proc known_crossover {gain} {
    set low 1e5
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [known_loop $gain $middle] 0] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

test cmloop-1.1 {low-frequency loop gain of a known loop} -body {
    set output [run_deck cmloop {loop_gain 1}]
    set measured [wave::figure $output cm_gain_lf_db]
    set expected [expr {20 * log10([lindex [known_loop 1 10e3] 0])}]
    expr {abs($measured - $expected) < 0.05}
} -result 1

test cmloop-1.2 {crossover and phase margin of a known loop} -body {
    set output [run_deck cmloop {loop_gain 1}]
    set crossover [known_crossover 1]
    set margin [expr {180 + [lindex [known_loop 1 $crossover] 1]}]
    list [expr {abs([wave::figure $output cm_crossover_mhz] * 1e6 / $crossover - 1) < 0.01}] \
        [expr {abs([wave::figure $output phase_margin_deg] - $margin) < 0.5}]
} -result {1 1}

test cmloop-1.3 {a phase margin that reads the loop backwards differs by far more than the tolerance} -body {
    set crossover [known_crossover 1]
    set margin [expr {180 + [lindex [known_loop 1 $crossover] 1]}]
    expr {abs((180 - $margin) - $margin) > 0.5}
} -result 1

test cmloop-1.4 {a loop under 10 dB at 1 MHz gets no phase margin} -body {
    set output [run_deck cmloop {loop_gain 0.1}]
    list [regexp {loop gain at 1 MHz is under 10 dB} $output] \
        [catch {wave::figure $output phase_margin_deg}]
} -result {1 1}

test cmloop-1.5 {IF pole of the stand-in, 1 kOhm against 0.2 pF and the 0.3 pF load} -body {
    set output [run_deck cmloop {loop_gain 1}]
    set expected [expr {1.0 / (2 * $pi * 1e3 * 0.5e-12) / 1e6}]
    expr {abs([wave::figure $output if_pole_mhz] / $expected - 1) < 0.01}
} -result 1

# Read the absorber copy's size from the cmloop deck
proc copy_size {} {
    global root
    set text [read [set channel [open [file join $root benches cmloop.sp]]]][close $channel]
    if {![regexp -line {^\.param absorber_w=(\S+) absorber_l=(\S+) absorber_ng=(\S+)$} $text -> width length fingers]} {
        error "cmloop.sp has no absorber size line"
    }
    return [list $width $length $fingers]
}

# Saturation margin of one absorber-sized PMOS, straight from its own vdss
proc device_margin_mv {gate drain} {
    lassign [copy_size] width length fingers
    set folder [makeDirectory run_device_[string map {. _} $drain]]
    set deck [write_deck $folder "absorber alone" [join [list \
        "VS s 0 1.2" "VG g 0 $gate" "VD d 0 $drain" \
        "XM d g s s sg13_lv_pmos w=$width l=$length ng=$fingers" \
        ".control" "op" "let margin = 1e3*(1.2 - $drain - @n.xm.nsg13_lv_pmos\[vdss\])" \
        "echo \"margin = \$&margin\"" ".endc" ".end"] \n] {mid_dc 0.63 if_dc 0.8 if_split 0 loop_gain 1}]
    return [wave::figure [run_spice $deck] margin]
}

test cmloop-2.1 {absorber margin of the stand-in against a lone device at the same bias} -body {
    set output [run_deck cmloop {loop_gain 1}]
    set expected [device_margin_mv 0.63 0.8]
    list [expr {$expected > 50 && $expected < 350}] \
        [expr {abs([wave::figure $output absorber_margin_p_mv] - $expected) < 0.5}] \
        [expr {abs([wave::figure $output absorber_margin_n_mv] - $expected) < 0.5}] \
        [expr {abs([wave::figure $output absorber_swing_mv] - $expected) < 3}]
} -result {1 1 1 1}

test cmloop-2.2 {outputs past the saturation edge give a negative margin and swing} -body {
    set output [run_deck cmloop {loop_gain 1 if_dc 1.12} _high]
    list [expr {[wave::figure $output absorber_margin_p_mv] < -20}] \
        [expr {[wave::figure $output absorber_swing_mv] < -20}]
} -result {1 1}

test cmloop-2.3 {the swing is that of the higher output, in either order} -body {
    set high [device_margin_mv 0.63 0.85]
    set low [device_margin_mv 0.63 0.8]
    set nHigher [run_deck cmloop {loop_gain 1 if_split 0.05} _split_up]
    set pHigher [run_deck cmloop {loop_gain 1 if_dc 0.85 if_split -0.05} _split_down]
    list [expr {$low - $high > 40}] \
        [expr {abs([wave::figure $nHigher absorber_swing_mv] - $high) < 3}] \
        [expr {abs([wave::figure $pHigher absorber_swing_mv] - $high) < 3}] \
        [expr {abs([wave::figure $pHigher absorber_margin_n_mv] - $low) < 0.5}]
} -result {1 1 1 1}

test cmloop-2.4 {the absorber copy has the size of XPP and XPN in if_load} -body {
    set text [read [set channel [open [file join $root circuits if_load.spice]]]][close $channel]
    set sizes {}
    foreach name {XPP XPN} {
        if {![regexp -line "^$name\\s+\\S+\\s+CMG\\s+VDD\\s+VDD\\s+sg13_lv_pmos\\s+w=(\\S+)\\s+l=(\\S+)\\s+ng=(\\S+)" \
                $text -> width length fingers]} {
            error "if_load has no absorber $name in the expected form"
        }
        lappend sizes [list $width $length $fingers]
    }
    list {*}$sizes
} -result [list [copy_size] [copy_size]]

test noise-1.1 {held gain and input density of a known resistor} -body {
    set output [run_deck noise {loop_gain 1}]
    set kT [expr {1.380649e-23 * 300.15}]
    set expected [expr {($pi / 2) * 1e9 * sqrt(4 * $kT * 1e3) / 10}]
    list [expr {abs([wave::figure $output held_gain] - 10) < 0.01}] \
        [expr {abs([wave::figure $output input_nv] / $expected - 1) < 0.01}]
} -result {1 1}

test noise-1.2 {a core with no poly resistors stops the noise deck at its device list} -body {
    set output [run_deck noise {loop_gain 1}]
    list [expr {$lastCode != 0}] [regexp {no poly resistor below xdut\.xtop\.xbias} $output] \
        [catch {wave::figure $output rppd_in_nv}]
} -result {1 1 1}

# Resistance of the stand-in's rsil at the test temperature
proc rsil_ohms {} {
    set folder [makeDirectory run_rsil]
    set deck [write_deck $folder "rsil alone" [join [list \
        "V1 a 0 0.1" "XR a 0 0 rsil w=0.5u l=100u" \
        ".control" "op" "let ohms = -0.1/i(v1)" "echo \"ohms = \$&ohms\"" ".endc" ".end"] \n] \
        {mid_dc 0 if_dc 0 if_split 0 loop_gain 1}]
    return [wave::figure [run_spice $deck] ohms]
}

test noise-1.3 {the rsil in the load cell reads its thermal noise, referred by the held gain} -body {
    set output [run_deck noise {loop_gain 1} _poly poly_loop]
    set kT [expr {1.380649e-23 * 300.15}]
    set ohms [rsil_ohms]
    set expected [expr {1e9 * sqrt(4 * $kT * $ohms)}]
    set total [wave::figure $output output_nv]
    list $lastCode [expr {$ohms > 500 && $ohms < 5000}] \
        [wave::figure $output rsil_count] [wave::figure $output rppd_count] \
        [expr {abs([wave::figure $output rsil_out_nv] / $expected - 1) < 0.03}] \
        [expr {abs([wave::figure $output rsil_in_nv] * 10 / [wave::figure $output rsil_out_nv] - 1) < 1e-3}] \
        [expr {abs([wave::figure $output rsil_share_pct] - 100 * ([wave::figure $output rsil_out_nv] / $total) ** 2) < 0.01}] \
        [expr {[wave::figure $output rppd_in_nv] > 0}]
} -result {0 1 1.0 1.0 1 1 1 1}

test benches-1.1 {no bench that CI runs reads a device vector inside the macro} -body {
    set found {}
    set benches {}
    foreach config [lsort [glob [file join $root signoff *.toml]]] {
        if {![string match *.limits.toml $config]} {
            lappend benches {*}[wave::read_tables $config bench]
        }
    }
    foreach bench $benches {
        if {[dict exists $bench deck]} {
            set path [file join $root [dict get $bench deck]]
        } else {
            set path [file join $root [lindex [dict get $bench command] end]]
        }
        set text [read [set channel [open $path]]][close $channel]
        foreach match [regexp -all -inline -nocase {@[a-z]*\.?xdut\.[^\s\[]*} $text] {
            lappend found "[dict get $bench name]: $match"
        }
    }
    list [llength $benches] $found
} -result {16 {}}

test benches-1.2 {the probe deck finds device vectors by the pattern that benches-1.1 refuses} -body {
    set text [read [set channel [open [file join $root benches probe.sp]]]][close $channel]
    expr {[llength [regexp -all -inline -nocase {@[a-z]*\.?xdut\.[^\s\[]*} $text]] > 4}
} -result 1

cleanupTests
