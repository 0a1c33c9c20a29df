# Load step plot

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval plot_load_step {
    variable period 50e-9
    variable threshold 0.9
    variable before 10
    variable after 50
}

# Code from the four bit columns at every sample
proc plot_load_step::codes {table} {
    variable threshold
    set bits {}
    foreach name {code3 code2 code1 code0} {
        lappend bits [waveform::column $table $name]
    }
    set codes {}
    set count [llength [waveform::column $table time]]
    for {set index 0} {$index < $count} {incr index} {
        lappend codes [waveform::code_at_sample $bits $index $threshold]
    }
    return $codes
}

# Droop, recovery and code around the step
# The droop is the light-load mean less the lowest VOUT between the step and the heavy window. The
# output has recovered at the first sample after that minimum where VOUT is back at VREF, so a
# run that never gets back fails rather than report a short recovery.
proc plot_load_step::figures {table meta} {
    variable period
    set times [waveform::column $table time]
    set vout [waveform::column $table vout]
    set vref [waveform::meta $meta vref]
    set step [waveform::meta $meta step]
    set heavyFrom [waveform::meta $meta heavy_from]
    if {$heavyFrom <= $step} {
        error "plot_load_step: the heavy window starts before the step"
    }

    set light [waveform::mean $times $vout [waveform::meta $meta light_from] [waveform::meta $meta light_to]]
    set lowest Inf
    set lowestTime {}
    foreach time $times value $vout {
        if {$time >= $step && $time <= $heavyFrom && $value < $lowest} {
            set lowest $value
            set lowestTime $time
        }
    }
    if {$lowestTime eq ""} {
        error "plot_load_step: no samples between the step and the heavy window"
    }

    set recovered {}
    foreach time $times value $vout {
        if {$time > $lowestTime && $time <= $heavyFrom && $value >= $vref} {
            set recovered $time
            break
        }
    }
    if {$recovered eq ""} {
        error "plot_load_step: VOUT does not return to VREF before the heavy window"
    }

    set codes [codes $table]
    set codeBefore [lindex $codes [lsearch -sorted -real -bisect $times $step]]
    set codeAfter [lindex $codes [lsearch -sorted -real -bisect $times $heavyFrom]]
    return [dict create \
        droop_mv [expr {1000.0 * ($light - $lowest)}] \
        lowest_cycles [expr {($lowestTime - $step) / $period}] \
        recovery_cycles [expr {($recovered - $step) / $period}] \
        code_before $codeBefore \
        code_after $codeAfter]
}

# Write the gnuplot commands, VOUT and VREF above and CODE below
proc plot_load_step::script {directory png meta} {
    variable period
    variable threshold
    variable before
    variable after
    set table [file join $directory load.dat]
    if {![file readable $table]} {
        error "plot_load_step: cannot read $table"
    }
    set step [waveform::meta $meta step]
    set vref [waveform::meta $meta vref]
    set from [expr {-$before}]
    set to $after
    set cycle "((\$1-$step)/$period)"
    set code "((\$3>$threshold)*8+(\$4>$threshold)*4+(\$5>$threshold)*2+(\$6>$threshold))"

    set lines {}
    lappend lines "set terminal pngcairo size 800,500 font 'sans,9' noenhanced"
    lappend lines "set output '$png'"
    lappend lines "set multiplot"
    lappend lines "set grid"
    lappend lines "set xrange \[$from:$to\]"
    lappend lines "set lmargin at screen 0.1"
    lappend lines "set rmargin at screen 0.96"

    # Draw VOUT and VREF
    lappend lines "set origin 0,0.35"
    lappend lines "set size 1,0.65"
    lappend lines "set tmargin 2"
    lappend lines "set bmargin 0"
    lappend lines "set format x ''"
    set run [file tail [file normalize $directory]]
    lappend lines "set title 'Load step from 20 to 300 uA at cycle 0, VREF [format %.3g $vref] V ($run)'"
    lappend lines "set ylabel 'mV'"
    lappend lines "set key bottom right"
    lappend lines "plot '$table' skip 1 using $cycle:(\$2*1000) with lines lw 1 title 'VOUT', \
        [expr {$vref * 1000}] with lines dashtype 2 lc rgb 'black' title 'VREF at its source'"

    # Draw CODE
    lappend lines "set origin 0,0"
    lappend lines "set size 1,0.35"
    lappend lines "set tmargin 0.5"
    lappend lines "set bmargin 3"
    lappend lines "set format x '%g'"
    lappend lines "unset title"
    lappend lines "set xlabel 'cycles after the step'"
    lappend lines "set ylabel 'CODE'"
    lappend lines "set yrange \[-0.5:15.5\]"
    lappend lines "set ytics 0,5,15"
    lappend lines "plot '$table' skip 1 using $cycle:$code with steps lc rgb 'dark-green' notitle"
    lappend lines "unset multiplot"
    return [join $lines \n]
}

# Read a load run folder
proc plot_load_step::read_run {directory} {
    set table [waveform::read_table [file join $directory load.dat]]
    set meta [waveform::read_meta [file join $directory load.meta]]
    return [list $table $meta]
}

proc plot_load_step::main {directory png} {
    puts "reading [file join $directory load.dat]"
    lassign [read_run $directory] table meta
    dict for {name value} [figures $table $meta] {
        waveform::report $name $value
    }
    if {[auto_execok gnuplot] eq ""} {
        error "plot_load_step: gnuplot is not installed"
    }
    file delete $png
    exec gnuplot << [script $directory $png $meta]
    if {![file exists $png] || [file size $png] == 0} {
        error "plot_load_step: gnuplot wrote no $png"
    }
    puts "wrote $png"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh plot_load_step.tcl RUN_FOLDER PNG"
        exit 1
    }
    if {[catch {plot_load_step::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
