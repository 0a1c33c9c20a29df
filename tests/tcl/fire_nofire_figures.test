# Fire and no-fire figure tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts fire_nofire_figures.tcl]

# Build a run with known figures
# Six cycles of 50 ns from 10 ns, with even cycles firing. A firing cycle turns P2 off at 2 ns and the
# other P2 gates at 2.4 ns, turns P1 on from 3 to 25.5 ns and the other P1 gates from 3.4 to 25.9 ns,
# pulses S1A_N from 3.5 to 8 ns (and S1B_N to 12 ns when coarse), and turns P2 on again at 27 ns and
# the other P2 gates at 27.4 ns. Steps fall between samples 0.05 ns apart, so every band edge lies
# 0.04 ns nearer the other group: the dead times are 0.56 ns before P1 and 1.06 ns before P2.
# Options: strays {{cycle signal volts}} move a signal that far off its level from 4 to 5 ns, weak
# {cycles} take the switching gates only halfway, late {{cycle signal ns}} shift both edges of a gate,
# frozen {{cycle signal}} leave a gate at rest in a firing cycle, and stuck {{signal volts}} hold a gate
# at one level for the whole run.
proc synthetic_run {args} {
    set options [dict merge {ratio 0 coarse 0 strays {} weak {} late {} frozen {} stuck {} stop 320e-9} $args]
    dict with options {}
    set period 50e-9
    set first 10e-9
    set vdd 1.8
    set roles [fire_nofire::roles $ratio]
    set table [dict create time {} ck {}]
    foreach role $roles {dict set table [lindex $role 0] {}}

    for {set step 0} {$step * 0.05e-9 <= $stop} {incr step} {
        set time [expr {$step * 0.05e-9}]
        set k [expr {int(floor(($time - $first) / $period))}]
        set ticks [expr {$step - 200 - 1000 * $k}]
        set firing [expr {$k >= 0 && $k < 6 && $k % 2 == 0}]
        set reach [expr {$k in $weak ? 0.5 : 1.0}]
        dict lappend table time $time
        dict lappend table ck [expr {$k >= 0 && $ticks < 500 ? $vdd : 0.0}]

        foreach role $roles {
            lassign $role signal group level

            # Window of the change in a firing cycle
            switch -- $signal {
                p1 {set window {3.0 25.5}}
                p2 {set window {2.0 27.0}}
                s1a_n {set window {3.5 8.0}}
                s1b_n {set window [expr {$coarse ? {3.5 12.0} : {}}]}
                default {set window [expr {$group eq "p1" ? {3.4 25.9} : {2.4 27.4}}]}
            }
            set shift 0.0
            foreach entry $late {
                if {[lindex $entry 0] == $k && [lindex $entry 1] eq $signal} {set shift [lindex $entry 2]}
            }
            set inside 0
            if {$firing && $group ne "held" && [llength $window] == 2 && [list $k $signal] ni $frozen} {
                lassign $window from to
                set inside [expr {$ticks >= round(20 * ($from + $shift)) && $ticks < round(20 * ($to + $shift))}]
            }

            # Fraction of the way from the off rail to the on rail
            if {$group eq "p1"} {
                set fraction [expr {$inside ? $reach : 0.0}]
            } elseif {$group eq "p2"} {
                set fraction [expr {$inside ? 1.0 - $reach : 1.0}]
            } else {
                set fraction 1.0
            }
            set value [expr {$level eq "high" ? $fraction * $vdd : (1.0 - $fraction) * $vdd}]

            # Stuck gates and stray bumps
            foreach entry $stuck {
                if {[lindex $entry 0] eq $signal} {set value [lindex $entry 1]}
            }
            foreach stray $strays {
                lassign $stray cycle name size
                if {$k == $cycle && $name eq $signal && $ticks >= 80 && $ticks < 100} {
                    set value [expr {$value > $vdd / 2 ? $value - $size : $value + $size}]
                }
            }
            dict lappend table $signal $value
        }
    }
    return $table
}

set meta [dict create period 50e-9 cycles 6 vdd 1.8 fire_even 1 ratio 0 range 0]

