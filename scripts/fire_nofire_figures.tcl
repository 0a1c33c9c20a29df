# Fire and no-fire bench figures

source [file join [file dirname [file normalize [info script]]] comparator_figures.tcl]

namespace eval fire_nofire {}

# Role of every phase output in each ratio
# Each entry is {signal group level}. The group is p1 or p2 for the switches of that phase, and the
# level (high or low) is the one that turns the switch on. An output that the ratio keeps still is in
# group held, and its level is the one that it must hold.
# P1 counts in the P1 group in both ratios, because its edges lead the S1 pulse and the charge gates.
proc fire_nofire::roles {ratio} {
    switch -- $ratio {
        0 {
            return {
                {p1 p1 high} {s1a_n p1 low} {s1b_n p1 low} {s2_g p1 high}
                {p2 p2 high} {s56_g p2 high}
                {s7_g held high} {s7b_g held high} {s2d_g held low} {par held low} {par_n held high}
            }
        }
        1 {
            return {
                {p1 p1 high} {s1a_n p1 low} {s1b_n p1 low} {par p1 high} {par_n p1 low}
                {p2 p2 high} {s2d_g p2 high} {s7_g p2 high}
                {s56_g held low} {s2_g held low} {s7b_g held low}
            }
        }
        default {
            error "fire_nofire: ratio must be 0 or 1, not $ratio"
        }
    }
}

# Every crossing of a level in one direction, interpolated between samples
proc fire_nofire::crossings {times values level direction} {
    set found {}
    set previousTime ""
    set previousValue ""
    foreach time $times value $values {
        if {$previousValue ne ""} {
            set up [expr {$previousValue < $level && $value >= $level}]
            set down [expr {$previousValue > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$previousTime + ($level - $previousValue) * ($time - $previousTime) / ($value - $previousValue)}]
            }
        }
        set previousTime $time
        set previousValue $value
    }
    return $found
}

# First time after from, and before to, that a switch gate leaves or enters its off band
# The off band is the tenth of the supply next to the rail that keeps the switch off.
proc fire_nofire::band_edge {times values on vdd edge from to} {
    if {$on eq "high"} {
        set level [expr {0.1 * $vdd}]
        set direction [expr {$edge eq "leave" ? "rise" : "fall"}]
    } else {
        set level [expr {0.9 * $vdd}]
        set direction [expr {$edge eq "leave" ? "fall" : "rise"}]
    }
    foreach crossing [crossings $times $values $level $direction] {
        if {$crossing > $from && $crossing < $to} {return $crossing}
    }
    return ""
}

# Dead times of one firing cycle, in seconds
# toP1 runs from the last P2 gate entering its off band to the first P1 gate leaving its own, and toP2
# from the last P1 gate off to the first P2 gate on again. A negative time is an overlap. A gate that
# does not move in the cycle (S1B_N in the fine range) takes no part.
proc fire_nofire::dead_times {table roles vdd start end} {
    set times [waveform::column $table time]
    set p2Off {}
    set p1On {}
    foreach role $roles {
        lassign $role signal group on
        set values [waveform::column $table $signal]
        if {$group eq "p2"} {
            set edge [band_edge $times $values $on $vdd enter $start $end]
            if {$edge ne ""} {lappend p2Off $edge}
        } elseif {$group eq "p1"} {
            set edge [band_edge $times $values $on $vdd leave $start $end]
            if {$edge ne ""} {lappend p1On $edge}
        }
    }
    if {[llength $p2Off] == 0 || [llength $p1On] == 0} {
        error "fire_nofire: no phase change in the firing cycle from $start"
    }
    set lastP2Off [tcl::mathfunc::max {*}$p2Off]
    set firstP1On [tcl::mathfunc::min {*}$p1On]

    # Second change, after the P1 gates have turned on
    set p1Off {}
    set p2On {}
    foreach role $roles {
        lassign $role signal group on
        set values [waveform::column $table $signal]
        if {$group eq "p1"} {
            set from [band_edge $times $values $on $vdd leave $start $end]
            if {$from eq ""} continue
            set edge [band_edge $times $values $on $vdd enter $from $end]
            if {$edge eq ""} {
                error "fire_nofire: $signal stays on to the end of the cycle from $start"
            }
            lappend p1Off $edge
        } elseif {$group eq "p2"} {
            set edge [band_edge $times $values $on $vdd leave $firstP1On $end]
            if {$edge ne ""} {lappend p2On $edge}
        }
    }
    if {[llength $p2On] == 0} {
        error "fire_nofire: the P2 gates do not return in the cycle from $start"
    }
    set lastP1Off [tcl::mathfunc::max {*}$p1Off]
    set firstP2On [tcl::mathfunc::min {*}$p2On]
    return [list [expr {$firstP1On - $lastP2Off}] [expr {$firstP2On - $lastP1Off}]]
}

