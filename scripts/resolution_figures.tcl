# Decision resolution bench figures

source [file join [file dirname [file normalize [info script]]] comparator_figures.tcl]

namespace eval resolution {}

# Output at the switching point of one ramp, from VREF
# The comparator must fire on the first cycle and stop before the last one. The switching point lies
# midway between the output at the last firing edge and at the edge after it.
proc resolution::switching_point {table meta} {
    set times [waveform::column $table time]
    set clock [waveform::column $table ck]
    set p1 [waveform::column $table p1]
    set vout [waveform::column $table vout]

    set period [waveform::meta $meta period]
    set vref [waveform::meta $meta vref]
    set half [expr {[waveform::meta $meta vdd] / 2.0}]
    set starts [comparator::cycle_starts $times $clock $meta]

    # Find the cycles in which P1 rose
    set last -1
    set k 0
    foreach start $starts {
        set end [expr {$start + $period}]
        if {[waveform::maximum $times $p1 $start $end] > $half} {
            set last $k
        } elseif {$k == 0} {
            error "resolution: the first cycle did not fire, so the ramp starts above the switching point"
        }
        incr k
    }
    if {$last == [llength $starts] - 1} {
        error "resolution: the last cycle fired, so the ramp ends below the switching point"
    }

    # Check that one cycle moves the output by 0.25 mV or less
    set before [waveform::value_at $times $vout [lindex $starts $last]]
    set after [waveform::value_at $times $vout [lindex $starts [expr {$last + 1}]]]
    if {abs($after - $before) > 0.25e-3} {
        error "resolution: the output moved [format %.3f [expr {1e3 * ($after - $before)}]] mV in one cycle, over 0.25 mV"
    }
    return [expr {0.5 * ($before + $after) - $vref}]
}

# Compare the switching points of the kept setting and the fine reference
proc resolution::figures {kept fine meta} {
    set keptPoint [switching_point $kept $meta]
    set finePoint [switching_point $fine $meta]
    return [dict create \
        switch_kept_mv [expr {1e3 * $keptPoint}] \
        switch_fine_mv [expr {1e3 * $finePoint}] \
        switch_error_mv [expr {1e3 * abs($keptPoint - $finePoint)}]]
}

# Read both runs from the run folder and print the figures
proc resolution::post {} {
    set failed [catch {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "resolution: SIGNOFF_DIR is not set"
        }
        set directory $::env(SIGNOFF_DIR)
        foreach stem {kept fine} {
            set path [file join $directory resolution_$stem.dat]
            puts "reading $path"
            set tables($stem) [waveform::read_table $path]
        }
        set meta [waveform::read_meta [file join $directory resolution.meta]]
        dict for {name value} [figures $tables(kept) $tables(fine) $meta] {
            waveform::report $name $value
        }
    } message]
    if {$failed} {
        puts stderr $message
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    resolution::post
}
