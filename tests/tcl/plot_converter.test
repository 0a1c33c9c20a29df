# Converter plot tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts plot_converter.tcl]

set plotMeta [dict create vref 0.5 period 50e-9 release 1.02e-6 threshold 0.9 \
    window_start_cycle 200 window_end_cycle 240 widest_span 0.8e-6]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test plot-windows-wide {the code 15 window ends two cycles before the release} {
    set bounds [plot_converter::windows $::plotMeta 8]
    list [near [dict get $bounds wide_to] 0.92e-6 1e-12] [near [dict get $bounds wide_from] 0.52e-6 1e-12]
} {1 1}

test plot-windows-calibrated {the calibrated window starts at cycle 200 after the release} {
    set bounds [plot_converter::windows $::plotMeta 8]
    list [near [dict get $bounds calibrated_from] 11.02e-6 1e-12] [near [dict get $bounds calibrated_to] 11.42e-6 1e-12]
} {1 1}

test plot-windows-period {a doubled period doubles the spans} {
    set bounds [plot_converter::windows [dict replace $::plotMeta period 100e-9] 8]
    near [expr {[dict get $bounds calibrated_to] - [dict get $bounds calibrated_from]}] 0.8e-6 1e-12
} 1

test plot-missing-meta {a meta without the release fails} -body {
    plot_converter::windows [dict remove $::plotMeta release] 8
} -returnCodes error -match glob -result {*no release*}

test plot-missing-run {a run folder without its tables fails} -body {
    plot_converter::script [file join [file dirname [info script]] .. cases no_such_run] out.png $::plotMeta
} -returnCodes error -match glob -result {*cannot read*}