proc figures {args} {
    set options [dict merge {ratio 0 coarse 0} $args]
    set meta [dict replace $::meta ratio [dict get $options ratio] range [dict get $options coarse]]
    fire_nofire::figures [synthetic_run {*}$args] $meta
}

proc figure {name args} {
    dict get [figures {*}$args] $name
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.005}
}

test fire-clean {a clean 2:1 run has no stray move and no missed fire} {
    list [figure stray_moves] [figure missed_fires]
} {0 0}

test fire-clean-ratio {a clean 2:3 run has no stray move and no missed fire} {
    list [figure stray_moves ratio 1] [figure missed_fires ratio 1]
} {0 0}

test fire-dead-times {the dead times come from the last gate off to the first gate on} {
    set figures [figures]
    list [near [dict get $figures dead_to_p1_ns] 0.56] [near [dict get $figures dead_to_p2_ns] 1.06]
} {1 1}

test fire-dead-times-ratio {in 2:3 the dead times take PAR, PAR_N, S2_G and S7_G} {
    set figures [figures ratio 1 late {{0 s7_g 0.2} {2 par_n 0.3}}]
    list [near [dict get $figures dead_to_p1_ns] 0.36] [near [dict get $figures dead_to_p2_ns] 0.76]
} {1 1}

test fire-overlap {a P2 gate that falls after P1 rises gives a negative dead time} {
    near [figure dead_to_p1_ns late {{2 s56_g 1.0}}] -0.44
} 1

test fire-dead-worst-either-order {the shortest dead time is taken whichever cycle holds it} {
    list [near [figure dead_to_p1_ns late {{0 s56_g 0.3} {4 s56_g 0.1}}] 0.26] \
        [near [figure dead_to_p1_ns late {{0 s56_g 0.1} {4 s56_g 0.3}}] 0.26] \
        [near [figure dead_to_p2_ns late {{0 p2 -0.8} {4 p2 -0.2}}] 0.26] \
        [near [figure dead_to_p2_ns late {{0 p2 -0.2} {4 p2 -0.8}}] 0.26]
} {1 1 1 1}

test fire-dead-s2g {in 2:1 a late S2_G sets the dead time before P2} {
    near [figure dead_to_p2_ns late {{2 s2_g 0.5}}] 0.56
} 1

test fire-stray-p1 {a 0.5 V bump on P1 in a no-fire cycle is a stray move} {
    figure stray_moves strays {{1 p1 0.5}}
} 1

test fire-stray-p2 {a 0.5 V dip on P2 in a no-fire cycle is a stray move} {
    figure stray_moves strays {{3 p2 0.5}}
} 1

test fire-stray-s1a {a 0.5 V dip on S1A_N in a no-fire cycle is a stray move} {
    figure stray_moves strays {{5 s1a_n 0.5}}
} 1

test fire-stray-new-gates {a bump on any new gate in a no-fire cycle is a stray move} {
    list [figure stray_moves strays {{1 s2_g 0.5}}] [figure stray_moves strays {{3 s56_g 0.5}}] \
        [figure stray_moves strays {{1 s1b_n 0.5}}] \
        [figure stray_moves ratio 1 strays {{1 par 0.5}}] [figure stray_moves ratio 1 strays {{3 par_n 0.5}}] \
        [figure stray_moves ratio 1 strays {{5 s7_g 0.5}}] [figure stray_moves ratio 1 strays {{1 s2d_g 0.5}}]
} {1 1 1 1 1 1 1}

test fire-stray-held {a held gate that moves in a firing cycle is a stray move} {
    list [figure stray_moves strays {{0 s7_g 0.5}}] [figure stray_moves strays {{2 par 0.5}}] \
        [figure stray_moves strays {{4 par_n 0.5}}] [figure stray_moves ratio 1 strays {{2 s56_g 0.5}}] \
        [figure stray_moves strays {{0 s7b_g 0.5}}] [figure stray_moves strays {{2 s2d_g 0.5}}] \
        [figure stray_moves ratio 1 strays {{2 s2_g 0.5}}] [figure stray_moves ratio 1 strays {{4 s7b_g 0.5}}]
} {1 1 1 1 1 1 1 1}