# Whether a switch gate reached its on level, or its off level, inside a window
proc fire_nofire::reached {times values on state vdd from to} {
    set wantHigh [expr {($on eq "high") == ($state eq "on")}]
    if {$wantHigh} {
        return [expr {[waveform::maximum $times $values $from $to] >= 0.9 * $vdd}]
    }
    return [expr {[waveform::minimum $times $values $from $to] <= 0.1 * $vdd}]
}

# Whether an output stays within a tenth of the supply of its held rail for a whole window
proc fire_nofire::holds {times values level vdd from to} {
    if {$level eq "high"} {
        return [expr {[waveform::minimum $times $values $from $to] >= 0.9 * $vdd}]
    }
    return [expr {[waveform::maximum $times $values $from $to] <= 0.1 * $vdd}]
}

# Count stray phase moves and missed firings over every cycle, and take the shortest dead times
# A stray move is an output that moved in a no-fire cycle, or a held output off its rail in any cycle.
proc fire_nofire::figures {table meta} {
    set times [waveform::column $table time]
    set clock [waveform::column $table ck]
    set period [waveform::meta $meta period]
    set vdd [waveform::meta $meta vdd]
    set ratio [expr {int([waveform::meta $meta ratio])}]
    set coarse [expr {[waveform::meta $meta range] != 0}]
    set roles [roles $ratio]
    set low [expr {0.1 * $vdd}]
    set starts [comparator::cycle_starts $times $clock $meta]

    # Fetch every column first, so that a missing one fails before any figure
    foreach role $roles {
        set signal [lindex $role 0]
        set column($signal) [waveform::column $table $signal]
    }

    set stray 0
    set missed 0
    set toP1 {}
    set toP2 {}
    set k 0
    foreach start $starts {
        set end [expr {$start + $period}]
        set firing [comparator::fires $meta $k]

        # Every output that must stay put in this cycle
        set moved 0
        foreach role $roles {
            lassign $role signal group level
            if {$group eq "held"} {
                if {![holds $times $column($signal) $level $vdd $start $end]} {set moved 1}
            } elseif {!$firing} {
                if {[waveform::peak_to_peak $times $column($signal) $start $end] > $low} {set moved 1}
            }
        }
        incr stray $moved

        # In a firing cycle the P1 gates turn on, and the P2 gates turn off and return
        if {$firing} {
            set whole 1
            set backFrom [expr {$end - 0.04 * $period}]
            set backTo [expr {$end - 0.01 * $period}]
            foreach role $roles {
                lassign $role signal group on
                if {$group eq "p1"} {
                    if {$signal eq "s1b_n" && !$coarse} continue
                    if {![reached $times $column($signal) $on on $vdd $start $end]} {set whole 0}
                } elseif {$group eq "p2"} {
                    if {![reached $times $column($signal) $on off $vdd $start $end]
                            || ![reached $times $column($signal) $on on $vdd $backFrom $backTo]} {set whole 0}
                }
            }
            if {$whole} {
                lassign [dead_times $table $roles $vdd $start $end] first second
                lappend toP1 $first
                lappend toP2 $second
            } else {
                incr missed
            }
        }
        incr k
    }

    # Report the dead times only when at least one firing was whole
    set figures [dict create stray_moves $stray missed_fires $missed]
    if {[llength $toP1] > 0} {
        dict set figures dead_to_p1_ns [expr {1e9 * [tcl::mathfunc::min {*}$toP1]}]
        dict set figures dead_to_p2_ns [expr {1e9 * [tcl::mathfunc::min {*}$toP2]}]
    }
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waveform::post fire_nofire fire_nofire::figures
}
