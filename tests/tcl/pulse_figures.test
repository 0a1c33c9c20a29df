# Pulse figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts pulse_figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] .. cases]

# Build a width table with linear ranges
# Fine is 0.5 ns plus 0.6 ns a code and coarse is 2.5 ns plus 3 ns a code, unless a code is overridden.
proc synthetic_widths {args} {
    set widths [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set widths 0 $code [list 0.32 [expr {0.5 + 0.6 * $code}]]
        dict set widths 1 $code [list 0.32 [expr {2.5 + 3.0 * $code}]]
    }
    foreach {key width} $args {
        lassign [split $key ,] range code
        dict set widths $range $code [list 0.32 $width]
    }
    return $widths
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Write a table as the deck does
proc write_widths {widths path} {
    set channel [open $path w]
    puts $channel "range code start_ns width_ns"
    dict for {range codes} $widths {
        dict for {code pair} $codes {
            puts $channel "$range $code [join $pair { }]"
        }
    }
    close $channel
    return $path
}

test pulse-ends {code 0 and code 15 of each range} {
    set figures [pulse::figures [synthetic_widths] 120]
    list [near [dict get $figures fine_min_ns] 0.5 1e-9] [near [dict get $figures fine_max_ns] 9.5 1e-9] \
        [near [dict get $figures coarse_min_ns] 2.5 1e-9] [near [dict get $figures coarse_max_ns] 47.5 1e-9]
} {1 1 1 1}

test pulse-ranges-apart {fine and coarse are not swapped} {
    set figures [pulse::figures [synthetic_widths] 120]
    expr {[dict get $figures coarse_max_ns] > 4 * [dict get $figures fine_max_ns]}
} 1

test pulse-steps-linear {a linear range has equal smallest and largest steps} {
    set figures [pulse::figures [synthetic_widths] 120]
    list [near [dict get $figures fine_step_min_ns] 0.6 1e-9] [near [dict get $figures fine_step_max_ns] 0.6 1e-9] \
        [near [dict get $figures coarse_step_min_ns] 3.0 1e-9] [near [dict get $figures coarse_step_max_ns] 3.0 1e-9]
} {1 1 1 1}

test pulse-small-step-low {a short step at the bottom of the fine range is the smallest} {
    set figures [pulse::figures [synthetic_widths 0,1 0.7] 120]
    list [near [dict get $figures fine_step_min_ns] 0.2 1e-9] [near [dict get $figures fine_step_max_ns] 1.0 1e-9]
} {1 1}

test pulse-small-step-high {a short step at the top of the fine range is the smallest} {
    set figures [pulse::figures [synthetic_widths 0,14 9.4] 120]
    list [near [dict get $figures fine_step_min_ns] 0.1 1e-9] [near [dict get $figures fine_step_max_ns] 1.1 1e-9]
} {1 1}

test pulse-falling-step {a code narrower than the one below gives a negative step} {
    set figures [pulse::figures [synthetic_widths 1,9 25.0] 120]
    list [near [dict get $figures coarse_step_min_ns] -1.5 1e-9] [near [dict get $figures coarse_step_max_ns] 7.5 1e-9] \
        [near [dict get $figures fine_step_min_ns] 0.6 1e-9]
} {1 1 1}

test pulse-cut-by-input {a pulse that lasts until IN falls fails} -body {
    pulse::figures [synthetic_widths 1,15 119.5] 120
} -returnCodes error -match glob -result {*lasts until IN falls*}

test pulse-late-start {a pulse that starts after IN's high time fails} -body {
    set widths [synthetic_widths]
    dict set widths 0 4 [list 130 2.9]
    pulse::figures $widths 120
} -returnCodes error -match glob -result {*outside IN's high time*}

test pulse-round-trip {a written table reads back to the same figures} {
    set path [write_widths [synthetic_widths 0,2 1.3] [file join [tcltest::temporaryDirectory] pulse_widths.txt]]
    set figures [pulse::figures [pulse::read_widths $path] 120]
    list [near [dict get $figures fine_step_min_ns] 0.2 1e-9] [near [dict get $figures fine_step_max_ns] 1.0 1e-9]
} {1 1}

test pulse-missing-code {a table without coarse code 7 fails} -body {
    pulse::figures [pulse::read_widths [file join $cases pulse_missing_code.txt]] 120
} -returnCodes error -match glob -result {*no width for coarse code 7*}

test pulse-failed-measure {a measure that failed in the deck fails, never reads as zero} -body {
    pulse::figures [pulse::read_widths [file join $cases pulse_failed_measure.txt]] 120
} -returnCodes error -match glob -result {*fine code 3*}

test pulse-garbled {a width with a unit glued on fails} -body {
    pulse::read_widths [file join $cases pulse_garbled.txt]
} -returnCodes error -match glob -result {*line 7*not a number*}

test pulse-no-file {a missing table fails} -body {
    pulse::read_widths [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test pulse-no-header {a table without its header fails} -body {
    set path [file join [tcltest::temporaryDirectory] pulse_no_header.txt]
    set channel [open $path w]
    puts $channel "0 0 0.32 0.5"
    close $channel
    pulse::read_widths $path
} -returnCodes error -match glob -result {*header*}

test pulse-repeated-code {a code written twice fails} -body {
    set path [write_widths [synthetic_widths] [file join [tcltest::temporaryDirectory] pulse_repeat.txt]]
    set channel [open $path a]
    puts $channel "0 3 0.32 2.3"
    close $channel
    pulse::read_widths $path
} -returnCodes error -match glob -result {*repeats range 0 code 3*}

test pulse-main-no-dir {the script fails without its run folder} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {pulse::main} finally {array set ::env $saved}
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}
