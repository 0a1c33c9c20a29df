# Model map tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts model_map.tcl]

# Fill a map with a figure of 1000 times the output plus 1e6 times the load, and 5 more in 2:3
proc synthetic_points {corner} {
    set points [dict create]
    foreach setting [model_map::settings] {
        lassign $setting vout ratio
        foreach load $model_map::loads {
            dict set points [list $corner $vout $ratio $load] ripple_mv \
                [expr {1000.0 * $vout + 1e6 * $load + 5.0 * $ratio}]
        }
    }
    return $points
}

test settings-both-ratios {2:1 runs up to 0.7 V and 2:3 from 0.7 V, both at 0.7 V} {
    set rows [model_map::settings]
    list [llength $rows] [lindex $rows 0] [lsearch -all -inline -index 0 $rows 0.7] [lindex $rows end]
} {11 {0.45 0} {{0.7 0} {0.7 1}} {0.9 1}}

test label-ratio {a 2:3 row is named as such and a 2:1 row by its voltage alone} {
    list [model_map::label {0.7 0}] [model_map::label {0.7 1}]
} {{0.7 V} {0.7 V, 2:3}}

test grid-rows-and-columns {rows run over the output and columns over the load} {
    set rows [model_map::grid [synthetic_points tt_27C_1v80] tt_27C_1v80 ripple_mv]
    list [llength $rows] [llength [lindex $rows 0]] [lindex $rows 0 0] [lindex $rows end end]
} {11 7 470.0 1205.0}

test grid-missing-point {a map with a point missing is refused} -body {
    set points [dict remove [synthetic_points tt_27C_1v80] [list tt_27C_1v80 0.5 0 100e-6]]
    model_map::grid $points tt_27C_1v80 ripple_mv
} -returnCodes error -match glob -result {*no ripple_mv at tt_27C_1v80, 0.5 V, 100* uA*}

test extremes-where {the least and greatest values are found with their points} {
    model_map::extremes [synthetic_points ff_85C_1v98] ff_85C_1v98 ripple_mv
} {{470.0 {0.45 0} 20e-6} {1205.0 {0.9 1} 300e-6}}

test extremes-both-orders {a larger value at the first or the last point is found either way} {
    set first [synthetic_points tt_27C_1v80]
    dict set first [list tt_27C_1v80 0.45 0 20e-6] ripple_mv 5000.0
    set last [synthetic_points tt_27C_1v80]
    dict set last [list tt_27C_1v80 0.9 1 300e-6] ripple_mv 5000.0
    dict set last [list tt_27C_1v80 0.45 0 20e-6] ripple_mv 1.0
    list [lindex [model_map::extremes $first tt_27C_1v80 ripple_mv] 1] \
         [model_map::extremes $last tt_27C_1v80 ripple_mv]
} {{5000.0 {0.45 0} 20e-6} {{1.0 {0.45 0} 20e-6} {5000.0 {0.9 1} 300e-6}}}

test extremes-ratio-apart {the 2:3 row at 0.7 V is told apart from the 2:1 row} {
    set points [synthetic_points tt_27C_1v80]
    dict set points [list tt_27C_1v80 0.7 1 100e-6] ripple_mv 9000.0
    lindex [model_map::extremes $points tt_27C_1v80 ripple_mv] 1
} {9000.0 {0.7 1} 100e-6}

test params-missing {a corner without a parameter file is refused} -body {
    model_map::params_file [file join [::tcltest::temporaryDirectory] none] ss_m20C_1v62
} -returnCodes error -match glob -result {*no parameters for ss_m20C_1v62*}

# Give every point a mean error of the load in uA less 15 mV, so the loads above 50 uA miss 35 mV
proc mean_points {corner} {
    set points [synthetic_points $corner]
    foreach setting [model_map::settings] {
        foreach load $model_map::loads {
            dict set points [list $corner {*}$setting $load] mean_error_mv [expr {1e6 * $load - 15.0}]
        }
    }
    return $points
}

test regulates-window {a point within 35 mV regulates and one beyond does not, either sign} {
    set points [mean_points tt_27C_1v80]
    dict set points [list tt_27C_1v80 0.5 0 20e-6] mean_error_mv -34.0
    dict set points [list tt_27C_1v80 0.5 0 50e-6] mean_error_mv -36.0
    list [model_map::regulates $points tt_27C_1v80 {0.5 0} 20e-6] \
         [model_map::regulates $points tt_27C_1v80 {0.5 0} 50e-6] \
         [model_map::regulates $points tt_27C_1v80 {0.5 0} 100e-6]
} {1 0 0}

test regulates-missing {a point without its mean error is refused} -body {
    model_map::regulates [synthetic_points tt_27C_1v80] tt_27C_1v80 {0.8 1} 20e-6
} -returnCodes error -match glob -result {*no mean_error_mv at tt_27C_1v80, 0.8 V, 2:3, 20* uA*}

test regulates-garbled {a mean error that is not a number is refused} -body {
    set points [mean_points tt_27C_1v80]
    dict set points [list tt_27C_1v80 0.5 0 20e-6] mean_error_mv nan-ish
    model_map::regulates $points tt_27C_1v80 {0.5 0} 20e-6
} -returnCodes error -match glob -result {*not a number*}

test regulated-grid-blanks {only the points that regulate keep their figure} {
    set rows [model_map::regulated_grid [mean_points tt_27C_1v80] tt_27C_1v80 ripple_mv]
    list [lindex $rows 0 0] [lindex $rows 0 1] [lindex $rows end 0] [lindex $rows end end]
} {470.0 500.0 925.0 {}}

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

test efficiency-vout-ratio {the output plot takes one ratio's rows, the voltage first, and blanks what does not regulate} {
    set points [mean_points tt_27C_1v80]
    foreach key [dict keys $points] {
        dict set points $key efficiency_pct [expr {100.0 * [lindex $key 1] + [lindex $key 2]}]
        dict set points $key mean_error_mv 0.0
    }
    dict set points [list tt_27C_1v80 0.7 1 300e-6] mean_error_mv -40.0
    set lines [model_map::efficiency_by_vout $points tt_27C_1v80 1]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2]
} {5 {0.7 71.0 {}} {0.8 81.0 81.0}}

test efficiency-vout-two-one {the 2:1 lines end at 0.7 V} {
    set points [mean_points tt_27C_1v80]
    foreach key [dict keys $points] {dict set points $key efficiency_pct 50.0}
    set lines [model_map::efficiency_by_vout $points tt_27C_1v80 0]
    list [llength $lines] [lindex $lines 0 0] [lindex $lines end 0]
} {6 0.45 0.7}

test write-columns-blank {a blank value is written as NaN, a line for each load} {
    set path [file join [::tcltest::temporaryDirectory] columns.dat]
    model_map::write_columns $path {100e-6 300e-6} {{1.5 2.5} {3.5 {}}}
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    split [string trim $text] \n
} {{100.0 1.5 3.5} {300.0 2.5 NaN}}

test revision-outside-git {a folder that git does not know gives no revision} {
    set folder [file join [::tcltest::temporaryDirectory] no_git]
    file mkdir $folder
    set named [model_map::revision $folder .]
    file delete -force $folder
    set named
} {a revision that git cannot name}
