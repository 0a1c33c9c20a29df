# Pulse bench figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval pulse {
    variable ranges {0 fine 1 coarse}
    variable codes 16
}

# Read the width table that the deck writes
# Each row is range, code, start of the OUT_N low time after IN's rise, and the low time, in ns.
proc pulse::read_widths {path} {
    if {![file readable $path]} {
        error "pulse: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {range code start_ns width_ns}} {
        error "pulse: $path does not start with the header 'range code start_ns width_ns'"
    }
    set widths [dict create]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "pulse: $path line $row has [llength $fields] fields, expected 4"
        }
        lassign $fields range code start width
        if {![string is integer -strict $range] || ![string is integer -strict $code]} {
            error "pulse: $path line $row has a range or code that is not an integer"
        }
        if {![string is double -strict $start] || ![string is double -strict $width]} {
            error "pulse: $path line $row has a time that is not a number"
        }
        if {[dict exists $widths $range $code]} {
            error "pulse: $path line $row repeats range $range code $code"
        }
        dict set widths $range $code [list $start $width]
    }
    return $widths
}

# Check every width and compute the figures
# A pulse that does not start inside IN's high time, or that lasts until IN falls, was not measured
# by its own delay, so it fails rather than pass as a short or flat code.
proc pulse::figures {widths inHigh} {
    variable ranges
    variable codes
    set figures [dict create]
    foreach {range name} $ranges {
        set list {}
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $widths $range $code]} {
                error "pulse: no width for $name code $code"
            }
            lassign [dict get $widths $range $code] start width
            if {$start < 0 || $start >= $inHigh} {
                error "pulse: $name code $code starts at $start ns, outside IN's high time of $inHigh ns"
            }
            if {$width <= 0} {
                error "pulse: $name code $code has no measured width ($width ns)"
            }
            if {$start + $width >= $inHigh - 1.0} {
                error "pulse: $name code $code lasts until IN falls, so its width was cut"
            }
            lappend list $width
        }

        # Find the smallest and largest step
        set steps {}
        foreach low [lrange $list 0 end-1] high [lrange $list 1 end] {
            lappend steps [expr {$high - $low}]
        }
        set steps [lsort -real $steps]
        dict set figures ${name}_min_ns [lindex $list 0]
        dict set figures ${name}_max_ns [lindex $list end]
        dict set figures ${name}_step_min_ns [lindex $steps 0]
        dict set figures ${name}_step_max_ns [lindex $steps end]
    }
    return $figures
}

proc pulse::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "pulse: SIGNOFF_DIR is not set"
    }
    set directory $::env(SIGNOFF_DIR)
    puts "reading [file join $directory pulse_widths.txt]"
    set widths [read_widths [file join $directory pulse_widths.txt]]
    set meta [waveform::read_meta [file join $directory pulse.meta]]
    dict for {name value} [figures $widths [waveform::meta $meta in_high_ns]] {
        waveform::report $name $value
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch pulse::main message]} {
        puts stderr $message
        exit 1
    }
}
