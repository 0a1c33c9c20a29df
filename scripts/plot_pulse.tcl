# Pulse width plot

source [file join [file dirname [file normalize [info script]]] pulse_figures.tcl]

namespace eval plot_pulse {}

# Read one pulse run folder into a list of widths per range
# The corner is the folder's name, as signoff names each run. Every width passes the pulse bench's
# own checks first, so a cut or missing pulse stops the plot instead of drawing a flat line.
proc plot_pulse::read_run {directory} {
    set widths [pulse::read_widths [file join $directory pulse_widths.txt]]
    set meta [waveform::read_meta [file join $directory pulse.meta]]
    pulse::figures $widths [waveform::meta $meta in_high_ns]

    set run [dict create corner [file tail [file normalize $directory]]]
    foreach {range name} $pulse::ranges {
        set list {}
        for {set code 0} {$code < $pulse::codes} {incr code} {
            lappend list [lindex [dict get $widths $range $code] 1]
        }
        dict set run $name $list
    }
    return $run
}

# Make one table per range, a row per code and a column per corner
proc plot_pulse::table {runs name} {
    if {[llength $runs] == 0} {
        error "plot_pulse: no runs"
    }
    set rows {}
    for {set code 0} {$code < $pulse::codes} {incr code} {
        set row [list $code]
        foreach run $runs {
            lappend row [lindex [dict get $run $name] $code]
        }
        lappend rows [join $row " "]
    }
    return [join $rows \n]
}

# Write the gnuplot commands for both panels
proc plot_pulse::script {runs png} {
    set lines {}
    lappend lines "set terminal pngcairo size 800,400 font 'sans,9' noenhanced"
    lappend lines "set output '$png'"
    foreach name {fine coarse} {
        lappend lines "\$$name << EOD" [table $runs $name] "EOD"
    }
    lappend lines "set multiplot layout 1,2"
    lappend lines "set grid"
    lappend lines "set xlabel 'CODE'"
    lappend lines "set ylabel 'OUT_N low time (ns)'"
    lappend lines "set xrange \[0:15\]"
    lappend lines "set xtics 0,3,15"
    lappend lines "set key top left"
    foreach name {fine coarse} {
        lappend lines "set title '$name range, extracted'"
        set curves {}
        set column 2
        foreach run $runs {
            lappend curves "\$$name using 1:$column with linespoints pointtype 7 pointsize 0.5 title '[dict get $run corner]'"
            incr column
        }
        lappend lines "plot [join $curves {, }]"
    }
    lappend lines "unset multiplot"
    return [join $lines \n]
}

proc plot_pulse::main {png directories} {
    set runs {}
    foreach directory $directories {
        puts "reading [file join $directory pulse_widths.txt]"
        set run [read_run $directory]
        foreach name {fine coarse} {
            set list [dict get $run $name]
            puts [format "%s %s: %.3g to %.3g ns" [dict get $run corner] $name [lindex $list 0] [lindex $list end]]
        }
        lappend runs $run
    }
    if {[auto_execok gnuplot] eq ""} {
        error "plot_pulse: gnuplot is not installed"
    }
    file delete $png
    exec gnuplot << [script $runs $png]
    if {![file exists $png] || [file size $png] == 0} {
        error "plot_pulse: gnuplot wrote no $png"
    }
    puts "wrote $png"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2} {
        puts stderr "usage: tclsh plot_pulse.tcl PNG RUN_FOLDER..."
        exit 1
    }
    if {[catch {plot_pulse::main [lindex $::argv 0] [lrange $::argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
