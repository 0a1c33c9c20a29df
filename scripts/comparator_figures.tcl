# Comparator bench figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval comparator {}

# Find every rising crossing of a level, interpolated between samples
proc comparator::rising_crossings {times values level} {
    set crossings {}
    set previousTime ""
    set previousValue ""
    foreach time $times value $values {
        if {$previousValue ne "" && $previousValue < $level && $value >= $level} {
            lappend crossings [expr {$previousTime + ($level - $previousValue) * ($time - $previousTime) / ($value - $previousValue)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $crossings
}

# First rising crossing inside a window, or an empty string
proc comparator::first_rise {times values level from to} {
    foreach crossing [rising_crossings $times $values $level] {
        if {$crossing >= $from && $crossing < $to} {
            return $crossing
        }
    }
    return ""
}

# Start of each cycle, taken from the clock at the pin
# The run must hold every cycle whole, so a short run fails here and never reads as fewer errors.
proc comparator::cycle_starts {times clock meta} {
    set period [waveform::meta $meta period]
    set cycles [waveform::meta $meta cycles]
    set level [expr {[waveform::meta $meta vdd] / 2.0}]
    set rises [rising_crossings $times $clock $level]
    if {[llength $rises] < $cycles} {
        error "comparator: found [llength $rises] clock edges, expected $cycles"
    }
    set rises [lrange $rises 0 [expr {int($cycles) - 1}]]
    if {[lindex $rises end] + $period > [lindex $times end]} {
        error "comparator: the run ends before the last cycle does"
    }
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        if {abs($later - $earlier - $period) > 0.1 * $period} {
            error "comparator: clock edges at $earlier and $later are not one period apart"
        }
    }
    return $rises
}

# Whether cycle k must fire
proc comparator::fires {meta k} {
    set even [waveform::meta $meta fire_even]
    return [expr {($k % 2 == 0) == ($even != 0)}]
}

# Compute every figure from one run's table and meta
proc comparator::figures {table meta} {
    set times [waveform::column $table time]
    set clock [waveform::column $table ck]
    set vrefPin [waveform::column $table vref_pin]
    set fireNow [waveform::column $table fire_now]
    set fire [waveform::column $table fire]
    set current [waveform::column $table supply_current]

    set period [waveform::meta $meta period]
    set vdd [waveform::meta $meta vdd]
    set half [expr {$vdd / 2.0}]
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set starts [cycle_starts $times $clock $meta]

    set wrong 0
    set delayWorst 0.0
    set kickWorst 0.0
    set k 0
    foreach start $starts {
        set fall [expr {$start + $period / 2.0}]
        set end [expr {$start + $period}]

        # Check the present decision and the held one
        set held [waveform::value_at $times $fire [expr {$end - 0.02 * $period}]]
        if {[fires $meta $k]} {
            set rise [first_rise $times $fireNow $half $start $fall]
            if {$rise eq ""} {
                set delay [expr {$fall - $start}]
                set right 0
            } else {
                set delay [expr {$rise - $start}]
                set right [expr {[waveform::maximum $times $fireNow $rise $fall] >= $high}]
            }
            set delayWorst [expr {max($delayWorst, $delay)}]
            if {!$right || $held < $high} {incr wrong}
        } else {
            if {[waveform::maximum $times $fireNow $start $end] > $low || $held > $low} {incr wrong}
        }

        # Measure the reference kick against its level just before the edge
        set before [waveform::value_at $times $vrefPin [expr {$start - 0.01 * $period}]]
        set up [expr {[waveform::maximum $times $vrefPin $start $fall] - $before}]
        set down [expr {$before - [waveform::minimum $times $vrefPin $start $fall]}]
        set kickWorst [expr {max($kickWorst, $up, $down)}]
        incr k
    }

    # Take the mean supply current over whole cycles
    set supply [waveform::mean $times $current [lindex $starts 0] [expr {[lindex $starts end] + $period}]]

    return [dict create \
        wrong_decisions $wrong \
        delay_ns [expr {1e9 * $delayWorst}] \
        kick_mv [expr {1e3 * $kickWorst}] \
        current_ua [expr {1e6 * $supply}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waveform::post comparator comparator::figures
}
