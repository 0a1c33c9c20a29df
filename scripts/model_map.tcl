# Ripple and efficiency map from the model

source [file join [file dirname [file normalize [info script]]] model_figures.tcl]

namespace eval model_map {
    variable corners {tt_27C_1v80 ss_m20C_1v62 ff_85C_1v98}
    variable loads {20e-6 50e-6 100e-6 150e-6 200e-6 250e-6 300e-6}
    variable outputs {0.45 0.5 0.55 0.6 0.65 0.7}
    variable windows {default {200 360} two_code {400 560} widest {200 360}}
    variable modes {default two_code widest}
    variable modeArguments {default {} two_code {+two_code=1} widest {+held_code=15}}
    variable meanWindow 35.0
}

# Arrange map points into rows of one output voltage, loads across
proc model_map::grid {points corner figure} {
    variable loads
    variable outputs
    set rows {}
    foreach vout $outputs {
        set row {}
        foreach load $loads {
            set key [list $corner $vout $load]
            if {![dict exists $points $key $figure]} {
                error "model_map: no $figure at $corner, $vout V, [expr {1e6 * $load}] uA"
            }
            lappend row [dict get $points $key $figure]
        }
        lappend rows $row
    }
    return $rows
}

# Extremes of a figure over one corner's map, with where they fall
proc model_map::extremes {points corner figure} {
    variable loads
    variable outputs
    set worst ""
    set best ""
    foreach vout $outputs {
        foreach load $loads {
            set value [dict get $points [list $corner $vout $load] $figure]
            if {$worst eq "" || $value > [lindex $worst 0]} {set worst [list $value $vout $load]}
            if {$best eq "" || $value < [lindex $best 0]} {set best [list $value $vout $load]}
        }
    }
    return [list $best $worst]
}

