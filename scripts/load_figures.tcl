# Load bench figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval load {}

# Worst mean error of the light and heavy loads, and the droop after the step
proc load::figures {table meta} {
    set times [waveform::column $table time]
    set vout [waveform::column $table vout]
    set vref [waveform::meta $meta vref]

    set light [waveform::mean $times $vout [waveform::meta $meta light_from] [waveform::meta $meta light_to]]
    set heavy [waveform::mean $times $vout [waveform::meta $meta heavy_from] [waveform::meta $meta heavy_to]]
    set lowest [waveform::minimum $times $vout [waveform::meta $meta step] [waveform::meta $meta heavy_from]]

    set lightError [expr {1000.0 * ($light - $vref)}]
    set heavyError [expr {1000.0 * ($heavy - $vref)}]
    return [dict create \
        mean_error_mv [expr {max(abs($lightError), abs($heavyError))}] \
        light_error_mv $lightError \
        heavy_error_mv $heavyError \
        droop_mv [expr {1000.0 * ($light - $lowest)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waveform::post load load::figures
}
