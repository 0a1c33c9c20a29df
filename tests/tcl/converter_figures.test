# Converter figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts converter_figures.tcl]

# Build a run with known figures
# The output is a sawtooth of amplitude before and after the release (or, before it, a droop
# with a jump each cycle or a droop alone), the reference pin carries
# one bump up and one down inside the window, and the code settles at the given time.
proc synthetic_run {args} {
    set options [dict merge {
        widest 0.040 ripple 0.020 offset 0.010 kick_up 0.0015 kick_down 0.0005
        supply_power 2.0 load_power 1.0 settle 4.525e-6 final_code 5
        widest_supply_power 2.0 widest_shape ramp
    } $args]
    dict with options {}
    set vref 0.5
    set table [dict create time {} vout {} vref_pin {} e_supply {} e_load {} code3 {} code2 {} code1 {} code0 {}]
    set energy 0.0
    for {set step 0} {$step <= 13100} {incr step} {
        set time [expr {$step * 1e-9}]
        set phase [expr {fmod($time, 50e-9) / 50e-9}]
        if {$time < 1e-6} {
            switch $widest_shape {
                ramp {set v [expr {$vref + $widest * ($phase - 0.5)}]}
                droop_and_jump {set v [expr {$vref + $widest * (0.5 - $phase)}]}
                droop {set v [expr {$vref + $offset - 0.49 * $ripple + $widest * (1e-6 - $time) / 0.8e-6}]}
            }
        } else {
            set v [expr {$vref + $offset + $ripple * ($phase - 0.49)}]
        }
        set pin $vref
        if {$step == 11500} {set pin [expr {$vref + $kick_up}]}
        if {$step == 12500} {set pin [expr {$vref - $kick_down}]}
        if {$time < 1e-6} {
            set code 15
        } elseif {$time < $settle} {
            set code [expr {$step % 2 ? 8 : 12}]
        } else {
            set code $final_code
        }
        if {$step > 0} {
            if {$step <= 1000} {
                set power $widest_supply_power
            } else {
                set power $supply_power
            }
            set energy [expr {$energy + $power * 1e-9}]
        }
        dict lappend table time $time
        dict lappend table vout $v
        dict lappend table vref_pin $pin
        dict lappend table e_supply $energy
        dict lappend table e_load [expr {$load_power * $time}]
        foreach name {code3 code2 code1 code0} weight {8 4 2 1} {
            dict lappend table $name [expr {($code & $weight) ? 1.8 : 0.0}]
        }
    }
    return $table
}

set meta [dict create vref 0.5 period 50e-9 release 1e-6 threshold 0.9 \
    window_start_cycle 200 window_end_cycle 240 widest_span 0.8e-6 auto_range 0]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test converter-ripple {ripple and widest ripple of a known sawtooth} {
    set figures [converter::figures [synthetic_run] $::meta]
    list [near [dict get $figures ripple_mv] 20 0.5] [near [dict get $figures widest_ripple_mv] 40 1]
} {1 1}

test converter-reduction {reduction of a halved ripple is 50 percent} {
    set figures [converter::figures [synthetic_run] $::meta]
    near [dict get $figures reduction_pct] 50 2
} 1

test converter-reduction-sign {a larger ripple than the widest gives a negative reduction} {
    set figures [converter::figures [synthetic_run ripple 0.060] $::meta]
    expr {[dict get $figures reduction_pct] < -40}
} 1

test converter-mean-above {mean 10 mV above the reference} {
    near [dict get [converter::figures [synthetic_run offset 0.010] $::meta] mean_error_mv] 10 0.1
} 1

test converter-mean-below {mean 10 mV below the reference counts the same} {
    near [dict get [converter::figures [synthetic_run offset -0.010] $::meta] mean_error_mv] 10 0.1
} 1

test converter-kick-up-first {the larger kick is taken when it is upward} {
    near [dict get [converter::figures [synthetic_run kick_up 0.0015 kick_down 0.0005] $::meta] vref_kick_mv] 1.5 0.01
} 1

test converter-kick-down-first {the larger kick is taken when it is downward} {
    near [dict get [converter::figures [synthetic_run kick_up 0.0005 kick_down 0.0015] $::meta] vref_kick_mv] 1.5 0.01
} 1