# Write one reStructuredText grid table
proc model_map::table {out title rows format} {
    variable loads
    variable outputs
    set header [list "VOUT \\ load"]
    foreach load $loads {lappend header [format "%.0f uA" [expr {1e6 * $load}]]}
    set body {}
    foreach vout $outputs row $rows {
        set cells [list "$vout V"]
        foreach value $row {lappend cells [expr {$value eq "" ? "--" : [format $format $value]}]}
        lappend body $cells
    }
    puts $out ".. list-table:: $title"
    puts $out "   :header-rows: 1"
    puts $out ""
    foreach cells [linsert $body 0 $header] {
        set first 1
        foreach cell $cells {
            puts $out [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    puts $out ""
}

# Run the model once for each item, a few runs at a time
# Each item is a key and the run's plusargs. Returns the figures of each key.
proc model_map::run_jobs {binary items jobs} {
    set results [dict create]
    while {[llength $items] > 0} {
        set batch [lrange $items 0 [expr {$jobs - 1}]]
        set items [lrange $items $jobs end]
        set pipes {}
        foreach item $batch {
            lassign $item key arguments
            lappend pipes [open [list | vvp -n $binary {*}$arguments 2>@1]]
        }
        foreach item $batch pipe $pipes {
            lassign $item key arguments
            set text [read $pipe]
            if {[catch {close $pipe} message]} {
                error "model_map: the model failed at $key: $message\n$text"
            }
            dict set results $key [model_figures::model_output $text {code ripple_mv mean_error_mv efficiency_pct}]
        }
        puts "  [dict size $results] runs done"
        flush stdout
    }
    return $results
}

proc model_map::params_file {paramDir corner} {
    set params [file join $paramDir $corner.params]
    if {![file readable $params]} {
        error "model_map: no parameters for $corner in $paramDir"
    }
    return $params
}

# Run every point of the map in every mode
# Returns a map of points for each mode.
proc model_map::run_points {binary paramDir jobs} {
    variable corners
    variable loads
    variable outputs
    variable windows
    variable modes
    variable modeArguments
    set items {}
    foreach mode $modes {
        set window [dict get $windows $mode]
        foreach corner $corners {
            set params [params_file $paramDir $corner]
            foreach vout $outputs {
                foreach load $loads {
                    lappend items [list [list $mode $corner $vout $load] [list +apusc_params=$params +vref=$vout \
                        +iload=$load +window_start=[lindex $window 0] +window_end=[lindex $window 1] \
                        {*}[dict get $modeArguments $mode]]]
                }
            }
        }
    }
    set results [run_jobs $binary $items $jobs]
    set maps [dict create]
    foreach mode $modes {dict set maps $mode [dict create]}
    dict for {key figures} $results {
        set mode [lindex $key 0]
        dict set maps $mode [lrange $key 1 end] $figures
    }
    return $maps
}

# Check that a point holds its output within the specification's mean window
proc model_map::regulates {points corner vout load} {
    variable meanWindow
    set key [list $corner $vout $load]
    if {![dict exists $points $key mean_error_mv]} {
        error "model_map: no mean_error_mv at $corner, $vout V, [expr {1e6 * $load}] uA"
    }
    set error [dict get $points $key mean_error_mv]
    if {![string is double -strict $error]} {
        error "model_map: mean_error_mv at $corner, $vout V is not a number: $error"
    }
    return [expr {abs($error) <= $meanWindow}]
}

# Blank the points of a grid whose output is not regulated
proc model_map::regulated_grid {points corner figure} {
    variable loads
    variable outputs
    set rows {}
    foreach vout $outputs row [grid $points $corner $figure] {
        set kept {}
        foreach load $loads value $row {
            lappend kept [expr {[regulates $points $corner $vout $load] ? $value : ""}]
        }
        lappend rows $kept
    }
    return $rows
}

# Ripple reduction in percent of the calibrated code against the widest code
proc model_map::reduction {widest calibrated} {
    foreach value [list $widest $calibrated] {
        if {![string is double -strict $value]} {
            error "model_map: ripple is not a number: $value"
        }
    }
    if {$widest <= 0} {
        error "model_map: the widest code's ripple is $widest"
    }
    return [expr {100.0 * (1.0 - double($calibrated) / $widest)}]
}

proc model_map::reduction_grid {widestPoints calibratedPoints corner} {
    set rows {}
    foreach widestRow [grid $widestPoints $corner ripple_mv] row [grid $calibratedPoints $corner ripple_mv] {
        set cells {}
        foreach widest $widestRow calibrated $row {lappend cells [reduction $widest $calibrated]}
        lappend rows $cells
    }
    return $rows
}

# Draw one figure against load, a line for each output voltage and a panel for each corner
proc model_map::plot {points figure label png dataDir {mode default}} {
    variable corners
    variable loads
    variable outputs
    set lines [list \
        "set terminal pngcairo size 960,340 font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set multiplot layout 1,3" \
        "set xlabel 'load (uA)'" \
        "set ylabel '$label'" \
        "set grid" \
        "set key top left font 'sans,8'"]
    foreach corner $corners {
        set data [file join $dataDir $mode.$corner.$figure.dat]
        set channel [open $data w]
        set rows [expr {$mode eq "two_code" ? [regulated_grid $points $corner $figure] \
            : [grid $points $corner $figure]}]
        set column 0
        foreach load $loads {
            set values {}
            foreach row $rows {
                set value [lindex $row $column]
                if {$value eq ""} {set value NaN}
                lappend values $value
            }
            puts $channel "[expr {1e6 * $load}] [join $values " "]"
            incr column
        }
        close $channel
        lappend lines "set title 'model, [string map {_ -} $mode], $corner'"
        set series {}
        set index 2
        foreach vout $outputs {
            lappend series "'$data' using 1:$index with linespoints title '$vout V'"
            incr index
        }
        lappend lines "plot [join $series {, }]"
    }
    lappend lines "unset multiplot"
    draw $lines $png
}

# Hand a plot to gnuplot and check that it wrote the picture
proc model_map::draw {lines png} {
    if {[auto_execok gnuplot] eq ""} {
        error "model_map: gnuplot is not installed"
    }
    exec gnuplot << [join $lines \n]
    if {![file exists $png]} {
        error "model_map: gnuplot wrote no $png"
    }
}

proc model_map::compile {root binary} {
    exec iverilog -g2012 -Wall -o $binary [file join $root rtl pulse_calibration.sv] \
        [file join $root model apusc_model.sv] [file join $root model model_run.sv] 2>@1
}

# Draw the ripple and efficiency of the widest code and of the calibrated code at tt
proc model_map::plot_comparison {maps png dataDir} {
    variable loads
    variable outputs
    set corner tt_27C_1v80
    set lines [list \
        "set terminal pngcairo size 960,360 font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set multiplot layout 1,2" \
        "set xlabel 'load (uA)'" \
        "set grid" \
        "set key top left font 'sans,8'"]
    foreach figure {ripple_mv efficiency_pct} label {"ripple (mV)" "efficiency (%)"} {
        set series {}
        foreach mode {default widest} dash {1 2} name {calibrated "code 15"} {
            set data [file join $dataDir comparison.$mode.$figure.dat]
            set channel [open $data w]
            set rows [grid [dict get $maps $mode] $corner $figure]
            set column 0
            foreach load $loads {
                set values {}
                foreach row $rows {lappend values [lindex $row $column]}
                puts $channel "[expr {1e6 * $load}] [join $values " "]"
                incr column
            }
            close $channel
            set index 2
            foreach vout $outputs {
                lappend series "'$data' using 1:$index with linespoints dashtype $dash linecolor [expr {$index - 1}] title '$name, $vout V'"
                incr index
            }
        }
        lappend lines "set ylabel '$label'" "set title 'model, $corner, calibrated against code 15'"
        lappend lines "plot [join $series {, }]"
    }
    lappend lines "unset multiplot"
    draw $lines $png
}

proc model_map::main {paramDir buildDir docFile plotDir jobs} {
    variable corners
    variable windows
    variable meanWindow
    set root [file normalize [file join [file dirname [info script]] ..]]
    file mkdir $buildDir
    set binary [file join $buildDir model_run.vvp]
    puts "compiling the model"
    compile $root $binary
    puts "running the map"
    set maps [run_points $binary $paramDir $jobs]
    set points [dict get $maps default]
    set twoCode [dict get $maps two_code]
    set widest [dict get $maps widest]

    # Write the map document
    set out [open $docFile w]
    puts $out "Model map"
    puts $out "========="
    puts $out ""
    puts $out "This file is generated by ``scripts/model_map.tcl`` (``make map``). Every figure in it comes from the"
    puts $out "real-number model, not from transistors. The model reads the parameters in ``model/params``, which"
    puts $out "the model bench wrote from its block runs at each corner (``make model-params``). Each point runs"
    puts $out "the calibration from reset and takes the ripple, the mean output and the efficiency over cycles"
    puts $out "[join [dict get $windows default] { to }] after the release of reset, with the range set by VREF"
    puts $out "(coarse from 0.6 V). The efficiency includes the controller. Two-code mode is measured over cycles"
    puts $out "[join [dict get $windows two_code] { to }], because its kept code can take a few windows after the search to settle."
    puts $out ""
    puts $out "Two-code mode fires on every cycle, so it regulates only above the load that code 0 carries when it"
    puts $out "fires on every cycle. Below that load the output rises above VREF whatever the code. Its tables leave"
    puts $out [format "out (--) every point whose mean output is more than %.0f mV from VREF, the specification's window." $meanWindow]
    puts $out ""
    foreach corner $corners {
        set title "Corner $corner"
        puts $out $title
        puts $out [string repeat - [string length $title]]
        puts $out ""
        lassign [extremes $points $corner ripple_mv] least most
        puts $out [format "In the default mode the ripple runs from %.1f mV (%s V, %.0f uA) to %.1f mV (%s V, %.0f uA)." \
            [lindex $least 0] [lindex $least 1] [expr {1e6 * [lindex $least 2]}] \
            [lindex $most 0] [lindex $most 1] [expr {1e6 * [lindex $most 2]}]]
        puts $out ""
        table $out "Ripple in mV, model, default mode, $corner" [grid $points $corner ripple_mv] %.1f
        table $out "Efficiency in percent, model, default mode, $corner" [grid $points $corner efficiency_pct] %.1f
        table $out "Calibrated code, model, default mode, $corner" [grid $points $corner code] %.0f
        table $out "Ripple in mV, model, two-code mode, $corner" [regulated_grid $twoCode $corner ripple_mv] %.1f
        table $out "Efficiency in percent, model, two-code mode, $corner" [regulated_grid $twoCode $corner efficiency_pct] %.1f
    }
    puts $out ".. image:: plots/model_ripple_map.png"
    puts $out ""
    puts $out ".. image:: plots/model_efficiency_map.png"
    puts $out ""
    puts $out ".. image:: plots/model_two_code_ripple_map.png"
    puts $out ""
    puts $out ".. image:: plots/model_two_code_efficiency_map.png"
    puts $out ""

    # Compare with pulse density alone
    set title "Pulse density alone against the calibrated code"
    puts $out $title
    puts $out [string repeat - [string length $title]]
    puts $out ""
    puts $out "The main comparison of \"A Variable Output Voltage Switched-Capacitor DC-DC Converter with Pulse Density"
    puts $out "and Width Modulation (PDWM) for 57% Ripple Reduction at Low Output Voltage\" (IEICE Transactions on"
    puts $out "Electronics, 2011), section on measured results, sets the ripple and efficiency of pulse density alone"
    puts $out "against PDWM. Here pulse density alone is the model held at code 15, the widest pulse, in the default"
    puts $out "mode, and the reduction is 100 (1 - calibrated / code 15) of the ripple."
    puts $out ""
    foreach corner $corners {
        table $out "Ripple reduction in percent against code 15, model, $corner" \
            [reduction_grid $widest $points $corner] %.1f
        table $out "Efficiency in percent with code 15 held, model, $corner" [grid $widest $corner efficiency_pct] %.1f
    }
    puts $out ".. image:: plots/model_widest_comparison.png"
    close $out
    puts "wrote $docFile"

    # Draw the maps and the comparison
    plot $points ripple_mv "ripple (mV)" [file join $plotDir model_ripple_map.png] $buildDir
    plot $points efficiency_pct "efficiency (%)" [file join $plotDir model_efficiency_map.png] $buildDir
    plot $twoCode ripple_mv "ripple (mV)" [file join $plotDir model_two_code_ripple_map.png] $buildDir two_code
    plot $twoCode efficiency_pct "efficiency (%)" [file join $plotDir model_two_code_efficiency_map.png] $buildDir two_code
    plot_comparison $maps [file join $plotDir model_widest_comparison.png] $buildDir
    puts "drew the maps and the comparison in $plotDir"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 5} {
        puts stderr "usage: tclsh scripts/model_map.tcl PARAM_DIR BUILD_DIR DOC_FILE PLOT_DIR JOBS"
        exit 2
    }
    if {[catch {model_map::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
