# Model parameters from block runs

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval model_figures {}

# Times where a signal crosses a level in one direction
proc model_figures::crossings {times values level rising} {
    set found {}
    set previousTime ""
    set previousValue ""
    foreach time $times value $values {
        if {$previousTime ne ""} {
            set up [expr {$previousValue < $level && $value >= $level}]
            set down [expr {$previousValue > $level && $value <= $level}]
            if {($rising && $up) || (!$rising && $down)} {
                lappend found [expr {$previousTime + double($level - $previousValue) * ($time - $previousTime) / ($value - $previousValue)}]
            }
        }
        set previousTime $time
        set previousValue $value
    }
    return $found
}

proc model_figures::first_after {list time} {
    foreach item $list {
        if {$item > $time} {return $item}
    }
    error "model_figures: no crossing after $time"
}

# Time constant of a decaying excess, from its fall between 70% and 20% of its peak
# Taking two points on the decay leaves out the switch's turn-on. A dump slower than the half
# cycle (the 2:3 stack slow and cold at 0.9 V, near 14 ns) ends the window above 20%, and its
# last sample is taken as the second point once it lies at 40% or less.
proc model_figures::decay_tau {times excess from to} {
    set peak [waveform::maximum $times $excess $from $to]
    if {$peak <= 0} {
        error "model_figures: no excess charge to dump between $from and $to"
    }
    lassign [waveform::window $times $excess $from $to] windowTimes windowValues
    set high ""
    set low ""
    set lowLevel 0.2
    set pastPeak 0
    foreach time $windowTimes value $windowValues {
        if {$value >= $peak} {set pastPeak 1}
        if {!$pastPeak} continue
        if {$high eq "" && $value <= 0.7 * $peak} {set high $time}
        if {$low eq "" && $value <= 0.2 * $peak} {set low $time; break}
    }
    if {$low eq "" && $high ne ""} {
        set lastValue [lindex $windowValues end]
        if {$lastValue > 0 && $lastValue <= 0.4 * $peak} {
            set low [lindex $windowTimes end]
            set lowLevel [expr {$lastValue / $peak}]
        }
    }
    if {$high eq "" || $low eq "" || $low <= $high} {
        error "model_figures: the excess does not decay to 40% between $from and $to"
    }
    return [expr {($low - $high) / log(0.7 / $lowLevel)}]
}

# Charges, dump and phase timing from one charge sweep
# Cycle c spans first + c period to first + (c + 1) period. The last idle cycle gives the
# controller's charge without a firing, and cycle start + k fires at code k. A sweep whose meta
# has no ratio is read as 2:1.
proc model_figures::sweep {table meta} {
    set times [waveform::column $table time]
    set period [waveform::meta $meta period]
    set first [waveform::meta $meta first]
    set idle [waveform::meta $meta idle]
    set start [waveform::meta $meta start]
    set vdd [waveform::meta $meta vdd]
    set vout [waveform::meta $meta vout]
    set ratio [expr {[dict exists $meta ratio] && [dict get $meta ratio] > 0.5}]
    set half [expr {$vdd / 2.0}]

    set qVin [waveform::column $table q_vin]
    set qVddc [waveform::column $table q_vddc]
    set qOut [waveform::column $table q_out]
    if {$idle < 1 || $start <= $idle} {
        error "model_figures: the sweep needs an idle cycle before the firing ones"
    }

    # Charges of the last idle cycle
    set from [expr {$first + ($idle - 1) * $period}]
    set to [expr {$from + $period}]
    set idleVin [waveform::increase $times $qVin $from $to]
    set idleVddc [waveform::increase $times $qVddc $from $to]
    set idleOut [waveform::increase $times $qOut $from $to]

    # Charges of each firing cycle, less those of the idle cycle
    set codes {}
    for {set code 0} {$code < 16} {incr code} {
        set from [expr {$first + ($start + $code) * $period}]
        set to [expr {$from + $period}]
        lappend codes [dict create \
            q_vin [expr {[waveform::increase $times $qVin $from $to] - $idleVin}] \
            q_vddc [expr {[waveform::increase $times $qVddc $from $to] - $idleVddc}] \
            q_out [expr {[waveform::increase $times $qOut $from $to] - $idleOut}]]
    }
    if {[dict get [lindex $codes 15] q_out] <= [dict get [lindex $codes 0] q_out]} {
        error "model_figures: code 15 delivers no more charge than code 0"
    }

    # Phase timing and the dump of the widest pulse
    set clock [waveform::column $table ck]
    set p2 [waveform::column $table p2]
    set cycleStart [expr {$first + ($start + 15) * $period - 0.1 * $period}]
    set clockRise [first_after [crossings $times $clock $half 1] $cycleStart]
    set clockFall [first_after [crossings $times $clock $half 0] $clockRise]
    set p2Fall [first_after [crossings $times $p2 $half 0] $clockRise]
    set p2Rise [first_after [crossings $times $p2 $half 1] $clockFall]
    if {$p2Fall > $clockFall} {
        error "model_figures: P2 does not fall before the clock does in a firing cycle"
    }

    set outNode [waveform::column $table vout]
    set end [expr {$clockRise + $period - 0.5e-9}]
    set widest [dict get [lindex $codes 15] q_out]
    if {$ratio} {
        # Take one time constant from the series stack of 2:3
        # P2 stacks C2 on C1 from ground to VOUT, so both dump through one loop. Each capacitor
        # rises by a third of the cycle's output charge, and the stack's excess by two thirds.
        set stack {}
        foreach t1 [waveform::column $table t1] b1 [waveform::column $table b1] \
                t2 [waveform::column $table t2] b2 [waveform::column $table b2] level $outNode {
            lappend stack [expr {$t1 - $b1 + $t2 - $b2 - $level}]
        }
        set tau1 [decay_tau $times $stack $clockFall $end]
        set tau2 $tau1
        set flying [expr {$widest / (1.5 * [waveform::maximum $times $stack $clockFall $end])}]
    } else {
        set excess1 {}
        set excess2 {}
        foreach t1 [waveform::column $table t1] b1 [waveform::column $table b1] \
                t2 [waveform::column $table t2] level $outNode {
            lappend excess1 [expr {$t1 - $b1 - $level}]
            lappend excess2 [expr {$t2 - $level}]
        }
        set tau1 [decay_tau $times $excess1 $clockFall $end]
        set tau2 [decay_tau $times $excess2 $clockFall $end]
        set peak1 [waveform::maximum $times $excess1 $clockFall $end]
        set peak2 [waveform::maximum $times $excess2 $clockFall $end]
        set flying [expr {$widest / ($peak1 + $peak2)}]
    }

    return [dict create \
        vdd $vdd vout $vout ratio $ratio codes $codes \
        idle_vddc $idleVddc idle_out $idleOut \
        dump_tau1 $tau1 dump_tau2 $tau2 flying $flying \
        p2_off [expr {$p2Fall - $clockRise}] p2_on [expr {$p2Rise - $clockFall}]]
}

