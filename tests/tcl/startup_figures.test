# Start-up figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts startup_figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] .. cases]
set meta [dict create ramp_start 1e-7 ramp_time 1e-6]

# Build a bias current on a 1 ns grid from a shape in microseconds after the ramp's start
# The shape is a Tcl expression in x, the time since the start of the ramp in ns.
proc synthetic_current {shape {stop 6e-6}} {
    set table [dict create time {} ibias {} vddc {}]
    for {set step 0} {$step * 1e-9 <= $stop + 1e-15} {incr step} {
        set time [expr {$step * 1e-9}]
        set x [expr {max(0.0, $step - 100.0)}]
        dict lappend table time $time
        dict lappend table ibias [expr $shape]
        dict lappend table vddc 1.8
    }
    return $table
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Rise as 4 uA (1 - exp(-x / 200 ns)), which enters the 10% band 200 ns ln 10 after the start
test startup-rising {a rising exponential settles at tau ln 10} {
    set figures [startup::figures [synthetic_current {4e-6 * (1 - exp(-$x / 200.0))}] $::meta]
    list [near [dict get $figures settle_us] [expr {0.2 * log(10)}] 0.002] [near [dict get $figures ibias_ua] 4.0 0.001]
} {1 1}

# Fall as 4 uA (1 + 0.5 exp(-x / 200 ns)), which enters the band 200 ns ln 5 after the start
test startup-falling {an overshoot that decays settles at tau ln 5} {
    set figures [startup::figures [synthetic_current {4e-6 * (1 + 0.5 * exp(-$x / 200.0))}] $::meta]
    near [dict get $figures settle_us] [expr {0.2 * log(5)}] 0.002
} 1

test startup-slow-tau {a time constant twice as long settles twice as late} {
    set figures [startup::figures [synthetic_current {4e-6 * (1 - exp(-$x / 400.0))}] $::meta]
    near [dict get $figures settle_us] [expr {0.4 * log(10)}] 0.002
} 1

test startup-late-dip {a current that leaves the band low at 2.9 us settles after it} {
    set shape {4e-6 * (1 - exp(-$x / 200.0)) - ($x >= 2800 && $x < 2900 ? 1e-6 : 0)}
    near [dict get [startup::figures [synthetic_current $shape] $::meta] settle_us] 2.9 0.002
} 1

test startup-late-peak {a current that leaves the band high at 2.9 us settles after it} {
    set shape {4e-6 * (1 - exp(-$x / 200.0)) + ($x >= 2800 && $x < 2900 ? 1e-6 : 0)}
    near [dict get [startup::figures [synthetic_current $shape] $::meta] settle_us] 2.9 0.002
} 1

test startup-early-and-late {of two excursions, the later one sets the time} {
    set shape {4e-6 * (1 - exp(-$x / 200.0)) + ($x >= 1500 && $x < 1600 ? 1e-6 : 0) - ($x >= 2400 && $x < 2500 ? 1e-6 : 0)}
    near [dict get [startup::figures [synthetic_current $shape] $::meta] settle_us] 2.5 0.002
} 1

test startup-ramp-offset {the time counts from the ramp's start, not from zero} {
    set figures [startup::figures [synthetic_current {4e-6 * (1 - exp(-$x / 200.0))}] [dict create ramp_start 0 ramp_time 1e-6]]
    near [dict get $figures settle_us] [expr {0.1 + 0.2 * log(10)}] 0.002
} 1

test startup-start-current {the current at the ramp's start is read there, not at the end} {
    set shape {0.5e-6 + 3.5e-6 * (1 - exp(-$x / 200.0))}
    set figures [startup::figures [synthetic_current $shape] $::meta]
    list [near [dict get $figures ibias_start_ua] 0.5 0.001] [near [dict get $figures ibias_ua] 4.0 0.001]
} {1 1}

test startup-starts-late {a run that begins after the ramp's start fails} -body {
    startup::figures [synthetic_current {4e-6 * (1 - exp(-$x / 200.0))}] [dict create ramp_start -1e-7 ramp_time 1e-6]
} -returnCodes error -match glob -result {*does not span*}

test startup-never-starts {a bias that stays at zero fails} -body {
    startup::figures [synthetic_current {0.0}] $::meta
} -returnCodes error -match glob -result {*never started*}

test startup-negative {a current of the wrong sign fails} -body {
    startup::figures [synthetic_current {-4e-6 * (1 - exp(-$x / 200.0))}] $::meta
} -returnCodes error -match glob -result {*never started*}

test startup-too-short {a current still moving at the end of the run fails} -body {
    startup::figures [synthetic_current {4e-6 * (1 - exp(-$x / 3000.0))}] $::meta
} -returnCodes error -match glob -result {*too close to the end*}

test startup-no-column {a table without the ibias column fails} -body {
    startup::figures [waveform::read_table [file join $cases startup_no_ibias.dat]] $::meta
} -returnCodes error -match glob -result {*no column ibias*}

test startup-garbled-meta {a ramp start with a unit glued on fails} -body {
    waveform::read_meta [file join $cases startup_garbled.meta]
} -returnCodes error -match glob -result {*not 'key = number'*}

test startup-no-file {a missing table fails} -body {
    waveform::read_table [file join $cases no_such_startup.dat]
} -returnCodes error -match glob -result {*cannot read*}

test startup-main-no-dir {the script fails without its run folder} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        exec tclsh [file join [file dirname [info script]] .. .. scripts startup_figures.tcl] << "" 2>@1
    } finally {array set ::env $saved}
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}
