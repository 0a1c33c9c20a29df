# Pulse plot data tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts plot_pulse.tcl]

set plotPulseCases [file join [file dirname [file normalize [info script]]] .. cases]

# Copy a case table into a fresh run folder, with or without its meta
proc plot_pulse_folder {name widthsFile withMeta} {
    set directory [makeDirectory $name]
    file copy -force $widthsFile [file join $directory pulse_widths.txt]
    if {$withMeta} {
        file copy -force [file join $::plotPulseCases plot_pulse_tt pulse.meta] [file join $directory pulse.meta]
    }
    return $directory
}

test plot-pulse-corner {the corner is the run folder's name} {
    dict get [plot_pulse::read_run [file join $plotPulseCases plot_pulse_tt]] corner
} plot_pulse_tt

test plot-pulse-widths {fine is 0.5 ns a code from 0.5 ns and coarse 2.5 ns a code from 2.5 ns} {
    set run [plot_pulse::read_run [file join $plotPulseCases plot_pulse_tt]]
    list [lindex [dict get $run fine] 0] [lindex [dict get $run fine] 15] \
        [lindex [dict get $run coarse] 0] [lindex [dict get $run coarse] 15] [llength [dict get $run fine]]
} {0.5 8 2.5 40 16}

test plot-pulse-ranges-apart {the coarse widths never land in the fine column} {
    set run [plot_pulse::read_run [file join $plotPulseCases plot_pulse_ss]]
    list [lindex [dict get $run fine] 1] [lindex [dict get $run coarse] 1]
} {2 9}

test plot-pulse-table-order {each corner keeps its column in either order} {
    set tt [plot_pulse::read_run [file join $plotPulseCases plot_pulse_tt]]
    set ss [plot_pulse::read_run [file join $plotPulseCases plot_pulse_ss]]
    set forward [split [plot_pulse::table [list $tt $ss] fine] \n]
    set backward [split [plot_pulse::table [list $ss $tt] fine] \n]
    list [llength $forward] [lindex $forward 0] [lindex $backward 0] [lindex $forward 15] [lindex $backward 15]
} {16 {0 0.5 1.25} {0 1.25 0.5} {15 8 12.5} {15 12.5 8}}

test plot-pulse-script-curves {one curve a corner in each panel, each on its own column} {
    set tt [plot_pulse::read_run [file join $plotPulseCases plot_pulse_tt]]
    set ss [plot_pulse::read_run [file join $plotPulseCases plot_pulse_ss]]
    set text [plot_pulse::script [list $tt $ss] out.png]
    list [regexp -all {using 1:2 with} $text] [regexp -all {using 1:3 with} $text] \
        [regexp -all {title 'plot_pulse_ss'} $text]
} {2 2 2}

test plot-pulse-cut {a pulse that lasts until IN falls stops the plot} -body {
    plot_pulse::read_run [file join $plotPulseCases plot_pulse_cut]
} -returnCodes error -match glob -result {*coarse code 15 lasts until IN falls*}

test plot-pulse-garbled {a width that is not a number stops the plot} -body {
    plot_pulse::read_run [plot_pulse_folder plot_pulse_garbled [file join $plotPulseCases pulse_garbled.txt] 1]
} -returnCodes error -match glob -result {*not a number*}

test plot-pulse-missing-code {a missing code stops the plot} -body {
    plot_pulse::read_run [plot_pulse_folder plot_pulse_missing [file join $plotPulseCases pulse_missing_code.txt] 1]
} -returnCodes error -match glob -result {*no width for*}

test plot-pulse-missing-meta {a run folder without its meta stops the plot} -body {
    plot_pulse::read_run [plot_pulse_folder plot_pulse_no_meta [file join $plotPulseCases plot_pulse_tt pulse_widths.txt] 0]
} -returnCodes error -match glob -result {*cannot read*pulse.meta*}

test plot-pulse-missing-run {a run folder that does not exist stops the plot} -body {
    plot_pulse::read_run [file join $plotPulseCases no_such_run]
} -returnCodes error -match glob -result {*cannot read*}

test plot-pulse-no-runs {a plot without runs fails} -body {
    plot_pulse::table {} fine
} -returnCodes error -match glob -result {*no runs*}
