# Model fit arithmetic

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval model_fit {
    namespace export polynomial transconductor cubic_ratio load plateaus efficiency \
        lo_share commutation iip3_dbm mixer_cubic if_sign
    variable pi [expr {acos(-1.0)}]
}

# Least-squares polynomial of a sweep, over |x| <= range
# x is scaled by the range before the normal equations are formed, so that a fifth power of
# 30 mV does not vanish beside the constant term.
proc model_fit::polynomial {xs ys range degree} {
    set range [wave::Number $range "fit range"]
    if {$range <= 0.0} {
        error "fit range must be positive, got $range" {} [list MODEL FIT]
    }
    if {![string is integer -strict $degree] || $degree < 1} {
        error "polynomial degree must be a positive integer, got \"$degree\"" {} [list MODEL FIT]
    }
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] sweep points against [llength $ys] values" {} [list MODEL FIT]
    }
    set size [expr {$degree + 1}]

    # Accumulate the normal equations
    for {set i 0} {$i < $size} {incr i} {
        set right($i) 0.0
        for {set j 0} {$j < $size} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    set used 0
    foreach x $xs y $ys {
        set x [wave::Number $x "sweep point"]
        set y [wave::Number $y "sweep value"]
        if {abs($x) > $range * (1.0 + 1e-9)} {
            continue
        }
        incr used
        set u [expr {$x / $range}]
        for {set i 0} {$i < $size} {incr i} {
            set right($i) [expr {$right($i) + pow($u, $i) * $y}]
            for {set j 0} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + pow($u, $i + $j)}]
            }
        }
    }
    if {$used < 2 * $size} {
        error "only $used sweep points lie within $range, at least [expr {2 * $size}] are needed" \
            {} [list MODEL FIT]
    }

    # Solve by elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($matrix($i,$k)) > abs($matrix($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$k)) < 1e-12} {
            error "sweep points do not determine a degree $degree polynomial" {} [list MODEL FIT]
        }
        if {$pivot != $k} {
            for {set j 0} {$j < $size} {incr j} {
                lassign [list $matrix($k,$j) $matrix($pivot,$j)] matrix($pivot,$j) matrix($k,$j)
            }
            lassign [list $right($k) $right($pivot)] right($pivot) right($k)
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$matrix($i,$k) / $matrix($k,$k)}]
            for {set j $k} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($k,$j)}]
            }
            set right($i) [expr {$right($i) - $factor * $right($k)}]
        }
    }
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $right($i)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $matrix($i,$j) * $scaled($j)}]
        }
        set scaled($i) [expr {$sum / $matrix($i,$i)}]
    }

    # Undo the scaling
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients [expr {$scaled($i) / pow($range, $i)}]
    }
    return $coefficients
}

# Linear and cubic terms of a transconductor sweep, with its offset
proc model_fit::transconductor {xs ys range} {
    lassign [polynomial $xs $ys $range 5] offset linear - cubic
    if {$linear == 0.0} {
        error "sweep shows no linear term" {} [list MODEL FIT]
    }
    return [dict create g1 $linear g3 $cubic offset $offset]
}

# Cubic over linear term of a sweep, in 1/V^2
proc model_fit::cubic_ratio {xs ys range} {
    set fit [transconductor $xs $ys $range]
    return [dict create linear [dict get $fit g1] ratio [expr {[dict get $fit g3] / [dict get $fit g1]}]]
}

# Shunt R and C of one output from its impedance at one frequency
proc model_fit::load {real imaginary freq} {
    variable pi
    set real [wave::Number $real "load impedance, real part"]
    set imaginary [wave::Number $imaginary "load impedance, imaginary part"]
    set freq [wave::Number $freq "load frequency"]
    set magnitude [expr {$real * $real + $imaginary * $imaginary}]
    if {$freq <= 0.0 || $magnitude == 0.0} {
        error "load needs a positive frequency and a nonzero impedance" {} [list MODEL LOAD]
    }
    set conductance [expr {$real / $magnitude}]
    set susceptance [expr {-$imaginary / $magnitude}]
    if {$conductance <= 0.0 || $susceptance < 0.0} {
        error [format "load of %.6g%+.6gj Ohm is not a resistor in parallel with a capacitor" \
            $real $imaginary] {} [list MODEL LOAD]
    }
    return [dict create r [expr {1.0 / $conductance}] c [expr {$susceptance / (2.0 * $pi * $freq)}]]
}

