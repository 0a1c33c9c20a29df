# Load step plot data tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts plot_load_step.tcl]

set loadStepCases [file join [file dirname [file normalize [info script]]] .. cases]
set loadStepMeta [dict create vref 0.5 light_from 1e-6 light_to 2.5e-6 step 2.5e-6 heavy_from 4.5e-6 heavy_to 6e-6]

# Build a run from VOUT knots in cycles after the step
# VOUT is 0.5 V before the step and follows the knots after it, linearly, at 1 ns a sample. CODE is 0
# before the step and codeAfter from cycle 5 on.
proc load_step_run {knots codeAfter} {
    set table [dict create time {} vout {} code3 {} code2 {} code1 {} code0 {}]
    set step 2.5e-6
    for {set sample 0} {$sample <= 6000} {incr sample} {
        set time [expr {$sample * 1e-9}]
        set cycle [expr {($time - $step) / 50e-9}]
        set value 0.5
        foreach {c0 v0} [lrange $knots 0 end-2] {c1 v1} [lrange $knots 2 end] {
            if {$c1 eq ""} break
            if {$cycle >= $c0 && $cycle <= $c1} {
                set value [expr {$v0 + ($v1 - $v0) * ($cycle - $c0) / ($c1 - $c0)}]
            }
        }
        if {$cycle > [lindex $knots end-1]} {set value [lindex $knots end]}
        set code [expr {$cycle >= 5 ? $codeAfter : 0}]
        dict lappend table time $time
        dict lappend table vout $value
        foreach name {code3 code2 code1 code0} weight {8 4 2 1} {
            dict lappend table $name [expr {($code & $weight) ? 1.8 : 0.0}]
        }
    }
    return $table
}

proc load_step_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test load-step-droop {a 40 mV dip at cycle 8 that is back at VREF at cycle 14.4} {
    set figures [plot_load_step::figures [load_step_run {0 0.5 8 0.46 16 0.51 40 0.501} 12] $loadStepMeta]
    list [load_step_near [dict get $figures droop_mv] 40 0.01] \
        [load_step_near [dict get $figures lowest_cycles] 8 0.02] \
        [load_step_near [dict get $figures recovery_cycles] 14.4 0.05]
} {1 1 1}

test load-step-code {the code before and after the step, with its bits in order} {
    set figures [plot_load_step::figures [load_step_run {0 0.5 8 0.46 16 0.51 40 0.501} 12] $loadStepMeta]
    list [dict get $figures code_before] [dict get $figures code_after]
} {0 12}

test load-step-deeper-first {the deeper of two dips sets the droop, first dip deeper} {
    set figures [plot_load_step::figures \
        [load_step_run {0 0.5 4 0.46 8 0.49 12 0.48 16 0.51 40 0.501} 3] $loadStepMeta]
    list [load_step_near [dict get $figures droop_mv] 40 0.01] [load_step_near [dict get $figures lowest_cycles] 4 0.02] \
        [load_step_near [dict get $figures recovery_cycles] 14.67 0.05]
} {1 1 1}

test load-step-deeper-second {the deeper of two dips sets the droop, second dip deeper} {
    set figures [plot_load_step::figures \
        [load_step_run {0 0.5 4 0.48 8 0.49 12 0.46 16 0.51 40 0.501} 3] $loadStepMeta]
    list [load_step_near [dict get $figures droop_mv] 40 0.01] [load_step_near [dict get $figures lowest_cycles] 12 0.02] \
        [load_step_near [dict get $figures recovery_cycles] 15.2 0.05]
} {1 1 1}

test load-step-no-recovery {an output that stays under VREF fails} -body {
    plot_load_step::figures [load_step_run {0 0.5 8 0.46 16 0.49 40 0.495} 12] $loadStepMeta
} -returnCodes error -match glob -result {*does not return to VREF*}

test load-step-window-order {a heavy window before the step fails} -body {
    plot_load_step::figures [load_step_run {0 0.5 8 0.46 16 0.51 40 0.501} 12] [dict replace $loadStepMeta heavy_from 2e-6]
} -returnCodes error -match glob -result {*heavy window starts before the step*}

test load-step-missing-meta {a meta without the step fails} -body {
    plot_load_step::figures [load_step_run {0 0.5 8 0.46 16 0.51 40 0.501} 12] [dict remove $loadStepMeta step]
} -returnCodes error -match glob -result {*no step*}

test load-step-garbled {a table with a field that is not a number fails} -body {
    plot_load_step::read_run [file join $loadStepCases plot_load_step_garbled]
} -returnCodes error -match glob -result {*not a number: 0.5V*}

test load-step-no-code {a table without the code bits fails} -body {
    lassign [plot_load_step::read_run [file join $loadStepCases plot_load_step_no_code]] table meta
    plot_load_step::figures $table $meta
} -returnCodes error -match glob -result {*no column code3*}

test load-step-missing-run {a run folder without its table fails} -body {
    plot_load_step::read_run [file join $loadStepCases no_such_run]
} -returnCodes error -match glob -result {*cannot read*}
