# Fire and no-fire figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts fire_nofire_figures.tcl]

# Build a run with known figures
# Six cycles of 50 ns from 10 ns, with even cycles firing. A firing cycle drops P2 at 2 ns, raises
# P1 from 3 to 25.5 ns, pulls S1A_N low from 3.5 to 8 ns and returns P2 at 27 ns. Each entry of
# strays is {cycle signal volts}, a bump of that size at 4 ns. A cycle listed in weak gets its P1
# and S1A_N pulse only halfway.
proc synthetic_run {args} {
    set options [dict merge {strays {} weak {} stop 320e-9} $args]
    dict with options {}
    set period 50e-9
    set first 10e-9
    set table [dict create time {} ck {} p1 {} p2 {} s1a_n {}]
    for {set step 0} {$step * 0.05e-9 <= $stop} {incr step} {
        set time [expr {$step * 0.05e-9}]
        set k [expr {int(floor(($time - $first) / $period))}]
        set local [expr {$time - $first - $k * $period}]
        set ck [expr {$time >= $first && $local < 25e-9 ? 1.8 : 0.0}]
        set level [expr {$k in $weak ? 0.9 : 1.8}]

        # Phases of a firing cycle
        set p1 0.0
        set p2 1.8
        set s1aN 1.8
        if {$k >= 0 && $k < 6 && $k % 2 == 0} {
            if {$local >= 2e-9 && $local < 27e-9} {set p2 0.0}
            if {$local >= 3e-9 && $local < 25.5e-9} {set p1 $level}
            if {$local >= 3.5e-9 && $local < 8e-9} {set s1aN [expr {1.8 - $level}]}
        }

        # Stray bumps
        foreach stray $strays {
            lassign $stray cycle signal size
            if {$k == $cycle && $local >= 4e-9 && $local < 5e-9} {
                switch $signal {
                    p1 {set p1 [expr {$p1 + $size}]}
                    p2 {set p2 [expr {$p2 - $size}]}
                    s1a_n {set s1aN [expr {$s1aN - $size}]}
                }
            }
        }
        dict lappend table time $time
        dict lappend table ck $ck
        dict lappend table p1 $p1
        dict lappend table p2 $p2
        dict lappend table s1a_n $s1aN
    }
    return $table
}

set meta [dict create period 50e-9 cycles 6 vdd 1.8 fire_even 1]

proc figure {name args} {
    dict get [fire_nofire::figures [synthetic_run {*}$args] $::meta] $name
}

test fire-clean {a clean run has no stray move and no missed fire} {
    list [figure stray_moves] [figure missed_fires]
} {0 0}

test fire-stray-p1 {a 0.5 V bump on P1 in a no-fire cycle is a stray move} {
    figure stray_moves strays {{1 p1 0.5}}
} 1

test fire-stray-p2 {a 0.5 V dip on P2 in a no-fire cycle is a stray move} {
    figure stray_moves strays {{3 p2 0.5}}
} 1

test fire-stray-s1a {a 0.5 V dip on S1A_N in a no-fire cycle is a stray move} {
    figure stray_moves strays {{5 s1a_n 0.5}}
} 1

test fire-stray-small {a 0.1 V bump stays under 10% of the supply} {
    figure stray_moves strays {{1 p1 0.1} {3 p2 0.1}}
} 0

test fire-stray-cycles {moves on two signals of one cycle count once, and two cycles count twice} {
    figure stray_moves strays {{1 p1 0.5} {1 s1a_n 0.5} {3 p2 0.5}}
} 2

test fire-stray-in-fire-cycle {a bump inside a firing cycle is no stray move} {
    figure stray_moves strays {{2 p1 0.5}}
} 0

test fire-missed {a firing cycle whose P1 and S1A_N reach only half the supply is missed} {
    figure missed_fires weak {0 4}
} 2

test fire-swapped {with the sense swapped every cycle is wrong} {
    set figures [fire_nofire::figures [synthetic_run] [dict replace $::meta fire_even 0]]
    list [dict get $figures stray_moves] [dict get $figures missed_fires]
} {3 3}

test fire-short-run {a run that ends inside the last cycle fails} -body {
    fire_nofire::figures [synthetic_run stop 280e-9] $::meta
} -returnCodes error -match glob -result {*ends before*}

test fire-missing-column {a table without S1A_N fails} -body {
    set table [synthetic_run]
    dict unset table s1a_n
    fire_nofire::figures $table $::meta
} -returnCodes error -match glob -result {*no column s1a_n*}

test fire-missing-meta {a meta without the supply fails} -body {
    fire_nofire::figures [synthetic_run] [dict remove $::meta vdd]
} -returnCodes error -match glob -result {*no vdd*}

test fire-short-row {a row with a missing field fails} -body {
    waveform::read_table [file join [file dirname [info script]] .. cases fire_nofire_short_row.dat]
} -returnCodes error -match glob -result {*fields*}

test fire-main-no-dir {the script fails without its run folder} -body {
    exec tclsh [file join [file dirname [info script]] .. .. scripts fire_nofire_figures.tcl] << "" 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}
