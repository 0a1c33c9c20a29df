# VREF input bench figures

set scriptDirectory [file dirname [file normalize [info script]]]
source [file join $scriptDirectory waveform.tcl]
source [file join $scriptDirectory comparator_figures.tcl]

namespace eval vref_input {
    variable band 1e-3
    variable spread 0.05
}

# Capacitance from the pin's admittance at each frequency of an .ac table
# A spread over the frequencies means the pin is not a plain capacitance, so the figure is refused.
proc vref_input::capacitances {table} {
    variable spread
    set frequencies [waveform::column $table frequency]
    set values {}
    foreach frequency $frequencies \
            currentReal [waveform::column $table current_real] \
            currentImag [waveform::column $table current_imag] \
            voltageReal [waveform::column $table voltage_real] \
            voltageImag [waveform::column $table voltage_imag] {
        set magnitude [expr {$voltageReal ** 2 + $voltageImag ** 2}]
        if {$frequency <= 0 || $magnitude == 0} {
            error "vref_input: no pin voltage at $frequency Hz"
        }
        set susceptance [expr {($currentImag * $voltageReal - $currentReal * $voltageImag) / $magnitude}]
        set capacitance [expr {$susceptance / (2 * acos(-1) * $frequency)}]
        if {$capacitance <= 0} {
            error "vref_input: the pin is not capacitive at $frequency Hz ($capacitance F)"
        }
        lappend values $capacitance
    }
    set sorted [lsort -real $values]
    if {[lindex $sorted end] > (1 + $spread) * [lindex $sorted 0]} {
        error "vref_input: the capacitance moves from [lindex $sorted 0] to [lindex $sorted end] F over the sweep"
    }
    return $values
}

# Report the capacitance at the lowest frequency
proc vref_input::input_figures {name table meta} {
    return [dict create $name [expr {1e12 * [lindex [capacitances $table] 0]}]]
}

# Pin voltage just before each clock edge, where the comparator samples it
proc vref_input::samples {times clock pin meta} {
    set period [waveform::meta $meta period]
    set level [expr {[waveform::meta $meta vdd] / 2.0}]
    set sampleTimes {}
    set sampleValues {}
    set previous ""
    foreach edge [comparator::rising_crossings $times $clock $level] {
        if {$previous ne "" && abs($edge - $previous - $period) > 0.1 * $period} {
            error "vref_input: clock edges at $previous and $edge are not one period apart"
        }
        set previous $edge
        set time [expr {$edge - 0.01 * $period}]
        lappend sampleTimes $time
        lappend sampleValues [waveform::value_at $times $pin $time]
    }
    return [list $sampleTimes $sampleValues]
}

# Time constant and settling of one step of the source
proc vref_input::step_figures {suffix table meta} {
    variable band
    set times [waveform::column $table time]
    set clock [waveform::column $table ck]
    set pin [waveform::column $table vref_pin]
    set stepAt [waveform::meta $meta step_at]
    set step [waveform::meta $meta step]
    set finalCycles [expr {int([waveform::meta $meta final_cycles])}]
    set holdCycles [expr {int([waveform::meta $meta hold_cycles])}]
    if {$finalCycles < 2 || $holdCycles < 1} {
        error "vref_input: needs 2 or more final cycles and 1 or more hold cycles"
    }
    if {abs($step) <= 2 * $band} {
        error "vref_input: a step of $step V is too small for a band of $band V"
    }

    # Split the samples at the step
    lassign [samples $times $clock $pin $meta] sampleTimes sampleValues
    set before ""
    set afterTimes {}
    set afterValues {}
    foreach time $sampleTimes value $sampleValues {
        if {$time < $stepAt} {
            set before $value
        } else {
            lappend afterTimes $time
            lappend afterValues $value
        }
    }
    if {$before eq ""} {
        error "vref_input: no clock edge before the step"
    }
    if {[llength $afterValues] < $finalCycles + $holdCycles} {
        error "vref_input: [llength $afterValues] cycles after the step, needs [expr {$finalCycles + $holdCycles}]"
    }

    # Take the settled level from the last cycles and check that it has stopped
    set finalValues [lrange $afterValues end-[expr {$finalCycles - 1}] end]
    set half [expr {$finalCycles / 2}]
    set early [mean_of [lrange $finalValues 0 [expr {$half - 1}]]]
    set late [mean_of [lrange $finalValues $half end]]
    if {abs($late - $early) > 0.25 * $band} {
        error "vref_input: VREF still drifts by [expr {1e3 * ($late - $early)}] mV over the last $finalCycles cycles"
    }
    set final [mean_of $finalValues]
    set moved [expr {$final - $before}]
    if {$moved / $step < 0.5 || $moved / $step > 1.5} {
        error "vref_input: VREF moved by [expr {1e3 * $moved}] mV for a source step of [expr {1e3 * $step}] mV"
    }

    # Find where 1 - 1/e of the move is made
    set target [expr {1 - exp(-1)}]
    set previousTime $stepAt
    set previousFraction 0.0
    set tau ""
    foreach time $afterTimes value $afterValues {
        set fraction [expr {($value - $before) / $moved}]
        if {$fraction >= $target} {
            set crossing [expr {$previousTime + ($target - $previousFraction) * ($time - $previousTime) / ($fraction - $previousFraction)}]
            set tau [expr {$crossing - $stepAt}]
            break
        }
        set previousTime $time
        set previousFraction $fraction
    }
    if {$tau eq ""} {
        error "vref_input: VREF never makes 1 - 1/e of its move"
    }

    # Find the last time the pin lies outside the band
    set lastOut -1
    set index 0
    foreach value $afterValues {
        if {abs($value - $final) > $band} {set lastOut $index}
        incr index
    }
    if {$lastOut < 0} {
        set outTime $stepAt
        set outError [expr {abs($moved)}]
    } else {
        set outTime [lindex $afterTimes $lastOut]
        set outError [expr {abs([lindex $afterValues $lastOut] - $final)}]
    }
    set inside [expr {[llength $afterValues] - $lastOut - 1}]
    if {$inside < $finalCycles + $holdCycles} {
        error "vref_input: VREF stays within [expr {1e3 * $band}] mV for only $inside cycles before the run ends"
    }
    set inTime [lindex $afterTimes [expr {$lastOut + 1}]]
    set inError [expr {abs([lindex $afterValues [expr {$lastOut + 1}]] - $final)}]
    set settle [expr {$outTime + ($outError - $band) * ($inTime - $outTime) / ($outError - $inError) - $stepAt}]

    return [dict create tau${suffix}_us [expr {1e6 * $tau}] settle${suffix}_us [expr {1e6 * $settle}]]
}

proc vref_input::mean_of {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waveform::post vref_ac_0.5 {vref_input::input_figures input_pf}
    waveform::post vref_ac_0.45 {vref_input::input_figures input_pf_0v45}
    waveform::post vref_ac_0.7 {vref_input::input_figures input_pf_0v7}
    waveform::post vref_up {vref_input::step_figures ""}
    waveform::post vref_down {vref_input::step_figures _down}
}
