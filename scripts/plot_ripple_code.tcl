# Ripple against code from the model

source [file join [file dirname [file normalize [info script]]] model_map.tcl]

namespace eval ripple_code {
    variable vref 0.5
    variable load 100e-6
}

# Run the model held at every code at 0.5 V and 100 uA
# A code whose pulse carries less than the load takes in a cycle fires on nearly every cycle and
# lets VOUT fall, so its point is left out of the plot and printed as such.
proc ripple_code::main {paramDir buildDir png jobs} {
    variable vref
    variable load
    set root [file normalize [file join [file dirname [info script]] ..]]
    file mkdir $buildDir
    set binary [file join $buildDir model_run.vvp]
    puts "compiling the model"
    model_map::compile $root $binary

    set items {}
    foreach corner $model_map::corners {
        set params [model_map::params_file $paramDir $corner]
        for {set code 0} {$code < 16} {incr code} {
            lappend items [list [list $corner $code] [list +apusc_params=$params +vref=$vref +iload=$load \
                +held_code=$code +window_start=40 +window_end=200]]
        }
    }
    puts "running 16 held codes at each corner"
    set results [model_map::run_jobs $binary $items $jobs]

    set lines [list \
        "set terminal pngcairo size 640,400 font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set title 'Ripple against held code, model, VOUT 0.5 V, 100 uA'" \
        "set xlabel 'code (fine range)'" \
        "set ylabel 'ripple (mV)'" \
        "set xrange \[-0.5:15.5\]" \
        "set grid" \
        "set key top left"]
    set series {}
    foreach corner $model_map::corners {
        set data [file join $buildDir ripple_code.$corner.dat]
        set channel [open $data w]
        for {set code 0} {$code < 16} {incr code} {
            set figures [dict get $results [list $corner $code]]
            set ripple [dict get $figures ripple_mv]
            if {![dict exists $figures fire_fraction]} {
                error "ripple_code: the model printed no fire_fraction at $corner, code $code"
            }
            if {[dict get $figures fire_fraction] > 0.95} {
                puts [format "  %s code %2d: fires on every cycle and VOUT falls %.1f mV below VREF, so the code cannot carry the load" \
                    $corner $code [dict get $figures mean_error_mv]]
                continue
            }
            puts [format "  %s code %2d: ripple %.2f mV" $corner $code $ripple]
            puts $channel "$code $ripple"
        }
        close $channel
        lappend series "'$data' using 1:2 with linespoints title '$corner'"
    }
    lappend lines "plot [join $series {, }]"
    exec gnuplot << [join $lines \n]
    if {![file exists $png]} {
        error "ripple_code: gnuplot wrote no $png"
    }
    puts "drew $png"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: tclsh scripts/plot_ripple_code.tcl PARAM_DIR BUILD_DIR PNG JOBS"
        exit 2
    }
    if {[catch {ripple_code::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
