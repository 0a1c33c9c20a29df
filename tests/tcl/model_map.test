# Model map tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts model_map.tcl]

# Fill a map with a figure of 1000 times the output plus 1e6 times the load
proc synthetic_points {corner} {
    set points [dict create]
    foreach vout $model_map::outputs {
        foreach load $model_map::loads {
            dict set points [list $corner $vout $load] ripple_mv [expr {1000.0 * $vout + 1e6 * $load}]
        }
    }
    return $points
}

test grid-rows-and-columns {rows run over the output and columns over the load} {
    set rows [model_map::grid [synthetic_points tt_27C_1v80] tt_27C_1v80 ripple_mv]
    list [llength $rows] [llength [lindex $rows 0]] [lindex $rows 0 0] [lindex $rows end end]
} {6 7 470.0 1000.0}

test grid-missing-point {a map with a point missing is refused} -body {
    set points [dict remove [synthetic_points tt_27C_1v80] [list tt_27C_1v80 0.5 100e-6]]
    model_map::grid $points tt_27C_1v80 ripple_mv
} -returnCodes error -match glob -result {*no ripple_mv at tt_27C_1v80, 0.5 V, 100* uA*}

test extremes-where {the least and greatest values are found with their points} {
    model_map::extremes [synthetic_points ff_85C_1v98] ff_85C_1v98 ripple_mv
} {{470.0 0.45 20e-6} {1000.0 0.7 300e-6}}

test extremes-both-orders {a larger value at the first or the last point is found either way} {
    set first [synthetic_points tt_27C_1v80]
    dict set first [list tt_27C_1v80 0.45 20e-6] ripple_mv 5000.0
    set last [synthetic_points tt_27C_1v80]
    dict set last [list tt_27C_1v80 0.7 300e-6] ripple_mv 5000.0
    dict set last [list tt_27C_1v80 0.45 20e-6] ripple_mv 1.0
    list [lindex [model_map::extremes $first tt_27C_1v80 ripple_mv] 1] \
         [model_map::extremes $last tt_27C_1v80 ripple_mv]
} {{5000.0 0.45 20e-6} {{1.0 0.45 20e-6} {5000.0 0.7 300e-6}}}

test params-missing {a corner without a parameter file is refused} -body {
    model_map::params_file [file join [::tcltest::temporaryDirectory] none] ss_m20C_1v62
} -returnCodes error -match glob -result {*no parameters for ss_m20C_1v62*}

# Give every point a mean error of the load in uA less 15 mV, so the loads above 50 uA miss 35 mV
proc mean_points {corner} {
    set points [synthetic_points $corner]
    foreach vout $model_map::outputs {
        foreach load $model_map::loads {
            dict set points [list $corner $vout $load] mean_error_mv [expr {1e6 * $load - 15.0}]
        }
    }
    return $points
}

test regulates-window {a point within 35 mV regulates and one beyond does not, either sign} {
    set points [mean_points tt_27C_1v80]
    dict set points [list tt_27C_1v80 0.5 20e-6] mean_error_mv -34.0
    dict set points [list tt_27C_1v80 0.5 50e-6] mean_error_mv -36.0
    list [model_map::regulates $points tt_27C_1v80 0.5 20e-6] \
         [model_map::regulates $points tt_27C_1v80 0.5 50e-6] \
         [model_map::regulates $points tt_27C_1v80 0.5 100e-6]
} {1 0 0}

test regulates-missing {a point without its mean error is refused} -body {
    model_map::regulates [synthetic_points tt_27C_1v80] tt_27C_1v80 0.5 20e-6
} -returnCodes error -match glob -result {*no mean_error_mv at tt_27C_1v80, 0.5 V, 20* uA*}

test regulates-garbled {a mean error that is not a number is refused} -body {
    set points [mean_points tt_27C_1v80]
    dict set points [list tt_27C_1v80 0.5 20e-6] mean_error_mv nan-ish
    model_map::regulates $points tt_27C_1v80 0.5 20e-6
} -returnCodes error -match glob -result {*not a number*}

test regulated-grid-blanks {only the points that regulate keep their figure} {
    set rows [model_map::regulated_grid [mean_points tt_27C_1v80] tt_27C_1v80 ripple_mv]
    list [lindex $rows 0 0] [lindex $rows 0 1] [lindex $rows end 0] [lindex $rows end end]
} {470.0 500.0 720.0 {}}

test reduction-known {half the widest code's ripple is a reduction of 50%, and a wider ripple is negative} {
    list [model_map::reduction 20.0 10.0] [model_map::reduction 10.0 20.0]
} {50.0 -100.0}

test reduction-garbled {a ripple that is not a number, or a widest ripple of zero, is refused} -body {
    list [catch {model_map::reduction 20.0 abc}] [catch {model_map::reduction 0 5.0}] \
         [catch {model_map::reduction {} 5.0}]
} -result {1 1 1}

test reduction-grid-order {the reduction takes the widest code from the first map, not the second} {
    set widest [synthetic_points tt_27C_1v80]
    set calibrated [dict create]
    dict for {key figures} $widest {
        dict set calibrated $key ripple_mv [expr {0.25 * [dict get $figures ripple_mv]}]
    }
    set forward [model_map::reduction_grid $widest $calibrated tt_27C_1v80]
    set backward [model_map::reduction_grid $calibrated $widest tt_27C_1v80]
    list [lindex $forward 0 0] [lindex $backward end end]
} {75.0 -300.0}
