# Fire and no-fire bench figures

source [file join [file dirname [file normalize [info script]]] comparator_figures.tcl]

namespace eval fire_nofire {}

# Count stray phase moves and missed pulses over every cycle
proc fire_nofire::figures {table meta} {
    set times [waveform::column $table time]
    set clock [waveform::column $table ck]
    set p1 [waveform::column $table p1]
    set p2 [waveform::column $table p2]
    set s1aN [waveform::column $table s1a_n]

    set period [waveform::meta $meta period]
    set vdd [waveform::meta $meta vdd]
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set starts [comparator::cycle_starts $times $clock $meta]

    set stray 0
    set missed 0
    set k 0
    foreach start $starts {
        set end [expr {$start + $period}]
        if {[comparator::fires $meta $k]} {
            # P1 must reach its high level and S1A_N its low level
            set p1Top [waveform::maximum $times $p1 $start $end]
            set s1aBottom [waveform::minimum $times $s1aN $start $end]
            if {$p1Top < $high || $s1aBottom > $low} {incr missed}
        } else {
            # Every phase must stay put for the whole cycle
            set moved 0
            foreach values [list $p1 $p2 $s1aN] {
                if {[waveform::peak_to_peak $times $values $start $end] > $low} {set moved 1}
            }
            incr stray $moved
        }
        incr k
    }
    return [dict create stray_moves $stray missed_fires $missed]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waveform::post fire_nofire fire_nofire::figures
}
