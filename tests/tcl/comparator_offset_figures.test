# Comparator offset figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts comparator_offset_figures.tcl]

# Build a ramp run with a known flip on each ramp
# Cycles of 50 ns from 10 ns. VOUT sits 5 mV below VREF for two cycles, rises 0.2 mV a cycle for 50
# cycles, holds for two, and falls back. A cycle fires when VOUT minus VREF at the edge lies below the
# threshold of its ramp, or above it with swapped set.
proc synthetic_run {args} {
    set options [dict merge {
        up_threshold 2e-3 down_threshold 1e-3 swapped 0 chatter_cycle -1 vref 0.5 vref_shift 0
        cycles 108 stop 5.42e-6
    } $args]
    dict with options {}
    set period 50e-9
    set first 10e-9
    set edge 0.5e-9
    set span 5e-3
    set rate [expr {0.2e-3 / $period}]
    set upStart [expr {$first + 2 * $period - 10e-9}]
    set upStop [expr {$upStart + 50 * $period}]
    set downStart [expr {$upStop + 2 * $period}]
    set downStop [expr {$downStart + 50 * $period}]

    set table [dict create time {} ck {} vref_pin {} vout {} fire_now {}]
    set decision 0
    for {set step 0} {$step * 0.5e-9 <= $stop} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set k [expr {int(floor(($time - $first) / $period))}]
        set local [expr {$time - $first - $k * $period}]

        # Input ramp
        if {$time < $upStart} {
            set input [expr {-$span}]
        } elseif {$time < $upStop} {
            set input [expr {-$span + $rate * ($time - $upStart)}]
        } elseif {$time < $downStart} {
            set input $span
        } elseif {$time < $downStop} {
            set input [expr {$span - $rate * ($time - $downStart)}]
        } else {
            set input [expr {-$span}]
        }
        set pin [expr {$vref + ($k >= 0 ? $vref_shift : 0)}]

        # Clock and the decision taken at its edge
        if {$time < $first} {
            set ck 0.0
        } elseif {$local < $edge} {
            set ck [expr {1.8 * $local / $edge}]
        } elseif {$local < 25e-9} {
            set ck 1.8
        } elseif {$local < 25e-9 + $edge} {
            set ck [expr {1.8 * (1.0 - ($local - 25e-9) / $edge)}]
        } else {
            set ck 0.0
        }
        if {$k >= 0 && $local < 0.5e-9} {
            set threshold [expr {$time < $downStart - 10e-9 ? $up_threshold : $down_threshold}]
            set decision [expr {$input < $threshold}]
            if {$swapped} {set decision [expr {!$decision}]}
            if {$k == $chatter_cycle} {set decision [expr {!$decision}]}
        }
        set fireNow [expr {$k >= 0 && $decision && $local >= 1e-9 && $local < 25e-9 ? 1.8 : 0.0}]

        dict lappend table time $time
        dict lappend table ck $ck
        dict lappend table vref_pin $pin
        dict lappend table vout [expr {$pin + $input}]
        dict lappend table fire_now $fireNow
    }
    return $table
}

set meta [dict create period 50e-9 cycles 108 vdd 1.8 \
    up_start 90e-9 up_stop 2.59e-6 down_start 2.69e-6 down_stop 5.19e-6]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test offset-known {flips at +2 and +1 mV give an offset of 1.5 mV and a hysteresis of 1 mV} {
    set figures [comparator_offset::figures [synthetic_run] $::meta]
    list [near [dict get $figures offset_mv] 1.5 0.15] [near [dict get $figures hysteresis_mv] 1.0 0.25]
} {1 1}

test offset-negative {flips at -3 mV on both ramps give an offset of -3 mV and no hysteresis} {
    set figures [comparator_offset::figures [synthetic_run up_threshold -3e-3 down_threshold -3e-3] $::meta]
    list [near [dict get $figures offset_mv] -3.0 0.15] [near [dict get $figures hysteresis_mv] 0.0 0.25]
} {1 1}

test offset-hysteresis-sign {a falling flip above the rising one gives a negative hysteresis} {
    set figures [comparator_offset::figures [synthetic_run up_threshold 0.5e-3 down_threshold 2.5e-3] $::meta]
    list [near [dict get $figures offset_mv] 1.5 0.15] [near [dict get $figures hysteresis_mv] -2.0 0.25]
} {1 1}

test offset-reference-pin {the offset is taken against VREF at the pin, not at its source} {
    set figures [comparator_offset::figures [synthetic_run vref_shift -1.5e-3] $::meta]
    near [dict get $figures offset_mv] 1.5 0.15
} 1

test offset-swapped {a comparator that fires above VREF fails} -body {
    comparator_offset::figures [synthetic_run swapped 1] $::meta
} -returnCodes error -match glob -result {*wrong way*}

test offset-chatter {a decision that flips back inside a ramp fails} -body {
    comparator_offset::figures [synthetic_run chatter_cycle 10] $::meta
} -returnCodes error -match glob -result {*change 3 times*}

test offset-outside-high {a flip above the ramp fails} -body {
    comparator_offset::figures [synthetic_run up_threshold 8e-3 down_threshold 8e-3] $::meta
} -returnCodes error -match glob -result {*every cycle of the rising ramp is a fire*}

test offset-outside-low {a flip below the ramp fails} -body {
    comparator_offset::figures [synthetic_run up_threshold -8e-3 down_threshold -8e-3] $::meta
} -returnCodes error -match glob -result {*every cycle of the rising ramp is a skip*}

test offset-short-run {a run that ends before the last cycle fails} -body {
    comparator_offset::figures [synthetic_run stop 5.3e-6] $::meta
} -returnCodes error -match glob -result {*clock edges*}

