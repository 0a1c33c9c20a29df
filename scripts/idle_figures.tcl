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

proc idle::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "idle: SIGNOFF_DIR is not set"
    }
    set directory $::env(SIGNOFF_DIR)
    puts "reading [file join $directory idle.dat]"
    set table [waveform::read_table [file join $directory idle.dat]]
    set meta [waveform::read_meta [file join $directory idle.meta]]
    dict for {name value} [figures $table $meta] {
        waveform::report $name $value
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch idle::main message]} {
        puts stderr $message
        exit 1
    }
}
