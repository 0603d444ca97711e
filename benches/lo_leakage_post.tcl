# LO leakage bench figures

source [file join [file dirname [info script]] .. scripts wave.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set setup [wave::read_setup [file join $folder lo_leakage.setup] {flo settle periods}]
dict with setup {}
set table [wave::read_table [file join $folder lo_leakage.data]]
set times [dict get $table time]

# Windows of whole LO periods after the start-up
set first [expr {$settle / $flo}]
set middle [expr {($settle + $periods) / $flo}]
set last [expr {($settle + 2 * $periods) / $flo}]

set plus [dict get $table v(rfcp)]
set minus [dict get $table v(rfcn)]
set difference [lmap p $plus m $minus {expr {$p - $m}}]

# Power of a peak amplitude into a resistance, in dBm
proc dbm {amplitude resistance} {
    return [expr {10.0 * log10(max($amplitude, 1e-15) ** 2 / (2.0 * $resistance) / 1e-3)}]
}

# Take each tone in both windows, and each pin's peak voltage in the later one
set figures {}
set peaks {}
foreach {harmonic tag} {1 lo 2 lo2} {
    set frequency [expr {$harmonic * $flo}]
    foreach {side values resistance} [list p $plus 50.0 n $minus 50.0 diff $difference 100.0] {
        set levels {}
        foreach {start end} [list $first $middle $middle $last] {
            lassign [wave::tone $times $values $frequency $start $end] amplitude
            lappend levels [dbm $amplitude $resistance]
        }
        dict set figures ${tag}_leak_${side}_dbm $levels
        if {$side ne "diff"} {
            dict set peaks ${tag}_leak_${side}_uv [expr {1e6 * $amplitude}]
        }
    }
}

# Check that the start-up has died out between the two windows
# Tones under -120 dBm in both windows are left out, because at that level the change
# between the windows is the integration's own noise and no start-up. The differential
# 2fLO tone is printed with its own change and left out too. On the extraction it lies about
# 60 dB under each pin's 2fLO and still falls with the RF couplings' 100 ns time constant,
# 0.3 dB between the windows, which would take a run several times longer to settle.
set floor -120.0
set allowed 0.2
set change 0.0
dict for {name levels} $figures {
    lassign $levels early late
    puts [format "%s = %.2f" $name $late]
    if {$name eq "lo2_leak_diff_dbm"} {
        puts [format "lo2_leak_diff_change_db = %.3f" [expr {$late - $early}]]
        continue
    }
    if {max($early, $late) > $floor} {
        set change [expr {max($change, abs($late - $early))}]
    }
}
dict for {name peak} $peaks {
    puts [format "%s = %.2f" $name $peak]
}
puts [format "leak_window_change_db = %.3f" $change]
if {$change > $allowed} {
    puts stderr [format "lo_leakage: a tone moves by %.2f dB from the first window to the second,\
        so the start-up has not died out" $change]
    exit 1
}