test offset-missing-column {a table without FIRE_NOW fails} -body {
    set table [synthetic_run]
    dict unset table fire_now
    comparator_offset::figures $table $::meta
} -returnCodes error -match glob -result {*no column fire_now*}

test offset-missing-meta {a meta without the falling ramp fails} -body {
    comparator_offset::figures [synthetic_run] [dict remove $::meta down_start]
} -returnCodes error -match glob -result {*no down_start*}

test offset-garbled-table {a garbled table fails to read} -body {
    waveform::read_table [file join [file dirname [info script]] .. cases comparator_offset_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test offset-garbled-meta {a meta line that is not key = number fails} -body {
    waveform::read_meta [file join [file dirname [info script]] .. cases comparator_offset_garbled.meta]
} -returnCodes error -match glob -result {*not 'key = number'*}

test offset-main-no-dir {the script fails without its run folder} -body {
    exec tclsh [file join [file dirname [info script]] .. .. scripts comparator_offset_figures.tcl] << "" 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}

# Sample statistics
test offset-summary-known {mean, sample sigma and count of four offsets} {
    set summary [comparator_offset::summary {1.0 -1.0 3.0 1.0}]
    list [dict get $summary count] [near [dict get $summary mean_mv] 1.0 1e-9] \
        [near [dict get $summary sigma_mv] [expr {sqrt(8.0 / 3.0)}] 1e-9]
} {4 1 1}

test offset-summary-worst-positive-last {the largest magnitude is the worst when it comes last} {
    dict get [comparator_offset::summary {-1.5 0.5 2.5}] worst_mv
} 2.5

test offset-summary-worst-positive-first {the largest magnitude is the worst when it comes first} {
    dict get [comparator_offset::summary {2.5 0.5 -1.5}] worst_mv
} 2.5

test offset-summary-worst-negative {a negative worst keeps its sign, in both orders} {
    list [dict get [comparator_offset::summary {1.0 -2.5}] worst_mv] \
        [dict get [comparator_offset::summary {-2.5 1.0}] worst_mv]
} {-2.5 -2.5}

test offset-summary-one {one sample has no sigma} -body {
    comparator_offset::summary {1.0}
} -returnCodes error -match glob -result {*at least two*}

# Build a run folder of mismatch samples, each with the post.log that the figure script writes
proc sample_folder {name logs} {
    set folder [file join [tcltest::temporaryDirectory] comparator_offset_samples $name]
    file delete -force $folder
    set sample 0
    foreach log $logs {
        set directory [file join $folder tt_27C_1v80_sample_[incr sample]]
        file mkdir $directory
        if {$log eq "none"} continue
        set channel [open [file join $directory post.log] w]
        puts -nonewline $channel $log
        close $channel
    }
    return $folder
}

test offset-samples-known {offsets are read in sample order} {
    set logs [list "reading x\noffset_mv = 1.25\nhysteresis_mv = 0.1\n" \
        "offset_mv = -2.5\n" "offset_mv = 0.75\n"]
    comparator_offset::read_samples [sample_folder samples_known $logs] 3
} {1.25 -2.5 0.75}

test offset-samples-order {sample 10 follows sample 9, not sample 1} {
    set logs {}
    for {set k 1} {$k <= 10} {incr k} {lappend logs "offset_mv = $k\n"}
    lindex [comparator_offset::read_samples [sample_folder samples_order $logs] 10] end
} 10

test offset-samples-short {a run with fewer samples than asked for fails} -body {
    comparator_offset::read_samples [sample_folder samples_short {"offset_mv = 1\n" "offset_mv = 2\n"}] 3
} -returnCodes error -match glob -result {*found 2 samples*expected 3*}

test offset-samples-no-log {a sample whose figure script left no log fails} -body {
    comparator_offset::read_samples [sample_folder samples_no_log {"offset_mv = 1\n" none}] 2
} -returnCodes error -match glob -result {*cannot read*}

test offset-samples-failed {a sample whose figure script printed no offset fails} -body {
    comparator_offset::read_samples [sample_folder samples_failed {"offset_mv = 1\n" "comparator_offset: the decisions change twice\n"}] 2
} -returnCodes error -match glob -result {*0 offset lines*}

test offset-samples-garbled {a sample with a garbled offset fails} -body {
    set channel [open [file join [file dirname [info script]] .. cases comparator_offset_garbled_post.log]]
    set garbled [read $channel]
    close $channel
    comparator_offset::read_samples [sample_folder samples_garbled [list "offset_mv = 1\n" $garbled]] 2
} -returnCodes error -match glob -result {*not a number*}

test offset-samples-absent {a missing run folder fails} -body {
    comparator_offset::read_samples [file join [tcltest::temporaryDirectory] no_such_run] 3
} -returnCodes error -match glob -result {*no run folder*}

test offset-summary-main {the summary prints the statistics of a run folder} {
    set folder [sample_folder samples_main {"offset_mv = 1.0\n" "offset_mv = -3.0\n"}]
    set output [exec tclsh [file join [file dirname [info script]] .. .. scripts comparator_offset_figures.tcl] --summary $folder 2]
    list [regexp {mean_mv = -1\n} $output] [regexp {worst_mv = -3$} $output]
} {1 1}

test offset-summary-main-short {the summary fails when a sample is missing} -body {
    set folder [sample_folder samples_main_short {"offset_mv = 1.0\n"}]
    exec tclsh [file join [file dirname [info script]] .. .. scripts comparator_offset_figures.tcl] --summary $folder 2 2>@1
} -returnCodes error -match glob -result {*expected 2*}

file delete -force [file join [tcltest::temporaryDirectory] comparator_offset_samples]
