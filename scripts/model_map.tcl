# Ripple and efficiency map from the model

source [file join [file dirname [file normalize [info script]]] model_figures.tcl]

namespace eval model_map {
    variable corners {tt_27C_1v80 ss_m20C_1v62 ff_85C_1v98}
    variable loads {20e-6 50e-6 100e-6 150e-6 200e-6 250e-6 300e-6}
    variable outputs {0.45 0.5 0.55 0.6 0.65 0.7}
    variable ratioOutputs {0.7 0.75 0.8 0.85 0.9}
    variable voutLoads {100e-6 300e-6}
    variable windows {default {200 360} two_code {400 560} widest {200 360}}
    variable modes {default two_code widest}
    variable modeArguments {default {} two_code {+two_code=1} widest {+held_code=15}}
    variable meanWindow 35.0
}

# Rows of the map, each an output voltage and a ratio (0 for 2:1, 1 for 2:3)
# 2:1 runs up to 0.7 V and 2:3 from 0.7 V, so 0.7 V has a row in each.
proc model_map::settings {} {
    variable outputs
    variable ratioOutputs
    set rows {}
    foreach vout $outputs {lappend rows [list $vout 0]}
    foreach vout $ratioOutputs {lappend rows [list $vout 1]}
    return $rows
}

proc model_map::label {setting} {
    lassign $setting vout ratio
    return [expr {$ratio ? "$vout V, 2:3" : "$vout V"}]
}

# Fetch one point's figure, or fail naming it
proc model_map::point {points corner setting load figure} {
    set key [list $corner {*}$setting $load]
    if {![dict exists $points $key $figure]} {
        error "model_map: no $figure at $corner, [label $setting], [expr {1e6 * $load}] uA"
    }
    return [dict get $points $key $figure]
}

# Arrange map points into rows of one setting, loads across
proc model_map::grid {points corner figure} {
    variable loads
    set rows {}
    foreach setting [settings] {
        set row {}
        foreach load $loads {lappend row [point $points $corner $setting $load $figure]}
        lappend rows $row
    }
    return $rows
}

# Extremes of a figure over one corner's map, with where they fall
proc model_map::extremes {points corner figure} {
    variable loads
    set worst ""
    set best ""
    foreach setting [settings] {
        foreach load $loads {
            set value [point $points $corner $setting $load $figure]
            if {$worst eq "" || $value > [lindex $worst 0]} {set worst [list $value $setting $load]}
            if {$best eq "" || $value < [lindex $best 0]} {set best [list $value $setting $load]}
        }
    }
    return [list $best $worst]
}