test fire-stuck-held {a held gate at the wrong rail is a stray move in every cycle} {
    list [figure stray_moves stuck {{s7_g 0.0}}] [figure stray_moves ratio 1 stuck {{s56_g 1.8}}]
} {6 6}

test fire-stray-small {a 0.1 V bump stays under 10% of the supply} {
    figure stray_moves strays {{1 p1 0.1} {3 p2 0.1} {0 s7_g 0.1}}
} 0

test fire-stray-cycles {moves on two signals of one cycle count once, and two cycles count twice} {
    figure stray_moves strays {{1 p1 0.5} {1 s1a_n 0.5} {3 p2 0.5}}
} 2

test fire-stray-in-fire-cycle {a bump on a switching gate inside a firing cycle is no stray move} {
    list [figure stray_moves strays {{2 p1 0.5}}] [figure stray_moves ratio 1 strays {{2 s2d_g 0.5}}]
} {0 0}

test fire-missed {a firing cycle whose gates reach only half the supply is missed} {
    list [figure missed_fires weak {0 4}] [figure missed_fires ratio 1 weak {2}]
} {2 1}

test fire-missed-new-gates {a firing cycle in which one new gate stays at rest is missed} {
    list [figure missed_fires frozen {{0 s2_g}}] [figure missed_fires frozen {{2 s56_g}}] \
        [figure missed_fires ratio 1 frozen {{0 par}}] [figure missed_fires ratio 1 frozen {{4 par_n}}] \
        [figure missed_fires ratio 1 frozen {{2 s7_g}}] [figure missed_fires ratio 1 frozen {{2 s2d_g}}]
} {1 1 1 1 1 1}

test fire-missed-coarse {S1B_N must pulse in the coarse range only} {
    list [figure missed_fires coarse 1] [figure missed_fires coarse 1 frozen {{2 s1b_n}}] \
        [figure missed_fires frozen {{2 s1b_n}}]
} {0 1 0}

test fire-missed-no-return {a P2 gate that is not back on by the end of the cycle is missed} {
    figure missed_fires late {{0 p2 24.0}}
} 1

test fire-swapped {with the sense swapped every cycle is wrong, and no dead time is given} {
    set figures [fire_nofire::figures [synthetic_run] [dict replace $::meta fire_even 0]]
    list [dict get $figures stray_moves] [dict get $figures missed_fires] [dict exists $figures dead_to_p1_ns]
} {3 3 0}

test fire-bad-ratio {a ratio other than 0 or 1 fails} -body {
    fire_nofire::figures [synthetic_run] [dict replace $::meta ratio 2]
} -returnCodes error -match glob -result {*ratio must be 0 or 1*}

test fire-short-run {a run that ends inside the last cycle fails} -body {
    fire_nofire::figures [synthetic_run stop 280e-9] $::meta
} -returnCodes error -match glob -result {*ends before*}

test fire-missing-column {a table without S1A_N fails} -body {
    set table [synthetic_run]
    dict unset table s1a_n
    fire_nofire::figures $table $::meta
} -returnCodes error -match glob -result {*no column s1a_n*}

test fire-missing-new-column {a table without S7_G fails} -body {
    set table [synthetic_run]
    dict unset table s7_g
    fire_nofire::figures $table $::meta
} -returnCodes error -match glob -result {*no column s7_g*}

test fire-missing-meta {a meta without the supply fails} -body {
    fire_nofire::figures [synthetic_run] [dict remove $::meta vdd]
} -returnCodes error -match glob -result {*no vdd*}

test fire-missing-ratio {a meta without the ratio fails} -body {
    fire_nofire::figures [synthetic_run] [dict remove $::meta ratio]
} -returnCodes error -match glob -result {*no ratio*}

test fire-short-row {a row with a missing field fails} -body {
    waveform::read_table [file join [file dirname [info script]] .. cases fire_nofire_short_row.dat]
} -returnCodes error -match glob -result {*fields*}

test fire-main-no-dir {the script fails without its run folder} -body {
    exec tclsh [file join [file dirname [info script]] .. .. scripts fire_nofire_figures.tcl] << "" 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}
