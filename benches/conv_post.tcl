# Conversion bench figures

source [file join [file dirname [info script]] .. scripts wave.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set setup [wave::read_setup [file join $folder conv.setup] {flo frf t0 t1 supply}]
dict with setup {}
set table [wave::read_table [file join $folder conv.data]]
set times [dict get $table time]

# Form the differential pin and output voltages
foreach {name plus minus} {rf v(rfp) v(rfn) lo v(lop) v(lon) if v(ifp) v(ifn)} {
    set $name [lmap p [dict get $table $plus] m [dict get $table $minus] {expr {$p - $m}}]
}
set common [lmap p [dict get $table v(ifp)] m [dict get $table v(ifn)] {expr {0.5 * ($p + $m)}}]

# Take each tone at the pins over the whole window
lassign [wave::tone $times $rf $frf $t0 $t1] rfAmplitude rfPhase
lassign [wave::tone $times $lo $flo $t0 $t1] loAmplitude loPhase
lassign [wave::tone $times $if [expr {$frf - $flo}] $t0 $t1] ifAmplitude ifPhase

# Supply current flows out of the source's positive node
set current [wave::mean $times [dict get $table i(vsup)] $t0 $t1]

puts [format "rf_pin_mv = %.4f" [expr {1e3 * $rfAmplitude}]]
puts [format "if_mv = %.4f" [expr {1e3 * $ifAmplitude}]]
puts [format "gain_db = %.3f" [wave::db [expr {$ifAmplitude / $rfAmplitude}]]]
puts [format "if_phase_deg = %.2f" [wave::if_phase_deg $ifPhase $rfPhase $loPhase]]
puts [format "power_mw = %.4f" [expr {-1e3 * $supply * $current}]]
puts [format "if_cm_v = %.4f" [wave::mean $times $common $t0 $t1]]
puts [format "if_offset_mv = %.4f" [expr {1e3 * [wave::mean $times $if $t0 $t1]}]]