# Numbers of a parameter line, each to six digits
proc model_figures::number_list {values} {
    set out {}
    foreach value $values {lappend out [format %.6g $value]}
    return [join $out " "]
}

# Headroom that a table's gains are taken over
# The ideal output is VIN / 2 in 2:1 and 2 VIN / 3 in 2:3.
proc model_figures::headroom {table vin vout} {
    return [expr {$table == 2 ? $vin - 1.5 * $vout : $vin - 2.0 * $vout}]
}

# Write the model's parameter file
proc model_figures::write_params {path corner params sweeps cells} {
    set out [open $path w]
    puts $out "# apusc model parameters at $corner"
    puts $out "# Written by benches/model.tcl from the block runs of the model bench at this corner."
    puts $out "# Cells: $cells"
    foreach key {vin vddc comparator_delay comparator_offset comparator_charge idle_charge flying} {
        puts $out "$key [format %.6g [dict get $params $key]]"
    }
    set levels [dict get $params decap]
    puts $out "decap [expr {[llength $levels] / 2}] [number_list $levels]"
    foreach {table points} $sweeps {
        # Write the 2:3 table in lines that a reader of the 2:1 tables takes for comments
        # The logic testbench reads the 2:1 tables of this file and skips every line that begins with #.
        set point "point $table"
        set code ""
        if {$table == 2} {
            puts $out "# The 2:3 ratio in the coarse range follows in lines that begin with #ratio, which readers of the"
            puts $out "# 2:1 tables skip. Its gains are over VIN - 1.5 VOUT, and both of its dump time constants are those"
            puts $out "# of the series stack."
            set point "#ratio_point"
            set code "#ratio_code "
        }
        set index 0
        foreach sweep $points {
            set vout [dict get $sweep vout]
            set headroom [headroom $table [dict get $params vin] $vout]
            puts $out "$point $index [number_list [list $vout \
                [dict get $sweep dump_tau1] [dict get $sweep dump_tau2] \
                [dict get $sweep p2_off] [dict get $sweep p2_on]]]"
            foreach entry [dict get $sweep codes] {
                puts $out "  $code[number_list [list \
                    [expr {[dict get $entry q_out] / $headroom}] \
                    [expr {[dict get $entry q_vin] / $headroom}] \
                    [dict get $entry q_vddc]]]"
            }
            incr index
        }
    }
    close $out
}

# Output decoupling at each level printed by the decoupling bench
proc model_figures::decoupling {log} {
    set levels {}
    foreach {match level nanofarads} [regexp -all -inline -line {^level ([0-9.]+) V: ([-+0-9.eE]+) nF$} $log] {
        lappend levels $level [expr {$nanofarads * 1e-9}]
    }
    if {[llength $levels] < 4} {
        error "model_figures: the decoupling bench printed fewer than two levels"
    }
    return $levels
}

# Model ripple against the transistors' in percent of the latter
proc model_figures::ripple_error {model transistors} {
    if {![string is double -strict $model] || ![string is double -strict $transistors]
            || [string match -nocase *nan* "$model $transistors"]} {
        error "model_figures: a ripple is not a number"
    }
    if {$transistors <= 0 || $model <= 0} {
        error "model_figures: a ripple of $model or $transistors mV cannot be compared"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# Figures printed by a model run, each once
proc model_figures::model_output {text required} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "model_figures: the model printed $name = $value"
        }
        if {[dict exists $figures $name]} {
            error "model_figures: the model printed $name twice"
        }
        dict set figures $name $value
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "model_figures: the model printed no $name"
        }
    }
    return $figures
}
