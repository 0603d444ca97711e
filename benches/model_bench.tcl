# Mixer model fit and check

set root [pwd]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts twotone.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set supply [wave::Number $env(SIGNOFF_VDD) SIGNOFF_VDD]

# LO, IF and the bench load of each output
set loFrequency 915e6
set period [expr {1.0 / $loFrequency}]
set edge 40e-12
set ifFrequency 5e6
set rfFrequency 920e6
set benchLoad 0.3e-12

# Sweep ranges
# The held output reaches triode near 56 mV of input at the slow corner, so the loaded sweep
# stays within 30 mV. The transconductor alone is swept over the full 0.3 V.
set heldRange 0.3
set loadedRange 0.03
set commutationInput 20e-3

# Write a deck in its own folder, run it and return its log
proc simulate {name text {strict 0}} {
    global folder
    set runFolder [file join $folder $name]
    file mkdir $runFolder
    set deck [file join $runFolder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    puts "model bench: running $name"
    set code [catch {exec -ignorestderr sh -c "cd '$runFolder' && ngspice -b $name.sp 2>&1"} log]
    set channel [open [file join $runFolder $name.log] w]
    puts $channel $log
    close $channel
    set problem [wave::simulation_problem $log $strict]
    if {$code || $problem ne ""} {
        error "$name run failed: [expr {$problem ne "" ? $problem : [string range $log end-800 end]}]"
    }
    return $log
}

# Open a deck on the cells that signoff gives
proc deck {title} {
    global env
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
}

# Rewrite a bench deck of the whole macro onto other cells
# Each block named in drop, from its comment to the next blank line, is left out, and so are
# saved vectors inside the macro, which a model does not have.
proc retarget {path title macro {drop {}}} {
    set text [wave::Text $path "bench deck" DECK]
    set include ".include circuits/shim_rail.spice"
    if {[string first $include $text] < 0} {
        error "$path does not include the macro as \"$include\""
    }
    foreach label $drop {
        set start [string first "\n* $label\n" $text]
        if {$start < 0} {
            error "$path has no block \"$label\" to leave out"
        }
        set end [string first "\n\n" $text [expr {$start + 1}]]
        set text [string replace $text $start [expr {$end - 1}] ""]
    }
    if {[llength $drop]} {
        regsub -all {\s+v\(xdut\.xtop\.[^)]*\)} $text "" text
    }
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    return "[deck $title][string map [list $include ".include $macro" ".include circuits/" ".include $::root/circuits/"] $body]"
}

# Print one figure
proc report {name format value} {
    puts [format "%s = $format" $name $value]
}

