# VREF input figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts vref_input_figures.tcl]

# Build a step run with a known time constant
# The clock has 50 ns cycles from 10 ns, and the pin follows an exponential from the step. A kick
# lifts the pin between 0.3 and 12 ns after each clock edge, and a glitch moves it by a given
# voltage for one cycle that starts at a given time.
proc synthetic_step {args} {
    set options [dict merge {
        tau 1.7e-6 step 0.08 kick 0 cycles 305 step_at 245e-9 moved ""
        glitch_at -1 glitch 0
    } $args]
    dict with options {}
    if {$moved eq ""} {set moved $step}
    set period 50e-9
    set first 10e-9
    set offsets {0 0.3e-9 2e-9 12e-9 25e-9 25.3e-9 40e-9 49e-9}
    set points [list 0.0 $step_at]
    for {set k 0} {$k < $cycles} {incr k} {
        foreach offset $offsets {
            lappend points [expr {$first + $k * $period + $offset}]
        }
    }
    set table [dict create time {} ck {} vref_pin {}]
    foreach time [lsort -real -unique $points] {
        set local [expr {$time - $first - floor(($time - $first) / $period) * $period}]

        # Clock with 0.3 ns edges
        if {$time < $first} {
            set ck 0.0
        } elseif {$local < 0.3e-9} {
            set ck [expr {1.8 * $local / 0.3e-9}]
        } elseif {$local < 25e-9} {
            set ck 1.8
        } elseif {$local < 25.3e-9} {
            set ck [expr {1.8 * (1.0 - ($local - 25e-9) / 0.3e-9)}]
        } else {
            set ck 0.0
        }

        # Exponential from the step, kick and glitch
        set pin 0.5
        if {$time > $step_at} {
            set pin [expr {0.5 + $moved * (1 - exp(-($time - $step_at) / $tau))}]
        }
        if {$time >= $first && $local >= 0.3e-9 && $local < 12e-9} {
            set pin [expr {$pin + $kick}]
        }
        if {$glitch_at >= 0 && $time >= $glitch_at && $time < $glitch_at + $period} {
            set pin [expr {$pin + $glitch}]
        }
        dict lappend table time $time
        dict lappend table ck $ck
        dict lappend table vref_pin $pin
    }
    return $table
}

proc step_meta {args} {
    dict merge {period 50e-9 vdd 1.8 step_at 245e-9 step 0.08 final_cycles 20 hold_cycles 60} $args
}

