# Ratio change bench figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval ratio_change {}

# Output bounds after the change, then ripple and mean at the new reference
proc ratio_change::figures {table meta} {
    set times [waveform::column $table time]
    set vout [waveform::column $table vout]
    set vref [waveform::meta $meta vref]
    set change [waveform::meta $meta change]
    set from [waveform::meta $meta window_from]
    set to [waveform::meta $meta window_to]
    set period [waveform::meta $meta period]
    if {$from <= $change} {
        error "ratio_change: the window starts before the change"
    }

    set bits {}
    foreach name {code3 code2 code1 code0} {
        lappend bits [waveform::column $table $name]
    }

    # Count the cycles from the change to the last code change
    set last [waveform::last_change $times $bits [waveform::meta $meta threshold] $change]
    set cycles [expr {int(ceil(($last - $change) / $period - 1e-9))}]

    set mean [waveform::mean $times $vout $from $to]
    return [dict create \
        highest_v [waveform::maximum $times $vout $change $to] \
        lowest_v [waveform::minimum $times $vout $change $to] \
        ripple_mv [expr {1000.0 * [waveform::peak_to_peak $times $vout $from $to]}] \
        mean_error_mv [expr {1000.0 * abs($mean - $vref)}] \
        settle_cycles [expr {max($cycles, 0)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waveform::post ratio_change ratio_change::figures
}