# Plateaus of a square-like waveform on a uniform grid
# The median of the samples above the overall median is the upper plateau, whatever spikes
# and transitions the waveform has, as long as each plateau fills most of its half-period.
proc model_fit::plateaus {values} {
    set count [llength $values]
    if {$count < 8} {
        error "a waveform of $count samples has no plateaus" {} [list MODEL PLATEAU]
    }
    set sorted [lsort -real [lmap value $values {wave::Number $value "waveform sample"}]]
    set half [expr {$count / 2}]
    set lower [lrange $sorted 0 [expr {$half - 1}]]
    set upper [lrange $sorted $half end]
    return [list [lindex $upper [expr {[llength $upper] / 2}]] [lindex $lower [expr {[llength $lower] / 2}]]]
}

# LO fundamental of a commutated current against an ideal square between its plateaus
proc model_fit::efficiency {times values freq t0 t1} {
    variable pi
    lassign [wave::tone $times $values $freq $t0 $t1] amplitude phase
    lassign [wave::Window $times $values $t0 $t1] - windowValues
    lassign [plateaus $windowValues] high low
    set swing [expr {0.5 * ($high - $low)}]
    if {$swing <= 0.0} {
        error "commutated current has no swing between its plateaus" {} [list MODEL COMMUTATION]
    }
    return [dict create efficiency [expr {$amplitude / (4.0 / $pi * $swing)}] \
        fundamental $amplitude phase $phase high $high low $low]
}

# Delay of a commutated fundamental behind the LO source, whose rising edge starts at t = 0
# The source's fundamental peaks at the middle of its high half, so it reads -pi/2 - w edge/2.
proc model_fit::path_delay {phase freq edge} {
    variable pi
    set omega [expr {2.0 * $pi * [wave::Number $freq "LO frequency"]}]
    set source [expr {-0.5 * $pi - 0.5 * $omega * [wave::Number $edge "LO edge"]}]
    set delay [expr {($source - [wave::Number $phase "commutation phase"]) / $omega}]
    set period [expr {2.0 * $pi / $omega}]
    return [expr {$delay - $period * round($delay / $period)}]
}

# Delay of the model's LO lag, with the transconductor's phase at the RF in degrees folded in
proc model_fit::model_delay {pathDelay rfPhase loFrequency} {
    variable pi
    set omega [expr {2.0 * $pi * [wave::Number $loFrequency "LO frequency"]}]
    return [expr {[wave::Number $pathDelay "LO path delay"] \
        + [wave::Number $rfPhase "RF phase"] * $pi / 180.0 / $omega}]
}

# Fundamental share and delay of eta tanh(v / vlo), where v is the LO through a first-order lag
proc model_fit::lo_drive {vlo swing edge period tau} {
    variable pi
    foreach name {vlo swing edge period} {
        set $name [wave::Number [set $name] "LO $name"]
        if {[set $name] <= 0.0} {
            error "LO $name must be positive" {} [list MODEL LO]
        }
    }
    set tau [wave::Number $tau "LO lag"]
    if {$tau < 0.0} {
        error "LO lag must not be negative" {} [list MODEL LO]
    }
    if {2.0 * $edge >= $period} {
        error "LO edges of $edge s do not fit a period of $period s" {} [list MODEL LO]
    }

    # Step the lag exactly, with the rising edge centred on t = 0, until the periodic state
    set steps 4000
    set step [expr {$period / $steps}]
    set decay [expr {$tau > 0.0 ? exp(-$step / $tau) : 0.0}]
    set periods [expr {$tau > 0.0 ? int(ceil(20.0 * $tau / $period)) + 1 : 1}]
    set lagged -1.0
    for {set cycle 0} {$cycle < $periods} {incr cycle} {
        set inPhase 0.0
        set quadrature 0.0
        for {set k 0} {$k < $steps} {incr k} {
            set time [expr {($k + 0.5) * $step - 0.25 * $period}]
            set phase [expr {$time < 0.25 * $period ? $time : 0.5 * $period - $time}]
            set level [expr {abs($phase) >= 0.5 * $edge ? ($phase > 0 ? 1.0 : -1.0) : 2.0 * $phase / $edge}]
            set lagged [expr {$level + ($lagged - $level) * $decay}]
            set drive [expr {tanh($swing * $lagged / $vlo)}]
            set angle [expr {2.0 * $pi * $time / $period}]
            set inPhase [expr {$inPhase + $drive * sin($angle)}]
            set quadrature [expr {$quadrature + $drive * cos($angle)}]
        }
    }
    set fundamental [expr {2.0 * hypot($inPhase, $quadrature) / $steps}]
    set delay [expr {atan2(-$quadrature, $inPhase) * $period / (2.0 * $pi)}]
    return [dict create share [expr {$fundamental / (4.0 / $pi)}] delay $delay]
}

