# Comparator figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts comparator_figures.tcl]

# Build a run with known figures
# Four cycles of 50 ns from 10 ns, with even cycles firing. Each list holds one entry a cycle:
# delays (ns, empty for no rise), glitches on FIRE_NOW in skip cycles (V), the held FIRE at the end
# of each cycle (V), and the reference kick (mV, positive up).
proc synthetic_run {args} {
    set options [dict merge {
        delays {1.0 {} 2.5 {}} glitches {0 0 0 0} held {1.8 0 1.8 0} kicks {0 0 0 0}
        base_current 5e-6 burst_current 10e-6 stop 215e-9
    } $args]
    dict with options {}
    set period 50e-9
    set first 10e-9
    set edge 0.1e-9
    set table [dict create time {} ck {} vref_pin {} vout {} fire_now {} fire {} supply_current {}]
    for {set step 0} {$step * 0.05e-9 <= $stop} {incr step} {
        set time [expr {$step * 0.05e-9}]
        set k [expr {int(floor(($time - $first) / $period))}]
        set local [expr {$time - $first - $k * $period}]
        if {$k < 0 || $k > 3} {
            set k -1
        }

        # Clock with 0.1 ns edges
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

        # Present decision, reference kick and held decision
        set fireNow 0.0
        set pin 0.5
        set heldValue 0.0
        set current $base_current
        if {$k >= 0} {
            set delay [lindex $delays $k]
            if {$delay ne "" && $local >= 0.05e-9 + $delay * 1e-9 && $local < 25e-9} {
                set fireNow 1.8
            }
            if {$local >= 5e-9 && $local < 6e-9} {
                set fireNow [expr {max($fireNow, [lindex $glitches $k])}]
            }
            if {$local >= 3e-9 && $local < 20e-9} {
                set pin [expr {0.5 + 1e-3 * [lindex $kicks $k]}]
            }
            if {$local >= 10e-9} {
                set heldValue [lindex $held $k]
            } elseif {$k > 0} {
                set heldValue [lindex $held [expr {$k - 1}]]
            }
            if {$local < 5e-9} {
                set current [expr {$base_current + $burst_current}]
            }
        }
        dict lappend table time $time
        dict lappend table ck $ck
        dict lappend table vref_pin $pin
        dict lappend table vout 0.5
        dict lappend table fire_now $fireNow
        dict lappend table fire $heldValue
        dict lappend table supply_current $current
    }
    return $table
}

set meta [dict create period 50e-9 cycles 4 vdd 1.8 fire_even 1]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test comparator-right {a clean run has no wrong decision} {
    dict get [comparator::figures [synthetic_run] $::meta] wrong_decisions
} 0

test comparator-delay-late-last {the later rise is the worst delay} {
    near [dict get [comparator::figures [synthetic_run delays {1.0 {} 2.5 {}}] $::meta] delay_ns] 2.5 0.05
} 1

test comparator-delay-late-first {the worst delay is kept when it comes first} {
    near [dict get [comparator::figures [synthetic_run delays {2.5 {} 1.0 {}}] $::meta] delay_ns] 2.5 0.05
} 1

test comparator-no-rise {a fire cycle without a rise is wrong and takes the whole high phase} {
    set figures [comparator::figures [synthetic_run delays {1.0 {} {} {}} held {1.8 0 0 0}] $::meta]
    list [dict get $figures wrong_decisions] [near [dict get $figures delay_ns] 25 0.2]
} {1 1}

test comparator-glitch {a rise of FIRE_NOW in a skip cycle is wrong} {
    dict get [comparator::figures [synthetic_run glitches {0 0.9 0 0}] $::meta] wrong_decisions
} 1

test comparator-small-glitch {a bump of 0.1 V in a skip cycle passes} {
    dict get [comparator::figures [synthetic_run glitches {0 0.1 0 0}] $::meta] wrong_decisions
} 0

test comparator-held-wrong {a held FIRE left set after a skip is wrong} {
    dict get [comparator::figures [synthetic_run held {1.8 1.8 1.8 0}] $::meta] wrong_decisions
} 1

test comparator-count-cycles {two faults in one cycle count once} {
    dict get [comparator::figures [synthetic_run glitches {0 0 0 0.9} held {1.8 0 1.8 1.8}] $::meta] wrong_decisions
} 1

test comparator-swapped {a swapped input makes every cycle wrong} {
    dict get [comparator::figures [synthetic_run] [dict replace $::meta fire_even 0]] wrong_decisions
} 4

test comparator-kick-up-larger {the larger kick is taken when it is upward} {
    near [dict get [comparator::figures [synthetic_run kicks {1.5 0 -0.5 0}] $::meta] kick_mv] 1.5 0.01
} 1

test comparator-kick-down-larger {the larger kick is taken when it is downward} {
    near [dict get [comparator::figures [synthetic_run kicks {0.5 0 -1.5 0}] $::meta] kick_mv] 1.5 0.01
} 1

test comparator-current {5 uA with 10 uA more for a tenth of each cycle averages 6 uA} {
    near [dict get [comparator::figures [synthetic_run] $::meta] current_ua] 6.0 0.05
} 1

test comparator-short-run {a run that ends inside the last cycle fails} -body {
    comparator::figures [synthetic_run stop 190e-9] $::meta
} -returnCodes error -match glob -result {*ends before*}

test comparator-missing-cycles {a run with fewer clock edges than cycles fails} -body {
    comparator::figures [synthetic_run] [dict replace $::meta cycles 6]
} -returnCodes error -match glob -result {*clock edges*}

test comparator-missing-column {a table without FIRE fails} -body {
    set table [synthetic_run]
    dict unset table fire
    comparator::figures $table $::meta
} -returnCodes error -match glob -result {*no column fire*}

test comparator-missing-meta {a meta without the period fails} -body {
    comparator::figures [synthetic_run] [dict remove $::meta period]
} -returnCodes error -match glob -result {*no period*}

test comparator-garbled-table {a garbled table fails to read} -body {
    waveform::read_table [file join [file dirname [info script]] .. cases comparator_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test comparator-garbled-meta {a meta line that is not key = number fails} -body {
    waveform::read_meta [file join [file dirname [info script]] .. cases comparator_garbled.meta]
} -returnCodes error -match glob -result {*not 'key = number'*}

test comparator-main-no-dir {the script fails without its run folder} -body {
    exec tclsh [file join [file dirname [info script]] .. .. scripts comparator_figures.tcl] << "" 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}

test comparator-main-empty-dir {the script fails on a run folder without a table} -body {
    set directory [file join [tcltest::temporaryDirectory] comparator_empty]
    file mkdir $directory
    set ::env(SIGNOFF_DIR) $directory
    try {
        exec tclsh [file join [file dirname [info script]] .. .. scripts comparator_figures.tcl] << "" 2>@1
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*cannot read*}
