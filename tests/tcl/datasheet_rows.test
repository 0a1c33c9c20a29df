# Datasheet row tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts datasheet_rows.tcl]

set cases [file join [file dirname [file normalize [info script]]] .. cases datasheet_rows]
set limits [file join $cases limits.toml]

test rows-read {every [[spec]] table is read with its limit} {
    set rows [datasheet_rows::spec_rows $limits]
    list [llength $rows] [dict get [lindex $rows 0] max] [dict get [lindex $rows 1] min] [dict get [lindex $rows 2] figure]
} {3 30 40 model.ripple_error_pct}

test spread-max-limit {for a maximum the worst typical point is the greatest} {
    datasheet_rows::spread {{{tt_27C_1v80 a} 2.0} {{tt_27C_1v80 b} 5.0} {{ss_m20C_1v62} 1.0}} 1
} {1.0 5.0 5.0}

test spread-min-limit {for a minimum the worst typical point is the least} {
    datasheet_rows::spread {{{tt_27C_1v80 a} 5.0} {{tt_27C_1v80 b} 2.0} {{ff_85C_1v98} 9.0}} 0
} {2.0 2.0 9.0}

test spread-both-orders {the extremes do not depend on the order of the points} {
    list [datasheet_rows::spread {{{ss_m20C_1v62} 1.0} {{ff_85C_1v98} 3.0} {{tt_27C_1v80} 2.0}} 1] \
         [datasheet_rows::spread {{{ff_85C_1v98} 3.0} {{ss_m20C_1v62} 1.0} {{tt_27C_1v80} 2.0}} 1]
} {{1.0 2.0 3.0} {1.0 2.0 3.0}}

test table-rows {the table gives each row's limit, spread and source} {
    set lines [split [datasheet_rows::table [list $limits] [file join $cases values.csv] "the test run"] \n]
    lrange $lines 2 4
} {{| Output ripple | at most 30 | 9.50 | 11.1 | 11.4 | mV | transistors, comparator, delay generator and bias extracted |} {| Efficiency | at least 40 | 49.1 | 64.8 | 71.5 | % | transistors, comparator, delay generator and bias extracted |} {| Model ripple against the transistors | at most 20 | 3.20 | 3.20 | 3.20 | % | model against transistors |}}

test table-names-run {the table names the run that made it} {
    string match "*Every figure in this table comes from the test run.*" \
        [datasheet_rows::table [list $limits] [file join $cases values.csv] "the test run"]
} 1

test table-missing-row {a row that the run did not judge is refused} -body {
    set values [file join [::tcltest::temporaryDirectory] short.csv]
    set channel [open $values w]
    puts $channel "row,where,value,unit,netlist\nripple,tt_27C_1v80,11.1,mV,schematic"
    close $channel
    datasheet_rows::table [list $limits] $values "the test run"
} -returnCodes error -match glob -result {*no value for efficiency*}

test values-garbled {a value that is not a number is refused} -body {
    datasheet_rows::values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*line 2 is not a row of values*}

test values-missing {a missing values file is refused} -body {
    datasheet_rows::values [file join $cases none.csv]
} -returnCodes error -match glob -result {*cannot read*}

test source-by-testbench {each testbench's figure names the blocks it simulates} {
    list [datasheet_rows::source pulse.fine_min_ns {schematic}] \
         [datasheet_rows::source comparator.delay_ns {schematic}] \
         [datasheet_rows::source converter.ripple_mv {schematic}] \
         [datasheet_rows::source model.ripple_error_pct {schematic}] \
         [datasheet_rows::source model.fine_heavy_mean_error_mv {schematic}]
} {extracted {comparator extracted, phase generator and switch matrix schematic} {transistors, comparator, delay generator and bias extracted} {model against transistors} model}

test source-high-range-comparator {the high-range comparator's testbenches hold no delay generator or bias} {
    list [datasheet_rows::source comparator_high.delay_ns {schematic}] \
         [datasheet_rows::source comparator_high_offset.offset_mv {schematic}]
} {{high-range comparator, phase generator and switch matrix schematic, comparator extracted} {high-range comparator, phase generator and switch matrix schematic, comparator extracted}}

test values-quoted-where {a quoted point with a comma in it is one field} -setup {
    set path [file join [::tcltest::temporaryDirectory] quoted_values.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    puts $channel {comparator_offset_seeded,"tt_27C_1v80 step=0.002, sigma of 6 samples",2.827,mV,schematic}
    close $channel
} -body {
    dict get [datasheet_rows::values $path] comparator_offset_seeded
} -cleanup {
    file delete $path
} -result {{{tt_27C_1v80 step=0.002, sigma of 6 samples} 2.827 schematic}}
