# Decision resolution figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts resolution_figures.tcl]

# Build a ramp run with a known switching point
# Forty cycles of 50 ns from 10 ns. The output rises by step a cycle from 3 mV below VREF, and P1
# rises in every cycle whose output at the clock edge lies below VREF plus offset. Cycles listed in
# flip take the other decision.
proc synthetic_ramp {args} {
    set options [dict merge {offset 0.1e-3 step 0.2e-3 flip {} cycles 40 stop 2.02e-6} $args]
    dict with options {}
    set period 50e-9
    set first 10e-9
    set vref 0.5
    set table [dict create time {} ck {} p1 {} vout {}]
    for {set sample 0} {$sample * 0.5e-9 <= $stop} {incr sample} {
        set time [expr {$sample * 0.5e-9}]
        set k [expr {int(floor(($time - $first) / $period))}]
        set local [expr {$time - $first - $k * $period}]
        set vout [expr {$vref - 3e-3 + $step * max(0.0, ($time - $first) / $period)}]
        set ck [expr {$time >= $first && $local < 25e-9 ? 1.8 : 0.0}]

        # Decide at the edge and hold P1 high from 3 to 25 ns
        set p1 0.0
        if {$k >= 0 && $k < $cycles} {
            set edge [expr {$vref - 3e-3 + $step * $k}]
            set fires [expr {$edge < $vref + $offset}]
            if {$k in $flip} {set fires [expr {!$fires}]}
            if {$fires && $local >= 3e-9 && $local < 25e-9} {set p1 1.8}
        }
        dict lappend table time $time
        dict lappend table ck $ck
        dict lappend table p1 $p1
        dict lappend table vout $vout
    }
    return $table
}

set meta [dict create vref 0.5 period 50e-9 cycles 40 vdd 1.8]

proc figures {kept fine} {
    set result {}
    dict for {name value} [resolution::figures $kept $fine $::meta] {
        lappend result $name [format %.2f $value]
    }
    return $result
}

test resolution-known {a kept point 0.5 mV and a fine one 0.1 mV above VREF differ by 0.4 mV} {
    figures [synthetic_ramp offset 0.5e-3] [synthetic_ramp offset 0.1e-3]
} {switch_kept_mv 0.50 switch_fine_mv 0.10 switch_error_mv 0.40}

test resolution-swapped {swapping the runs swaps the points and keeps the error} {
    figures [synthetic_ramp offset 0.1e-3] [synthetic_ramp offset 0.5e-3]
} {switch_kept_mv 0.10 switch_fine_mv 0.50 switch_error_mv 0.40}

test resolution-below {a point below VREF reads negative and the error stays positive} {
    figures [synthetic_ramp offset -1.3e-3] [synthetic_ramp offset 0.1e-3]
} {switch_kept_mv -1.30 switch_fine_mv 0.10 switch_error_mv 1.40}

test resolution-equal {equal runs give no error} {
    figures [synthetic_ramp offset 0.9e-3] [synthetic_ramp offset 0.9e-3]
} {switch_kept_mv 0.90 switch_fine_mv 0.90 switch_error_mv 0.00}

test resolution-scatter {a late firing after skips moves the point to the last firing} {
    figures [synthetic_ramp flip {20 21}] [synthetic_ramp]
} {switch_kept_mv 1.30 switch_fine_mv 0.10 switch_error_mv 1.20}

test resolution-early-skip {a skip before the last firing leaves the point alone} {
    figures [synthetic_ramp flip {10}] [synthetic_ramp]
} {switch_kept_mv 0.10 switch_fine_mv 0.10 switch_error_mv 0.00}

test resolution-always-fires {a ramp that fires on every cycle fails} -body {
    resolution::figures [synthetic_ramp offset 10e-3] [synthetic_ramp] $::meta
} -returnCodes error -match glob -result {*last cycle fired*}

test resolution-never-fires {a ramp that never fires fails} -body {
    resolution::figures [synthetic_ramp] [synthetic_ramp offset -10e-3] $::meta
} -returnCodes error -match glob -result {*first cycle did not fire*}

test resolution-first-skip {a ramp whose first cycle skips fails} -body {
    resolution::figures [synthetic_ramp flip {0}] [synthetic_ramp] $::meta
} -returnCodes error -match glob -result {*first cycle did not fire*}

test resolution-fast-ramp {a ramp of 0.5 mV a cycle fails} -body {
    resolution::figures [synthetic_ramp step 0.5e-3 offset 0.25e-3] [synthetic_ramp] $::meta
} -returnCodes error -match glob -result {*over 0.25 mV*}

test resolution-short-run {a run that ends inside the last cycle fails} -body {
    resolution::figures [synthetic_ramp stop 1.99e-6] [synthetic_ramp] $::meta
} -returnCodes error -match glob -result {*ends before*}

test resolution-missing-column {a table without P1 fails} -body {
    set table [synthetic_ramp]
    dict unset table p1
    resolution::figures [synthetic_ramp] $table $::meta
} -returnCodes error -match glob -result {*no column p1*}

test resolution-missing-meta {a meta without VREF fails} -body {
    resolution::figures [synthetic_ramp] [synthetic_ramp] [dict remove $::meta vref]
} -returnCodes error -match glob -result {*no vref*}

test resolution-garbled {a table with a field that is not a number fails} -body {
    waveform::read_table [file join [file dirname [info script]] .. cases resolution_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test resolution-main-no-dir {the script fails without its run folder} -body {
    exec tclsh [file join [file dirname [info script]] .. .. scripts resolution_figures.tcl] << "" 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}

test resolution-main-missing-run {the script fails when the fine run is missing} -setup {
    set directory [file join [tcltest::temporaryDirectory] resolution_missing]
    file mkdir $directory
    set channel [open [file join $directory resolution_kept.dat] w]
    puts $channel "time ck p1 vout\n0 0 0 0.497\n1e-9 0 0 0.497"
    close $channel
} -body {
    set env(SIGNOFF_DIR) $directory
    exec tclsh [file join [file dirname [info script]] .. .. scripts resolution_figures.tcl] 2>@1
} -cleanup {
    unset env(SIGNOFF_DIR)
    file delete -force $directory
} -returnCodes error -match glob -result {*cannot read*resolution_fine.dat*}
