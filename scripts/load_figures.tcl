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

proc load::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "load: SIGNOFF_DIR is not set"
    }
    set directory $::env(SIGNOFF_DIR)
    puts "reading [file join $directory load.dat]"
    set table [waveform::read_table [file join $directory load.dat]]
    set meta [waveform::read_meta [file join $directory load.meta]]
    dict for {name value} [figures $table $meta] {
        waveform::report $name $value
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch load::main message]} {
        puts stderr $message
        exit 1
    }
}
