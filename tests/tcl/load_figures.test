# Load and idle figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts load_figures.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. scripts idle_figures.tcl]

# Build a load run with known means and droop
# The output sits at light before the step, dips linearly to the droop minimum and recovers to heavy.
proc synthetic_load {light heavy dip} {
    set table [dict create time {} vout {}]
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {$step * 1e-9}]
        if {$time < 2.5e-6} {
            set v $light
        } elseif {$time < 2.7e-6} {
            set v [expr {$light - $dip * ($time - 2.5e-6) / 0.2e-6}]
        } elseif {$time < 3.5e-6} {
            set v [expr {$light - $dip + ($heavy - $light + $dip) * ($time - 2.7e-6) / 0.8e-6}]
        } else {
            set v $heavy
        }
        dict lappend table time $time
        dict lappend table vout $v
    }
    return $table
}

set loadMeta [dict create vref 0.5 light_from 1e-6 light_to 2.5e-6 step 2.5e-6 heavy_from 4e-6 heavy_to 6e-6]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test load-worst-light {the light load is the worse one} {
    set figures [load::figures [synthetic_load 0.520 0.490 0.030] $::loadMeta]
    list [near [dict get $figures mean_error_mv] 20 0.01] [near [dict get $figures heavy_error_mv] -10 0.01]
} {1 1}

test load-worst-heavy {the heavy load is the worse one} {
    set figures [load::figures [synthetic_load 0.490 0.520 0.030] $::loadMeta]
    list [near [dict get $figures mean_error_mv] 20 0.01] [near [dict get $figures light_error_mv] -10 0.01]
} {1 1}

test load-droop {droop is counted from the light mean down to the minimum} {
    near [dict get [load::figures [synthetic_load 0.500 0.500 0.048] $::loadMeta] droop_mv] 48 0.01
} 1

test load-missing-meta {a meta without the step fails} -body {
    load::figures [synthetic_load 0.5 0.5 0.01] [dict remove $::loadMeta step]
} -returnCodes error -match glob -result {*no step*}

test load-window-outside {a window past the end of the run fails} -body {
    load::figures [synthetic_load 0.5 0.5 0.01] [dict replace $::loadMeta heavy_to 7e-6]
} -returnCodes error -match glob -result {*outside*}

# Build a running charge with a known current
proc synthetic_charge {current} {
    set table [dict create time {} q_vddc {}]
    for {set step 0} {$step <= 2500} {incr step} {
        set time [expr {$step * 1e-9}]
        dict lappend table time $time
        dict lappend table q_vddc [expr {$current * $time + 1e-15 * ($step % 50)}]
    }
    return $table
}

test idle-current {a 25 uA charge ramp reads 25 uA} {
    near [dict get [idle::figures [synthetic_charge 25e-6] {from 0.5e-6 to 2.5e-6}] controller_ua] 25 0.01
} 1

test idle-negative {a charge that falls fails rather than reading zero} -body {
    idle::figures [synthetic_charge -25e-6] {from 0.5e-6 to 2.5e-6}
} -returnCodes error -match glob -result {*not positive*}

test idle-missing-column {a table without the charge fails} -body {
    idle::figures [dict create time {0 1e-9 2e-9}] {from 0 to 1e-9}
} -returnCodes error -match glob -result {*no column q_vddc*}
