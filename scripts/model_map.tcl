# Ripple and efficiency map from the model

source [file join [file dirname [file normalize [info script]]] model_figures.tcl]

namespace eval model_map {
    variable corners {tt_27C_1v80 ss_m20C_1v62 ff_85C_1v98}
    variable loads {20e-6 50e-6 100e-6 150e-6 200e-6 250e-6 300e-6}
    variable outputs {0.45 0.5 0.55 0.6 0.65 0.7}
    variable window {200 360}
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
        foreach value $row {lappend cells [format $format $value]}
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

# Run every point of the map
proc model_map::run_points {binary paramDir jobs} {
    variable corners
    variable loads
    variable outputs
    variable window
    set items {}
    foreach corner $corners {
        set params [params_file $paramDir $corner]
        foreach vout $outputs {
            foreach load $loads {
                lappend items [list [list $corner $vout $load] [list +apusc_params=$params +vref=$vout \
                    +iload=$load +window_start=[lindex $window 0] +window_end=[lindex $window 1]]]
            }
        }
    }
    return [run_jobs $binary $items $jobs]
}

# Draw one figure against load, a line for each output voltage and a panel for each corner
proc model_map::plot {points figure label png dataDir} {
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
        set data [file join $dataDir $corner.$figure.dat]
        set channel [open $data w]
        set rows [grid $points $corner $figure]
        set column 0
        foreach load $loads {
            set values {}
            foreach row $rows {lappend values [lindex $row $column]}
            puts $channel "[expr {1e6 * $load}] [join $values " "]"
            incr column
        }
        close $channel
        lappend lines "set title 'model, $corner'"
        set series {}
        set index 2
        foreach vout $outputs {
            lappend series "'$data' using 1:$index with linespoints title '$vout V'"
            incr index
        }
        lappend lines "plot [join $series {, }]"
    }
    lappend lines "unset multiplot"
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

proc model_map::main {paramDir buildDir docFile plotDir jobs} {
    variable corners
    variable window
    set root [file normalize [file join [file dirname [info script]] ..]]
    file mkdir $buildDir
    set binary [file join $buildDir model_run.vvp]
    puts "compiling the model"
    compile $root $binary
    puts "running the map"
    set points [run_points $binary $paramDir $jobs]

    # Write the map document
    set out [open $docFile w]
    puts $out "Model map"
    puts $out "========="
    puts $out ""
    puts $out "This file is generated by ``scripts/model_map.tcl`` (``make map``). Every figure in it comes from the"
    puts $out "real-number model, not from transistors. The model reads the parameters in ``model/params``, which"
    puts $out "the model bench wrote from its block runs at each corner (``make model-params``). Each point runs"
    puts $out "the calibration from reset and takes the ripple, the mean output and the efficiency over cycles"
    puts $out "[lindex $window 0] to [lindex $window 1] after the release of reset, with the range set by VREF"
    puts $out "(coarse from 0.6 V). The efficiency includes the controller."
    puts $out ""
    foreach corner $corners {
        set title "Corner $corner"
        puts $out $title
        puts $out [string repeat - [string length $title]]
        puts $out ""
        lassign [extremes $points $corner ripple_mv] least most
        puts $out [format "The ripple runs from %.1f mV (%s V, %.0f uA) to %.1f mV (%s V, %.0f uA)." \
            [lindex $least 0] [lindex $least 1] [expr {1e6 * [lindex $least 2]}] \
            [lindex $most 0] [lindex $most 1] [expr {1e6 * [lindex $most 2]}]]
        puts $out ""
        table $out "Ripple in mV, model, $corner" [grid $points $corner ripple_mv] %.1f
        table $out "Efficiency in percent, model, $corner" [grid $points $corner efficiency_pct] %.1f
        table $out "Calibrated code, model, $corner" [grid $points $corner code] %.0f
    }
    puts $out ".. image:: plots/model_ripple_map.png"
    puts $out ""
    puts $out ".. image:: plots/model_efficiency_map.png"
    close $out
    puts "wrote $docFile"

    # Draw the two maps
    plot $points ripple_mv "ripple (mV)" [file join $plotDir model_ripple_map.png] $buildDir
    plot $points efficiency_pct "efficiency (%)" [file join $plotDir model_efficiency_map.png] $buildDir
    puts "drew the ripple and efficiency maps in $plotDir"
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
