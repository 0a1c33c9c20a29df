# Start-up bench figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval startup {
    variable band 0.1
}

# Settling time of the bias current after the start of the ramp
# The final value is the last sample. The current settles where it enters the band for the last
# time, found by interpolation between the last sample outside and the first one inside.
proc startup::figures {table meta} {
    variable band
    set times [waveform::column $table time]
    set currents [waveform::column $table ibias]
    set rampStart [waveform::meta $meta ramp_start]
    set stop [lindex $times end]

    set final [lindex $currents end]
    if {$final <= 0} {
        error "startup: the final bias current is $final A, so the bias never started"
    }
    set limit [expr {$band * $final}]

    # Read the current where the ramp starts, which shows that the bias starts from zero
    if {[lindex $times 0] > $rampStart || $stop <= $rampStart} {
        error "startup: the run does not span the start of the ramp at $rampStart s"
    }
    set start [lindex $currents 0]
    foreach time $times current $currents {
        if {$time > $rampStart} break
        set start $current
    }

    # Find the last sample outside the band
    set last -1
    set index 0
    foreach current $currents {
        if {abs($current - $final) > $limit} {set last $index}
        incr index
    }

    # Interpolate the entry into the band
    if {$last < 0} {
        set settle [lindex $times 0]
    } else {
        set t0 [lindex $times $last]
        set t1 [lindex $times [expr {$last + 1}]]
        set i0 [lindex $currents $last]
        set i1 [lindex $currents [expr {$last + 1}]]
        set edge [expr {$i0 > $final ? $final + $limit : $final - $limit}]
        set settle [expr {$t0 + ($edge - $i0) * ($t1 - $t0) / ($i1 - $i0)}]
    }

    # Refuse a run too short to show that the current stays put
    # The last fifth of the run must hold within a fifth of the band, or the final value is not final.
    set tail [expr {$rampStart + 0.8 * ($stop - $rampStart)}]
    foreach time $times current $currents {
        if {$time >= $tail && abs($current - $final) > $limit / 5.0} {
            error "startup: the bias current still moves at [format %.3g $time] s, too close to the end of the run"
        }
    }
    if {$settle > $tail} {
        error "startup: the bias current settles at [format %.3g $settle] s, too close to the end of the run"
    }

    return [dict create \
        settle_us [expr {1e6 * max(0.0, $settle - $rampStart)}] \
        ibias_start_ua [expr {1e6 * $start}] \
        ibias_ua [expr {1e6 * $final}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waveform::post startup startup::figures
}