try {
    set macro [file join $root circuits shim_rail.spice]

    # Take the IF common mode and the RF bias from the macro's operating point
    set log [simulate op "[deck {shim-rail operating point}]
.include $macro
VSUP vdd 0 {vdd}
IREF vdd iref 10u
VRFP rfsp 0 0
VRFN rfsn 0 0
RSP rfsp rfcp 50
RSN rfsn rfcn 50
CCP rfcp rfp 10n
CCN rfcn rfn 10n
VLOP losp 0 {vdd}
VLON losn 0 0
RLP losp lop 50
RLN losn lon 50
VT5 t5 0 0
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
CLP ifp 0 0.3p
CLN ifn 0 0.3p
XDUT vdd 0 rfp rfn lop lon ifp ifn iref vdd t5 t4 t3 t2 t1 t0 shim_rail
.control
set num_threads=1
op
let if_cm = (v(ifp)+v(ifn))/2
let rf_bias = (v(rfp)+v(rfn))/2
print if_cm rf_bias
.endc
.end
"]
    set commonMode [wave::figure $log if_cm]
    set bias [wave::figure $log rf_bias]
    report op_if_cm_v %.4f $commonMode
    report rf_bias_v %.4f $bias

    # Sweep pair A with its switch on and both drains held at the common mode
    set heldPair "VSUP vdd 0 {vdd}
VDA drva 0 {vdd}
VDB drvb 0 0
VIN vin 0 0 ac 1
BRP rfp 0 v=$bias+v(vin)/2
BRN rfn 0 v=$bias-v(vin)/2
XCORE vdd 0 rfp rfn drva drvb ifp ifn gm_core
"
    set log [simulate held "[deck {shim-rail transconductor, drains held}]$heldPair
VIFP ifp 0 $commonMode
VIFN ifn 0 $commonMode
.control
set num_threads=1
dc vin -$heldRange $heldRange [expr {$heldRange / 60}]
let current = i(vifp)-i(vifn)
set wr_singlescale
set wr_vecnames
wrdata held.data current
ac lin 1 $rfFrequency $rfFrequency
let gm_rf = mag(i(vifp)-i(vifn))
let gm_rf_phase = 180/pi*cph(i(vifp)-i(vifn))
print gm_rf gm_rf_phase
ac lin 1 1e3 1e3
let gm_low = mag(i(vifp)-i(vifn))
print gm_low
.endc
.end
"]
    set table [wave::read_table [file join $folder held held.data]]
    set held [model_fit::transconductor [dict get $table v-sweep] [dict get $table current] $heldRange]
    dict with held {}

    # Scale the DC fit to the pair's transconductance at the RF
    set ratio [expr {[wave::figure $log gm_rf] / [wave::figure $log gm_low]}]
    set rfPhase [wave::figure $log gm_rf_phase]
    set g1 [expr {$g1 * $ratio}]
    set g3 [expr {$g3 * $ratio}]
    report rf_gm_ratio %.4f $ratio
    report rf_gm_phase_deg %.2f $rfPhase
    report g1_ms %.4f [expr {1e3 * $g1}]
    report transconductor_g3_ma_v3 %.4f [expr {1e3 * $g3}]
    report transconductor_iip3_dbm %.2f [model_fit::iip3_dbm $g1 $g3]

    # Sweep the same pair into if_load, the output stage it drives
    simulate loaded "[deck {shim-rail transconductor into its load}]$heldPair
XLOAD vdd 0 ifp ifn mid mid if_load
.control
set num_threads=1
dc vin -$loadedRange $loadedRange [expr {$loadedRange / 60}]
let output = v(ifp)-v(ifn)
set wr_singlescale
set wr_vecnames
wrdata loaded.data output
.endc
.end
"
    set table [wave::read_table [file join $folder loaded loaded.data]]
    set loaded [model_fit::cubic_ratio [dict get $table v-sweep] [dict get $table output] $loadedRange]
    set heldGain [dict get $loaded linear]
    report held_gain_vv %.3f $heldGain
    report held_iip3_dbm %.2f [model_fit::iip3_dbm 1.0 [dict get $loaded ratio]]

    # Take each output's load from an .ac of if_load driven by the held pair
    # Half the differential test current enters IFP and half leaves IFN, as in the model.
    set log [simulate load "[deck {shim-rail output load}]VSUP vdd 0 {vdd}
VDA drva 0 {vdd}
VDB drvb 0 0
VRP rfp 0 $bias
VRN rfn 0 $bias
XCORE vdd 0 rfp rfn drva drvb ifp ifn gm_core
XLOAD vdd 0 ifp ifn mid mid if_load
CLP ifp 0 0.3p
CLN ifn 0 0.3p
IACP 0 ifp dc 0 ac 0.5
IACN ifn 0 dc 0 ac 0.5
.control
set num_threads=1
ac lin 1 $ifFrequency $ifFrequency
let load_real = real(v(ifp)-v(ifn))
let load_imaginary = imag(v(ifp)-v(ifn))
print load_real load_imaginary
.endc
.end
"]
    set loadReal [wave::figure $log load_real]
    set loadImaginary [wave::figure $log load_imaginary]
    set load [model_fit::load $loadReal $loadImaginary $ifFrequency]
    set resistance [dict get $load r]
    set capacitance [expr {[dict get $load c] - $benchLoad}]
    if {$capacitance < 0.0} {
        error [format "output load of %.1f fF is below the %.0f fF bench load" \
            [expr {1e15 * [dict get $load c]}] [expr {1e15 * $benchLoad}]]
    }
    report load_r_kohm %.3f [expr {1e-3 * $resistance}]
    report load_c_ff %.1f [expr {1e15 * $capacitance}]

    # Commutate gm_core from lo_buffer with a DC input of each sign and the drains held
    # The LO edges couple into the held drains through the extracted wiring whatever the input,
    # so half the difference of the two runs is taken as the commutated signal current.
    set settle 5.5e-9
    set stop [expr {$settle + 10 * $period + 50e-12}]
    set plus [expr {$bias + $commutationInput / 2}]
    set minus [expr {$bias - $commutationInput / 2}]
    simulate commutation "[deck {shim-rail commutation}]VSUP vdd 0 {vdd}
VLOP losp 0 pulse(0 {vdd} 0 $edge $edge [expr {$period / 2 - $edge}] $period)
VLON losn 0 pulse({vdd} 0 0 $edge $edge [expr {$period / 2 - $edge}] $period)
RLP losp lop 50
RLN losn lon 50
XLO vdd 0 lop lon vdd drva drvb lo_buffer
CWDA drva 0 8f
CWDB drvb 0 8f
VRP rfp 0 $plus
VRN rfn 0 $minus
VIFP ifp 0 $commonMode
VIFN ifn 0 $commonMode
XCORE vdd 0 rfp rfn drva drvb ifp ifn gm_core
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
[join [lmap {name positive negative} [list plus $plus $minus minus $minus $plus] {
    string cat "alter vrp dc = $positive\nalter vrn dc = $negative\ntran 1p $stop $settle 2p\n" \
        "let current = i(vifp)-i(vifn)\nlinearize current\nwrdata $name.data current\ndestroy all"
}] \n]
.endc
.end
"
    lassign [lmap name {plus minus} {wave::read_table [file join $folder commutation $name.data]}] \
        plusTable minusTable
    set times [dict get $plusTable time]
    if {$times ne [dict get $minusTable time]} {
        error "the two commutation runs were not written on the same time grid"
    }
    set signal [lmap up [dict get $plusTable current] down [dict get $minusTable current] {
        expr {0.5 * ($up - $down)}
    }]
    set measured [model_fit::efficiency $times $signal $loFrequency \
        [lindex $times 0] [expr {[lindex $times 0] + 10 * $period}]]
    set efficiency [dict get $measured efficiency]
    # The model's g1 is real, so its lag also carries the pair's phase at the RF, which
    # moves the IF exactly as an LO delay of the opposite sign does
    set pathDelay [model_fit::path_delay [dict get $measured phase] $loFrequency $edge]
    set modelDelay [model_fit::model_delay $pathDelay $rfPhase $loFrequency]
    set commutation [model_fit::commutation $efficiency $supply $edge $period $modelDelay]
    report commutation_efficiency %.4f $efficiency
    report lo_path_delay_ps %.1f [expr {1e12 * $pathDelay}]
    report model_delay_ps %.1f [expr {1e12 * $modelDelay}]
    report lo_lag_ps %.1f [expr {1e12 * [dict get $commutation tau]}]
    report vlo_mv %.2f [expr {1e3 * [dict get $commutation vlo]}]
    report eta %.4f [dict get $commutation eta]

    # Refer the output stage's cubic to the IF swing of the running mixer
    set ifGain [model_fit::if_gain $g1 $efficiency $loadReal $loadImaginary]
    set mixerCubic [model_fit::mixer_cubic $g1 $g3 $heldGain [dict get $loaded ratio] $ifGain]
    set fitted [model_fit::iip3_dbm $g1 $mixerCubic]
    report g3_ma_v3 %.4f [expr {1e3 * $mixerCubic}]
    report fitted_iip3_dbm %.2f $fitted

    # Write the model card, with the macro's pins around the compiled model
    # IREF returns to VSS through the resistance that puts it at VB with the 10 uA reference.
    # The model has no trim and no power-down, so the TRIM pins and EN are left open inside.
    # The conversion run reads only the IF phase, which needs no 2 ps step, because the lag
    # stretches the commutation edge to about a hundred ps
    foreach {name file step} {card shim_rail_model.spice {} phaseCard shim_rail_phase.spice " maxstep=10e-12"} {
        set $name [file join $folder $file]
        set channel [open [set $name] w]
        puts $channel "* shim-rail model, fitted at $env(SIGNOFF_CORNER)
.model shim_rail_fit shim_rail_model g1=$g1 g3=$mixerCubic ios=$offset
+ vlo=[dict get $commutation vlo] eta=[dict get $commutation eta] tau=[dict get $commutation tau]
+ rl=$resistance cl=$capacitance vcm=$commonMode vb=$bias rb=10k$step
.subckt shim_rail VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
NMIX VDD VSS RFP RFN LOP LON IFP IFN shim_rail_fit
RREF IREF VSS [expr {$bias / 10e-6}]
.ends shim_rail"
        close $channel
    }

    # Check the model's operating point, which must converge without stepping
    set twotoneDeck [retarget [file join $root benches twotone.sp] {shim-rail model two-tone} $card {{estimated routes between the leaves}}]
    set controlAt [string first ".control" $twotoneDeck]
    set log [simulate model_op "[string range $twotoneDeck 0 $controlAt-1].control
set num_threads=1
op
let if_cm = (v(ifp)+v(ifn))/2
print if_cm
.endc
.end
" 1]
    set modelCommonMode [wave::figure $log if_cm]

    # Run the two-tone bench on the model
    simulate model_twotone $twotoneDeck 1
    set result [twotone::folder [file join $folder model_twotone]]
    set lower [dict get $result low]

    # Check the model's two-tone against its own fitted cubic
    # A mismatch means the simulation, not the fit, is wrong, for example a time step too long
    # for the commutation edge.
    if {abs([dict get $result iip3_dbm] - $fitted) > 0.2 || abs([dict get $result slope worst] - 3.0) > 0.1} {
        error [format "model two-tone reads IIP3 %.2f dBm with IM3 slope %.2f against %.2f dBm fitted" \
            [dict get $result iip3_dbm] [dict get $result slope worst] $fitted]
    }
    set modelGain [wave::db [expr {[dict get $lower out1_mv] / [dict get $lower pin1_mv]}]]

    # Run the conversion bench on the model and on the transistors
    set conversion [file join $root benches conv.sp]
    foreach {name view strict drop} [list model_conv $phaseCard 1 {{time the LO path from the LOP pin to the source nodes} {estimated routes between the leaves}} \
            transistor $macro 0 {}] {
        simulate $name [retarget $conversion {shim-rail conversion} $view $drop] $strict
        set env(SIGNOFF_DIR) [file join $folder $name]
        set post($name) [exec tclsh [file join $root benches conv_post.tcl]]
        set env(SIGNOFF_DIR) $folder
    }
    set modelPhase [wave::figure $post(model_conv) if_phase_deg]
    set transistorPhase [wave::figure $post(transistor) if_phase_deg]
    set transistorGain [wave::figure $post(transistor) gain_db]
    set transistorCommonMode [wave::figure $post(transistor) if_cm_v]

    # Stop on a model whose IF comes out inverted
    model_fit::if_sign $modelPhase $transistorPhase
} on error {message} {
    puts stderr "model bench: $message"
    exit 1
}

report if_cm_v %.4f $modelCommonMode
report transistor_if_cm_v %.4f $transistorCommonMode
report model_if_phase_deg %.2f $modelPhase
report transistor_if_phase_deg %.2f $transistorPhase
report if_phase_difference_deg %.2f [expr {$modelPhase - $transistorPhase}]
report gain_db %.3f $modelGain
report transistor_gain_db %.3f $transistorGain
report gain_difference_db %.3f [expr {$modelGain - $transistorGain}]
report gain_error_db %.3f [expr {abs($modelGain - $transistorGain)}]
report im3_slope %.3f [dict get $result slope worst]
report iip3_dbm %.3f [dict get $result iip3_dbm]
