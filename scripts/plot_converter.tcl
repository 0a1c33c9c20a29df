# Converter waveform plot

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval plot_converter {}

# Pick the three windows of the plot from a run's meta
# The whole run shows the search, the second window the end of the reset at code 15, and the
# third a few cycles inside the measurement window at the calibrated code.
proc plot_converter::windows {meta cycles} {
    set period [waveform::meta $meta period]
    set release [waveform::meta $meta release]
    set window [waveform::meta $meta window_start_cycle]
    set wideTo [expr {$release - 2 * $period}]
    set calibratedFrom [expr {$release + $window * $period}]
    return [dict create \
        wide_from [expr {$wideTo - $cycles * $period}] wide_to $wideTo \
        calibrated_from $calibratedFrom calibrated_to [expr {$calibratedFrom + $cycles * $period}]]
}

# Write the gnuplot commands for one run folder
proc plot_converter::script {directory png meta} {
    set bounds [windows $meta 8]
    set threshold [waveform::meta $meta threshold]
    set vref [waveform::meta $meta vref]
    set release [waveform::meta $meta release]
    set period [waveform::meta $meta period]
    set table [file join $directory converter.dat]
    set waves [file join $directory waves.dat]
    foreach path [list $table $waves] {
        if {![file readable $path]} {error "plot: cannot read $path"}
    }

    set code "((\$6>$threshold)*8+(\$7>$threshold)*4+(\$8>$threshold)*2+(\$9>$threshold))"
    set cycle "((\$1-$release)/$period)"
    set lines {}
    lappend lines "set terminal pngcairo size 900,900 font 'sans,10' noenhanced"
    lappend lines "set output '$png'"
    lappend lines "set multiplot layout 3,1"
    lappend lines "set grid"

    # Draw the whole run against cycles after reset
    lappend lines "set title 'VOUT and CODE from reset (VREF [format %.3g $vref] V)'"
    lappend lines "set xlabel 'cycles after the release of reset'"
    lappend lines "set ylabel 'VOUT (mV)'"
    lappend lines "set y2label 'CODE'"
    lappend lines "set y2range \[0:16\]"
    lappend lines "set y2tics 0,4,16"
    lappend lines "set ytics nomirror"
    lappend lines "plot '$table' every 10 using $cycle:(\$2*1000) with lines title 'VOUT', \
        '' every 10 using $cycle:$code axes x1y2 with steps title 'CODE'"
    lappend lines "unset y2label"
    lappend lines "unset y2tics"
    lappend lines "set ytics mirror"

    # Draw a few firings at code 15 and at the calibrated code
    foreach {name from to} [list "end of reset, code 15" \
            [dict get $bounds wide_from] [dict get $bounds wide_to] \
            "cycles 200 to 208, calibrated code" \
            [dict get $bounds calibrated_from] [dict get $bounds calibrated_to]] {
        set fromNs [expr {$from * 1e9}]
        set toNs [expr {$to * 1e9}]
        lappend lines "set title 'FIRE, P1, S1 gate and VOUT, $name'"
        lappend lines "set xlabel 'time (ns)'"
        lappend lines "set ylabel 'V (digital traces offset)'"
        lappend lines "set xrange \[$fromNs:$toNs\]"
        lappend lines "plot '$waves' using (\$1*1e9):(\$3/2+4.5) with lines title 'FIRE', \
            '' using (\$1*1e9):(\$4/2+3.0) with lines title 'P1', \
            '' using (\$1*1e9):(\$5/2+1.5) with lines title 'S1A_N', \
            '' using (\$1*1e9):((\$2-$vref)*20+0.6) with lines title 'VOUT - VREF, times 20, offset 0.6 V'"
        lappend lines "set autoscale x"
    }
    lappend lines "unset multiplot"
    return [join $lines \n]
}

proc plot_converter::main {directory png} {
    puts "plotting [file join $directory converter.dat] into $png"
    set meta [waveform::read_meta [file join $directory converter.meta]]
    set commands [script $directory $png $meta]
    if {[auto_execok gnuplot] eq ""} {
        error "plot: gnuplot is not installed"
    }
    exec gnuplot << $commands
    if {![file exists $png] || [file size $png] == 0} {
        error "plot: gnuplot wrote no $png"
    }
    puts "wrote $png"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh plot_converter.tcl RUN_FOLDER PNG"
        exit 1
    }
    if {[catch {plot_converter::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