# Write one reStructuredText grid table
proc model_map::table {out title rows format} {
    variable loads
    set header [list "VOUT \\ load"]
    foreach load $loads {lappend header [format "%.0f uA" [expr {1e6 * $load}]]}
    set body {}
    foreach setting [settings] row $rows {
        set cells [list [label $setting]]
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
    variable windows
    variable modes
    variable modeArguments
    set items {}
    foreach mode $modes {
        set window [dict get $windows $mode]
        foreach corner $corners {
            set params [params_file $paramDir $corner]
            foreach setting [settings] {
                lassign $setting vout ratio
                foreach load $loads {
                    lappend items [list [list $mode $corner $vout $ratio $load] [list +apusc_params=$params \
                        +vref=$vout +ratio=$ratio +iload=$load +window_start=[lindex $window 0] \
                        +window_end=[lindex $window 1] {*}[dict get $modeArguments $mode]]]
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
proc model_map::regulates {points corner setting load} {
    variable meanWindow
    set error [point $points $corner $setting $load mean_error_mv]
    if {![string is double -strict $error]} {
        error "model_map: mean_error_mv at $corner, [label $setting] is not a number: $error"
    }
    return [expr {abs($error) <= $meanWindow}]
}

# Blank the points of a grid whose output is not regulated
proc model_map::regulated_grid {points corner figure} {
    variable loads
    set rows {}
    foreach setting [settings] row [grid $points $corner $figure] {
        set kept {}
        foreach load $loads value $row {
            lappend kept [expr {[regulates $points $corner $setting $load] ? $value : ""}]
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

# Draw one figure against load, a line for each row of the map and a panel for each corner
# The 2:3 rows are dashed.
proc model_map::plot {points figure label png dataDir {mode default}} {
    variable corners
    variable loads
    set lines [list \
        "set terminal pngcairo size 960,400 font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set multiplot layout 1,3" \
        "set xlabel 'load (uA)'" \
        "set ylabel '$label'" \
        "set grid" \
        "set key top left font 'sans,7'"]
    foreach corner $corners {
        set data [file join $dataDir $mode.$corner.$figure.dat]
        set rows [expr {$mode eq "two_code" ? [regulated_grid $points $corner $figure] \
            : [grid $points $corner $figure]}]
        write_columns $data $loads $rows
        lappend lines "set title 'model, [string map {_ -} $mode], $corner'"
        set series {}
        set index 2
        foreach setting [settings] {
            lappend series "'$data' using 1:$index with linespoints dashtype [expr {[lindex $setting 1] ? 2 : 1}]\
                linecolor [expr {$index - 1}] title '[label $setting]'"
            incr index
        }
        lappend lines "plot [join $series {, }]"
    }
    lappend lines "unset multiplot"
    draw $lines $png
}

# Write a data file with a line for each load and a column for each row of the map
# A blank value is written as NaN, which gnuplot leaves out.
proc model_map::write_columns {path loads rows} {
    set channel [open $path w]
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
}

# Efficiency against the output at each load of the output plot, for one ratio
# Returns a line for each output voltage, the voltage first. A point whose output is not
# regulated is left blank.
proc model_map::efficiency_by_vout {points corner ratio} {
    variable voutLoads
    set lines {}
    foreach setting [settings] {
        if {[lindex $setting 1] != $ratio} continue
        set line [list [lindex $setting 0]]
        foreach load $voutLoads {
            lappend line [expr {[regulates $points $corner $setting $load] \
                ? [point $points $corner $setting $load efficiency_pct] : ""}]
        }
        lappend lines $line
    }
    return $lines
}

# Draw the efficiency against the output at 100 and 300 uA, both ratios, a panel for each corner
proc model_map::plot_vout {points png dataDir} {
    variable corners
    variable voutLoads
    set lines [list \
        "set terminal pngcairo size 960,340 font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set multiplot layout 1,3" \
        "set xlabel 'VOUT (V)'" \
        "set ylabel 'efficiency (%)'" \
        "set xrange \[0.42:0.93\]" \
        "set grid" \
        "set key top left font 'sans,8'"]
    foreach corner $corners {
        set series {}
        foreach ratio {0 1} name {2:1 2:3} dash {1 2} {
            set data [file join $dataDir vout.$corner.$ratio.dat]
            set channel [open $data w]
            foreach line [efficiency_by_vout $points $corner $ratio] {
                puts $channel [join [lmap value $line {expr {$value eq "" ? "NaN" : $value}}] " "]
            }
            close $channel
            set index 2
            foreach load $voutLoads {
                lappend series "'$data' using 1:$index with linespoints dashtype $dash linecolor [expr {$index - 1}]\
                    title '$name, [format %.0f [expr {1e6 * $load}]] uA'"
                incr index
            }
        }
        lappend lines "set title 'model, default mode, $corner'" "plot [join $series {, }]"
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

# Name the last revision that touched a path, and say whether it has changes not yet committed
proc model_map::revision {root path} {
    if {[catch {exec git -C $root log -1 --format=%h -- $path} commit] || $commit eq ""} {
        return "a revision that git cannot name"
    }
    if {[catch {exec git -C $root status --porcelain -- $path} changes]} {set changes ""}
    return [expr {$changes eq "" ? "revision $commit" : "revision $commit and changes not yet committed"}]
}

proc model_map::compile {root binary} {
    exec iverilog -g2012 -Wall -o $binary [file join $root rtl pulse_calibration.sv] \
        [file join $root model apusc_model.sv] [file join $root model model_run.sv] 2>@1
}

# Draw the ripple and efficiency of the widest code and of the calibrated code at tt
# Each ratio has a row of panels of its own.
proc model_map::plot_comparison {maps png dataDir} {
    variable loads
    set corner tt_27C_1v80
    set lines [list \
        "set terminal pngcairo size 960,640 font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set multiplot layout 2,2" \
        "set xlabel 'load (uA)'" \
        "set grid" \
        "set key top left font 'sans,7'"]
    foreach ratio {0 1} ratioName {2:1 2:3} {
        foreach figure {ripple_mv efficiency_pct} label {"ripple (mV)" "efficiency (%)"} {
            set series {}
            foreach mode {default widest} dash {1 2} name {calibrated "code 15"} {
                set data [file join $dataDir comparison.$mode.$ratio.$figure.dat]
                set rows {}
                set kept {}
                foreach setting [settings] row [grid [dict get $maps $mode] $corner $figure] {
                    if {[lindex $setting 1] != $ratio} continue
                    lappend rows $row
                    lappend kept $setting
                }
                write_columns $data $loads $rows
                set index 2
                foreach setting $kept {
                    lappend series "'$data' using 1:$index with linespoints dashtype $dash\
                        linecolor [expr {$index - 1}] title '$name, [label $setting]'"
                    incr index
                }
            }
            lappend lines "set ylabel '$label'" "set title 'model, $corner, $ratioName, calibrated against code 15'"
            lappend lines "plot [join $series {, }]"
        }
    }
    lappend lines "unset multiplot"
    draw $lines $png
}

proc model_map::main {paramDir buildDir docFile plotDir jobs} {
    variable corners
    variable windows
    variable meanWindow
    variable outputs
    variable ratioOutputs
    variable voutLoads
    set root [file normalize [file join [file dirname [info script]] ..]]
    file mkdir $buildDir
    set binary [file join $buildDir model_run.vvp]
    set mapRevision [revision $root .]
    set paramsRevision [revision $root model/params]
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
    puts $out "The 2:1 ratio is mapped from [lindex $outputs 0] to [lindex $outputs end] V and the 2:3 ratio, always in the coarse"
    puts $out "range, from [lindex $ratioOutputs 0] to [lindex $ratioOutputs end] V, so 0.7 V has a row in each. A row marked 2:3 holds RATIO"
    puts $out "high from reset."
    puts $out ""
    puts $out "Two-code mode fires on every cycle, so it regulates only above the load that code 0 carries when it"
    puts $out "fires on every cycle. Below that load the output rises above VREF whatever the code. Its tables leave"
    puts $out [format "out (--) every point whose mean output is more than %.0f mV from VREF, the specification's window." $meanWindow]
    puts $out ""
    puts $out "This map was run at $mapRevision, [expr {$jobs == 1 ? "one model run" : "$jobs model runs"}] at a time, from"
    puts $out "the parameters of $paramsRevision."
    puts $out ""
    foreach corner $corners {
        set title "Corner $corner"
        puts $out $title
        puts $out [string repeat - [string length $title]]
        puts $out ""
        lassign [extremes $points $corner ripple_mv] least most
        puts $out [format "In the default mode the ripple runs from %.1f mV (%s, %.0f uA) to %.1f mV (%s, %.0f uA)." \
            [lindex $least 0] [label [lindex $least 1]] [expr {1e6 * [lindex $least 2]}] \
            [lindex $most 0] [label [lindex $most 1]] [expr {1e6 * [lindex $most 2]}]]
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
    puts $out "The efficiency against the output at [join [lmap load $voutLoads {format "%.0f uA" [expr {1e6 * $load}]}] { and }], in the default mode,"
    puts $out "shows where 2:3 takes over from 2:1. Points that do not regulate are left out."
    puts $out ""
    puts $out ".. image:: plots/model_efficiency_vout.png"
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
    plot_vout $points [file join $plotDir model_efficiency_vout.png] $buildDir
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
