# Ratio change figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts ratio_change_figures.tcl]

# Build a ratio change run
# The output sits at 0.7 V, jumps by the stacking step at the change, then settles to a triangle of
# the given ripple about its final mean. The code steps once, settle cycles after the change.
proc synthetic_change {jump final ripple {settle 5}} {
    set table [dict create time {} vout {} code3 {} code2 {} code1 {} code0 {}]
    for {set step 0} {$step <= 14000} {incr step} {
        set time [expr {$step * 1e-9}]
        if {$time < 2e-6} {
            set v 0.7
        } elseif {$time < 4e-6} {
            set v [expr {0.7 + $jump + ($final - 0.7 - $jump) * ($time - 2e-6) / 2e-6}]
        } else {
            set phase [expr {fmod($time, 50e-9) / 50e-9}]
            set v [expr {$final + $ripple * (abs($phase - 0.5) - 0.25)}]
        }
        set code [expr {$time >= 2e-6 + $settle * 50e-9 ? 1 : 0}]
        dict lappend table time $time
        dict lappend table vout $v
        dict lappend table code3 0
        dict lappend table code2 0
        dict lappend table code1 0
        dict lappend table code0 [expr {1.8 * $code}]
    }
    return $table
}

set changeMeta [dict create vref 0.8 change 2e-6 window_from 12e-6 window_to 14e-6 period 50e-9 threshold 0.9]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test ratio-change-bounds {the step at the change sets the highest output, and the output before it is left out} {
    set figures [ratio_change::figures [synthetic_change 0.15 0.8 0.01] $::changeMeta]
    list [near [dict get $figures highest_v] 0.85 0.001] [near [dict get $figures lowest_v] 0.7975 0.0005]
} {1 1}

test ratio-change-window {ripple and mean come from the final window} {
    set figures [ratio_change::figures [synthetic_change 0.02 0.81 0.012] $::changeMeta]
    list [near [dict get $figures ripple_mv] 6 0.1] [near [dict get $figures mean_error_mv] 10 0.1]
} {1 1}

test ratio-change-settle {the last code change is counted in cycles from the change} {
    dict get [ratio_change::figures [synthetic_change 0.02 0.8 0.01 37] $::changeMeta] settle_cycles
} 37

test ratio-change-window-order {a window that starts before the change fails} -body {
    ratio_change::figures [synthetic_change 0.02 0.8 0.01 3] [dict replace $::changeMeta window_from 1e-6]
} -returnCodes error -match glob -result {*before the change*}