# LO fundamental of tanh(v_LO / vlo), as a share of an ideal square's
# v_LO is the differential LO of the bench, a trapezoid between -swing and +swing.
proc model_fit::lo_share {vlo swing edge period} {
    return [dict get [lo_drive $vlo $swing $edge $period 0.0] share]
}

# Find the lag whose commutation fundamental trails the LO by the measured delay
proc model_fit::lag {vlo swing edge period delay} {
    set delay [wave::Number $delay "LO path delay"]
    if {$delay <= 0.0} {
        error "LO path delay of $delay s is not positive" {} [list MODEL LAG]
    }
    set low 0.0
    set high $period
    if {[dict get [lo_drive $vlo $swing $edge $period $high] delay] < $delay} {
        error "LO path delay of $delay s is beyond a lag of one period" {} [list MODEL LAG]
    }
    for {set iteration 0} {$iteration < 30} {incr iteration} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[dict get [lo_drive $vlo $swing $edge $period $middle] delay] < $delay} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Model vlo, eta and the LO lag for a measured commutation efficiency and delay
# vlo is held at a quarter of the LO swing, where tanh gives 99.9 percent of a square, and eta
# carries the measured efficiency, above or below 1. The transistors' own buffer squares the LO,
# so a vlo fitted to their losses would make the model's gain follow the driver's edges instead.
proc model_fit::commutation {efficiency swing edge period {delay 0.0}} {
    set efficiency [wave::Number $efficiency "commutation efficiency"]
    if {$efficiency <= 0.0} {
        error "commutation efficiency must be positive, got $efficiency" {} [list MODEL LO]
    }
    set vlo [expr {0.25 * [wave::Number $swing "LO swing"]}]
    set tau [expr {$delay == 0.0 ? 0.0 : [lag $vlo $swing $edge $period $delay]}]
    set share [dict get [lo_drive $vlo $swing $edge $period $tau] share]
    return [dict create vlo $vlo eta [expr {$efficiency / $share}] tau $tau]
}

# IF gain of the running mixer, from the held pair, its load and the commutation
proc model_fit::if_gain {g1 efficiency real imaginary} {
    variable pi
    foreach name {g1 efficiency real imaginary} {
        set $name [wave::Number [set $name] $name]
    }
    return [expr {2.0 / $pi * $efficiency * abs($g1) * hypot($real, $imaginary)}]
}

# Input IIP3 per tone, from the differential pin voltage into 100 Ohm
proc model_fit::iip3_dbm {g1 g3} {
    set g1 [wave::Number $g1 g1]
    set g3 [wave::Number $g3 g3]
    if {$g1 == 0.0 || $g3 == 0.0} {
        error "IIP3 needs nonzero linear and cubic terms" {} [list MODEL IIP3]
    }
    set amplitude [expr {4.0 / 3.0 * abs($g1 / $g3)}]
    return [expr {10.0 * log10($amplitude / 200.0 / 1e-3)}]
}

# Cubic of the mixer's transconductance, output stage included
# The loaded sweep adds the output stage's cubic, which acts on the output voltage. The held
# output swings heldGain times the input, while the running mixer's IF swings only ifGain times
# it, so that part is scaled by (ifGain / heldGain)^2 before it joins the transconductor's.
proc model_fit::mixer_cubic {g1 g3 heldGain heldRatio ifGain} {
    foreach name {g1 g3 heldGain heldRatio ifGain} {
        set $name [wave::Number [set $name] $name]
    }
    if {$g1 == 0.0 || $heldGain <= 0.0 || $ifGain <= 0.0} {
        error "mixer cubic needs nonzero g1 and positive gains" {} [list MODEL CUBIC]
    }
    set ownRatio [expr {$g3 / $g1}]
    set outputRatio [expr {$heldRatio - $ownRatio}]
    set ratio [expr {$ownRatio + $outputRatio * pow($ifGain / $heldGain, 2)}]
    return [expr {$g1 * $ratio}]
}

# Refuse a model whose IF comes out inverted, as the function row judges the transistors
proc model_fit::if_sign {modelPhase transistorPhase} {
    set modelPhase [wave::Number $modelPhase "model IF phase"]
    set transistorPhase [wave::Number $transistorPhase "transistor IF phase"]
    if {$modelPhase >= 90.0} {
        error [format "model IF phase of %.1f deg has the wrong sign (transistors %.1f deg)" \
            $modelPhase $transistorPhase] {} [list MODEL SIGN]
    }
    return $modelPhase
}