# Build an .ac table of a pin with a known capacitance and series resistance
# A sign of -1 turns the current probe round.
proc synthetic_ac {capacitance {resistance 0} {sign 1}} {
    set table [dict create frequency {} current_real {} current_imag {} voltage_real {} voltage_imag {}]
    foreach frequency {1e4 1e5 1e6} {
        set omega [expr {2 * acos(-1) * $frequency}]

        # Divide 1 V between 10 kohm and the pin, then take the pin's current and voltage
        set zReal [expr {double($resistance)}]
        set zImag [expr {-1.0 / ($omega * $capacitance)}]
        set totalReal [expr {$zReal + 1e4}]
        set totalMagnitude [expr {$totalReal ** 2 + $zImag ** 2}]
        set currentReal [expr {$totalReal / $totalMagnitude}]
        set currentImag [expr {-$zImag / $totalMagnitude}]
        dict lappend table frequency $frequency
        dict lappend table current_real [expr {$sign * $currentReal}]
        dict lappend table current_imag [expr {$sign * $currentImag}]
        dict lappend table voltage_real [expr {$currentReal * $zReal - $currentImag * $zImag}]
        dict lappend table voltage_imag [expr {$currentReal * $zImag + $currentImag * $zReal}]
    }
    return $table
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Check tau and settling against expected values in us
proc step_result {figures expectedTau expectedSettle {suffix ""}} {
    list [near [dict get $figures tau${suffix}_us] $expectedTau 0.01] \
        [near [dict get $figures settle${suffix}_us] $expectedSettle 0.05]
}

test vref-up-known {a step up with tau 1.7 us settles to 1 mV in 1.7 ln(80) us} {
    step_result [vref_input::step_figures "" [synthetic_step] [step_meta]] 1.7 7.45
} {1 1}

test vref-down-known {a step down gives the same figures under its own names} {
    step_result [vref_input::step_figures _down [synthetic_step step -0.08] [step_meta step -0.08]] 1.7 7.45 _down
} {1 1}

test vref-half-tau {half the time constant halves both figures} {
    step_result [vref_input::step_figures "" [synthetic_step tau 0.85e-6] [step_meta]] 0.85 3.72
} {1 1}

test vref-kick {a kick after each clock edge leaves the figures alone} {
    step_result [vref_input::step_figures "" [synthetic_step kick 0.9e-3] [step_meta]] 1.7 7.45
} {1 1}

test vref-late-glitch {a glitch out of the band after settling moves the settling to its end} {
    set figures [vref_input::step_figures "" [synthetic_step glitch_at 9.99e-6 glitch 2e-3] [step_meta]]
    near [dict get $figures settle_us] 9.79 0.01
} 1

test vref-small-glitch {a glitch inside the band leaves the settling alone} {
    set figures [vref_input::step_figures "" [synthetic_step glitch_at 9.99e-6 glitch 0.5e-3] [step_meta]]
    near [dict get $figures settle_us] 7.45 0.05
} 1

test vref-never-settles {a step with tau 6 us still drifts at the end and fails} -body {
    vref_input::step_figures "" [synthetic_step tau 6e-6] [step_meta]
} -returnCodes error -match glob -result {*still drifts*}

test vref-settles-late {a step that settles too close to the end of the run fails} -body {
    vref_input::step_figures "" [synthetic_step tau 3e-6] [step_meta]
} -returnCodes error -match glob -result {*for only*cycles*}

test vref-wrong-sign {a pin that moves against the source step fails} -body {
    vref_input::step_figures "" [synthetic_step] [step_meta step -0.08]
} -returnCodes error -match glob -result {*moved by*}

test vref-stuck {a pin that does not follow the source fails} -body {
    vref_input::step_figures "" [synthetic_step moved 0.0] [step_meta]
} -returnCodes error -match glob -result {*moved by*}

test vref-short-run {a run that ends 50 cycles after the step fails} -body {
    vref_input::step_figures "" [synthetic_step cycles 55] [step_meta]
} -returnCodes error -match glob -result {*cycles after the step*}

test vref-no-edge-before {a step before the first clock edge fails} -body {
    vref_input::step_figures "" [synthetic_step step_at 5e-9] [step_meta step_at 5e-9]
} -returnCodes error -match glob -result {*no clock edge before*}

test vref-missing-column {a table without the pin fails} -body {
    set table [synthetic_step cycles 100]
    dict unset table vref_pin
    vref_input::step_figures "" $table [step_meta]
} -returnCodes error -match glob -result {*no column vref_pin*}

test vref-missing-meta {a meta without the step fails} -body {
    vref_input::step_figures "" [synthetic_step cycles 100] [dict remove [step_meta] step]
} -returnCodes error -match glob -result {*no step*}

test vref-capacitance-known {137 pF behind 10 kohm reads 137 pF at every frequency} {
    set values {}
    foreach value [vref_input::capacitances [synthetic_ac 137e-12]] {
        lappend values [format %.2f [expr {1e12 * $value}]]
    }
    set values
} {137.00 137.00 137.00}

test vref-capacitance-figure {the figure is the capacitance in pF under the given name} {
    set figures [vref_input::input_figures input_pf_0v7 [synthetic_ac 68.5e-12] {}]
    format %.2f [dict get $figures input_pf_0v7]
} 68.50

test vref-capacitance-reversed {a current probe the wrong way round fails} -body {
    vref_input::capacitances [synthetic_ac 137e-12 0 -1]
} -returnCodes error -match glob -result {*not capacitive*}

test vref-capacitance-resistive {a pin with 10 kohm in series is not a plain capacitance and fails} -body {
    vref_input::capacitances [synthetic_ac 137e-12 1e4]
} -returnCodes error -match glob -result {*moves from*}

test vref-capacitance-spread-rising {a capacitance that rises over the sweep fails} -body {
    set table [synthetic_ac 137e-12]
    foreach name {current_real current_imag} {
        dict set table $name [lmap value [dict get $table $name] scale {1.0 1.0 1.2} {expr {$value * $scale}}]
    }
    vref_input::capacitances $table
} -returnCodes error -match glob -result {*moves from*}

test vref-capacitance-spread-falling {a capacitance that falls over the sweep fails} -body {
    set table [synthetic_ac 137e-12]
    foreach name {current_real current_imag} {
        dict set table $name [lmap value [dict get $table $name] scale {1.2 1.0 1.0} {expr {$value * $scale}}]
    }
    vref_input::capacitances $table
} -returnCodes error -match glob -result {*moves from*}

test vref-capacitance-missing-column {an .ac table without the pin voltage fails} -body {
    set table [synthetic_ac 137e-12]
    dict unset table voltage_imag
    vref_input::capacitances $table
} -returnCodes error -match glob -result {*no column voltage_imag*}

test vref-garbled-table {a garbled step table fails to read} -body {
    set path [file join [tcltest::temporaryDirectory] vref_garbled.dat]
    set channel [open $path w]
    puts $channel " time ck vref_pin\n 0.0 0.0 0.5\n 1e-9 0.0 half\n 2e-9 0.0 0.5"
    close $channel
    waveform::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not a number*}

test vref-main-no-dir {the script fails without its run folder} -body {
    exec tclsh [file join [file dirname [info script]] .. .. scripts vref_input_figures.tcl] << "" 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}

test vref-main-no-step {the script fails on a run folder with the .ac tables and no step table} -body {
    set directory [file join [tcltest::temporaryDirectory] vref_no_step]
    file mkdir $directory
    foreach level {0.45 0.5 0.7} {
        set channel [open [file join $directory vref_ac_$level.dat] w]
        puts $channel " frequency current_real current_imag voltage_real voltage_imag"
        set table [synthetic_ac 137e-12]
        foreach frequency [dict get $table frequency] currentReal [dict get $table current_real] \
                currentImag [dict get $table current_imag] voltageReal [dict get $table voltage_real] \
                voltageImag [dict get $table voltage_imag] {
            puts $channel " $frequency $currentReal $currentImag $voltageReal $voltageImag"
        }
        close $channel
        set channel [open [file join $directory vref_ac_$level.meta] w]
        puts $channel "level = $level"
        close $channel
    }
    set ::env(SIGNOFF_DIR) $directory
    try {
        exec tclsh [file join [file dirname [info script]] .. .. scripts vref_input_figures.tcl] << "" 2>@1
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*input_pf_0v7 = 137*cannot read*vref_up.dat*}