test converter-efficiency {one watt delivered of two drawn is 50 percent} {
    near [dict get [converter::figures [synthetic_run] $::meta] efficiency_pct] 50 0.01
} 1

test converter-efficiency-order {a quarter delivered is 25 percent, not its inverse} {
    near [dict get [converter::figures [synthetic_run supply_power 4.0] $::meta] efficiency_pct] 25 0.01
} 1

test converter-cal-cycles {last change 70.5 cycles after release counts as cycle 71} {
    dict get [converter::figures [synthetic_run settle 4.525e-6] $::meta] cal_cycles
} 71

test converter-cal-cycles-late {a change at cycle 210 is counted, not clipped to the window} {
    dict get [converter::figures [synthetic_run settle 11.5e-6] $::meta] cal_cycles
} 210

test converter-final-code {final code read MSB first} {
    dict get [converter::figures [synthetic_run final_code 6] $::meta] final_code
} 6

test converter-widest-efficiency {a quarter delivered at the widest code is 25 percent} {
    set figures [converter::figures [synthetic_run widest_supply_power 4.0] $::meta]
    list [near [dict get $figures widest_efficiency_pct] 25 0.01] [near [dict get $figures efficiency_pct] 50 0.01]
} {1 1}

test converter-rise-after-droop {a droop of 30 mV and a jump of 50 mV rise by 50 mV} {
    set times {0 1 2 3 4 5 6}
    set values {0.50 0.49 0.48 0.47 0.52 0.51 0.50}
    near [waveform::largest_rise $times $values 0 6] 0.05 1e-9
} 1

test converter-rise-before-fall {a rise of 50 mV before a fall of 30 mV counts the rise} {
    set times {0 1 2 3 4 5 6}
    set values {0.47 0.52 0.51 0.50 0.49 0.48 0.49}
    near [waveform::largest_rise $times $values 0 6] 0.05 1e-9
} 1

test converter-rise-of-fall {a fall alone rises by nothing} {
    set times {0 1 2 3}
    set values {0.53 0.52 0.51 0.50}
    waveform::largest_rise $times $values 0 3
} 0.0

test converter-widest-jump {a widest window of droops and jumps reads its ripple} {
    set figures [converter::figures [synthetic_run widest_shape droop_and_jump] $::meta]
    near [dict get $figures widest_ripple_mv] 40 1
} 1

test converter-widest-no-firing {a widest window that only droops fails} -body {
    converter::figures [synthetic_run widest_shape droop] $::meta
} -returnCodes error -match glob -result {*no firing*}

test converter-automatic-no-widest {automatic mode takes no widest-code figures, even from a droop} {
    set figures [converter::figures [synthetic_run widest_shape droop] [dict replace $::meta auto_range 1]]
    list [dict exists $figures reduction_pct] [dict exists $figures widest_ripple_mv] [near [dict get $figures ripple_mv] 20 0.5]
} {0 0 1}

test converter-missing-mode {a meta without the automatic mode fails} -body {
    converter::figures [synthetic_run] [dict remove $::meta auto_range]
} -returnCodes error -match glob -result {*no auto_range*}

test converter-missing-column {a table without the reference pin fails} -body {
    set table [synthetic_run]
    dict unset table vref_pin
    converter::figures $table $::meta
} -returnCodes error -match glob -result {*no column vref_pin*}

test converter-missing-meta {a meta without the release time fails} -body {
    converter::figures [synthetic_run] [dict remove $::meta release]
} -returnCodes error -match glob -result {*no release*}

test converter-garbled-table {a garbled table fails to read} -body {
    waveform::read_table [file join [file dirname [info script]] .. cases converter_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test converter-short-row {a row with a missing field fails} -body {
    waveform::read_table [file join [file dirname [info script]] .. cases converter_short_row.dat]
} -returnCodes error -match glob -result {*fields*}

test converter-missing-file {a missing table fails} -body {
    waveform::read_table [file join [file dirname [info script]] .. cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test converter-garbled-meta {a meta line that is not key = number fails} -body {
    waveform::read_meta [file join [file dirname [info script]] .. cases converter_garbled.meta]
} -returnCodes error -match glob -result {*not 'key = number'*}

test converter-main-no-dir {the script fails without its run folder} -body {
    exec tclsh [file join [file dirname [info script]] .. .. scripts converter_figures.tcl] << "" 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}
