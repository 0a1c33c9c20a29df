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
