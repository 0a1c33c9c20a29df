# Idle bench figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval idle {}

# Mean controller current from the running charge drawn from VDDC
proc idle::figures {table meta} {
    set times [waveform::column $table time]
    set charge [waveform::column $table q_vddc]
    set from [waveform::meta $meta from]
    set to [waveform::meta $meta to]
    set current [expr {[waveform::increase $times $charge $from $to] / ($to - $from)}]
    if {$current <= 0} {
        error "idle: VDDC current is not positive ($current A)"
    }
    return [dict create controller_ua [expr {1e6 * $current}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waveform::post idle idle::figures
}
