# Model parameter tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts model_figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] .. cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Build a charge sweep on a 50 ps grid
# Code k delivers (k + 1) pC to the output and takes half of it from VIN. The controller draws
# 0.3 pC a cycle and 0.1 pC more in a firing cycle. CK rises 0.2 ns into each cycle, P2 falls
# 1.5 ns after it in firing cycles and rises 0.6 ns after CK falls, and the excess on the
# flying capacitors decays with 3 ns on C1 and 1.5 ns on C2. In 2:3 each capacitor rises by a
# third of the charge above half the output, and the stack's excess decays with tau1.
proc synthetic_sweep {{tau1 3e-9} {tau2 1.5e-9} {reverse 0} {ratio 0}} {
    set period 50e-9
    set first 10e-9
    set idle 2
    set start 3
    set cycles [expr {$start + 16}]
    set vdd 1.8
    set vout 0.5
    set flying 100e-12
    set table [dict create time {} q_vin {} q_vddc {} q_out {} ck {} p2 {} vout {} t1 {} t2 {} b1 {} b2 {}]
    set stop [expr {$first + $cycles * $period}]
    set steps [expr {int(round($stop / 50e-12))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * 50e-12}]
        set cycle [expr {int(floor(($time - $first) / $period))}]
        set into [expr {$time - $first - $cycle * $period}]
        set qVin 0.0
        set qVddc [expr {max(0.0, ($time - $first) / $period) * 0.3e-12}]
        set qOut 0.0
        for {set c $idle} {$c < $cycles && $c <= $cycle} {incr c} {
            set code [expr {$c - $start}]
            if {$code < 0} {set code 0}
            if {$reverse} {set code [expr {15 - $code}]}
            set charge [expr {($code + 1) * 1e-12}]
            set fraction [expr {$c < $cycle ? 1.0 : ($into >= 20e-9 ? 1.0 : 0.0)}]
            set qVin [expr {$qVin + 0.5 * $charge * $fraction}]
            set qVddc [expr {$qVddc + 0.1e-12 * $fraction}]
            set dumped [expr {$c < $cycle ? 1.0 : ($into >= 26e-9 ? 1.0 - exp(-($into - 26e-9) / 2e-9) : 0.0)}]
            set qOut [expr {$qOut + $charge * $dumped}]
        }
        set clock [expr {$time >= $first && $into >= 0.2e-9 && $into < 25.2e-9 ? $vdd : 0.0}]
        set firing [expr {$cycle >= $idle && $cycle < $cycles}]
        set p2 [expr {$firing && $into >= 1.7e-9 && $into < 25.8e-9 ? 0.0 : $vdd}]
        set code [expr {max(0, $cycle - $start)}]
        if {$reverse} {set code [expr {15 - $code}]}
        set peak [expr {($code + 1) * 1e-12 / ($ratio ? 3.0 : 2.0) / $flying}]
        set excess1 0.0
        set excess2 0.0
        if {$firing && $into >= 25.8e-9} {
            set excess1 [expr {$peak * exp(-($into - 25.8e-9) / $tau1)}]
            set excess2 [expr {$peak * exp(-($into - 25.8e-9) / ($ratio ? $tau1 : $tau2))}]
        } elseif {$firing && $into >= 20e-9} {
            set excess1 $peak
            set excess2 $peak
        }
        foreach name {time q_vin q_vddc q_out ck p2} value [list $time $qVin $qVddc $qOut $clock $p2] {
            dict lappend table $name $value
        }
        dict lappend table vout $vout
        if {$ratio} {
            dict lappend table b1 $vout
            dict lappend table b2 0.02
            dict lappend table t1 [expr {1.5 * $vout + $excess1}]
            dict lappend table t2 [expr {0.5 * $vout + 0.02 + $excess2}]
        } else {
            dict lappend table b1 0.1
            dict lappend table b2 0.0
            dict lappend table t1 [expr {$vout + 0.1 + $excess1}]
            dict lappend table t2 [expr {$vout + $excess2}]
        }
    }
    set meta [dict create period $period first $first idle $idle start $start vdd $vdd vout $vout range 0]
    if {$ratio} {dict set meta range 1; dict set meta ratio 1}
    return [list $table $meta]
}

set sweep [model_figures::sweep {*}[synthetic_sweep]]

test sweep-charge-per-code {each code's charge to the output and from VIN is read back} {
    set codes [dict get $sweep codes]
    list [near [dict get [lindex $codes 0] q_out] 1e-12 0.01e-12] \
         [near [dict get [lindex $codes 15] q_out] 16e-12 0.05e-12] \
         [near [dict get [lindex $codes 7] q_vin] 4e-12 0.01e-12]
} {1 1 1}

test sweep-controller-charge {the idle cycle's controller charge is taken off each firing} {
    list [near [dict get $sweep idle_vddc] 0.3e-12 0.005e-12] \
         [near [dict get [lindex [dict get $sweep codes] 9] q_vddc] 0.1e-12 0.005e-12]
} {1 1}

test sweep-dump-time-constants {the two dump paths keep their own time constants} {
    list [near [dict get $sweep dump_tau1] 3e-9 0.06e-9] [near [dict get $sweep dump_tau2] 1.5e-9 0.06e-9]
} {1 1}

test sweep-dump-doubled {a time constant twice as long is read twice as long} {
    set slow [model_figures::sweep {*}[synthetic_sweep 6e-9 3e-9]]
    list [near [dict get $slow dump_tau1] 6e-9 0.12e-9] [near [dict get $slow dump_tau2] 3e-9 0.06e-9]
} {1 1}

test sweep-phases {P2 leaves 1.5 ns after the clock rises and returns 0.6 ns after it falls} {
    list [near [dict get $sweep p2_off] 1.5e-9 0.06e-9] [near [dict get $sweep p2_on] 0.6e-9 0.06e-9]
} {1 1}

test sweep-flying-capacitance {the flying capacitance comes from the charge and the excess} {
    near [dict get $sweep flying] 100e-12 2e-12
} 1

test sweep-reversed-codes {a sweep whose code 15 carries least is refused} -body {
    model_figures::sweep {*}[synthetic_sweep 3e-9 1.5e-9 1]
} -returnCodes error -match glob -result {*code 15 delivers no more charge*}

test sweep-missing-column {a table without the dump nodes is refused} -body {
    lassign [synthetic_sweep] table meta
    model_figures::sweep [dict remove $table t2] $meta
} -returnCodes error -match glob -result {*no column t2*}

test sweep-no-idle-cycle {a sweep without an idle cycle is refused} -body {
    lassign [synthetic_sweep] table meta
    model_figures::sweep $table [dict replace $meta idle 0]
} -returnCodes error -match glob -result {*idle cycle*}

set stacked [model_figures::sweep {*}[synthetic_sweep 3e-9 1.5e-9 0 1]]

test sweep-ratio-stack {a 2:3 sweep takes one time constant from the series stack} {
    list [dict get $stacked ratio] [near [dict get $stacked dump_tau1] 3e-9 0.06e-9] \
         [expr {[dict get $stacked dump_tau2] == [dict get $stacked dump_tau1]}]
} {1 1 1}

test sweep-ratio-doubled {a stack that dumps twice as slowly is read twice as slow} {
    set slow [model_figures::sweep {*}[synthetic_sweep 6e-9 1.5e-9 0 1]]
    near [dict get $slow dump_tau1] 6e-9 0.12e-9
} 1

test sweep-ratio-flying {a 2:3 sweep finds the flying capacitance from a third of the charge} {
    near [dict get $stacked flying] 100e-12 2e-12
} 1

test sweep-ratio-charges {a 2:3 sweep reads each code's charge as a 2:1 sweep does} {
    set codes [dict get $stacked codes]
    list [near [dict get [lindex $codes 0] q_out] 1e-12 0.01e-12] \
         [near [dict get [lindex $codes 15] q_out] 16e-12 0.05e-12]
} {1 1}

test sweep-ratio-low {a meta with ratio 0 is read as 2:1} {
    lassign [synthetic_sweep] table meta
    set low [model_figures::sweep $table [dict replace $meta ratio 0]]
    list [dict get $low ratio] [expr {[dict get $low dump_tau1] == [dict get $sweep dump_tau1]}] \
         [expr {[dict get $low dump_tau2] == [dict get $sweep dump_tau2]}]
} {0 1 1}

test sweep-ratio-missing-b2 {a 2:3 sweep without C2's bottom plate is refused} -body {
    lassign [synthetic_sweep 3e-9 1.5e-9 0 1] table meta
    model_figures::sweep [dict remove $table b2] $meta
} -returnCodes error -match glob -result {*no column b2*}

test sweep-two-one-without-b2 {a 2:1 sweep needs no column for C2's bottom plate} {
    lassign [synthetic_sweep] table meta
    near [dict get [model_figures::sweep [dict remove $table b2] $meta] dump_tau2] 1.5e-9 0.06e-9
} 1

test headroom-both-ratios {the gains of the 2:3 table are taken over VIN - 1.5 VOUT} {
    list [near [model_figures::headroom 0 1.8 0.5] 0.8 1e-12] [near [model_figures::headroom 1 1.8 0.6] 0.6 1e-12] \
         [near [model_figures::headroom 2 1.8 0.8] 0.6 1e-12]
} {1 1 1}

# Write a parameter file from one sweep in each table and read it back by lines
proc written_params {} {
    global sweep stacked
    set path [file join [::tcltest::temporaryDirectory] written.params]
    set params [dict create vin 1.8 vddc 1.8 comparator_delay 1e-9 comparator_offset 0.4e-3 \
        comparator_charge 1.4e-12 idle_charge 0.3e-12 flying 100e-12 decap {0.45 1.1e-9 0.9 1.3e-9}]
    set low [dict replace $sweep vout 0.5]
    set high [dict replace $stacked vout 0.8]
    model_figures::write_params $path tt_27C_1v80 $params [list 0 [list $low] 1 [list $low] 2 [list $high]] \
        "bias; switch_matrix"
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    return $lines
}

test write-params-two-one-form {the 2:1 tables keep their point lines and gains over VIN - 2 VOUT} {
    set lines [written_params]
    set point [lsearch -inline -glob $lines "point 0 0 *"]
    set first [lindex $lines [expr {[lsearch -exact $lines $point] + 1}]]
    list [llength $point] [lindex $point 3] [near [lindex $first 0] [expr {1e-12 / 0.8}] 0.01e-12] \
         [llength [lsearch -all -glob $lines "point 1 *"]]
} {8 0.5 1 1}

test write-params-ratio-table {the 2:3 table is taken over VIN - 1.5 VOUT in lines that begin with #ratio} {
    set lines [written_params]
    set index [lsearch -glob $lines "#ratio_point 0 *"]
    set point [lindex $lines $index]
    set codes [lrange $lines [expr {$index + 1}] [expr {$index + 16}]]
    list [string match "# The 2:3 ratio*" [lindex $lines [expr {$index - 3}]]] \
         [lindex $point 2] [expr {[lindex $point 3] == [lindex $point 4]}] \
         [llength [lsearch -all -index 0 -exact $codes "#ratio_code"]] \
         [near [lindex $codes end 1] [expr {16e-12 / 0.6}] 0.1e-12]
} {1 0.8 1 16 1}

test write-params-two-one-reader {a reader that skips lines beginning with # finds only the 2:1 keys} {
    set keys {}
    set points {}
    foreach line [written_params] {
        set word [lindex $line 0]
        if {[string index $word 0] eq "#" || [string is double -strict $word]} continue
        lappend keys $word
        if {$word eq "point"} {lappend points [lindex $line 1]}
    }
    list [lsort -unique $keys] $points
} {{comparator_charge comparator_delay comparator_offset decap flying idle_charge point vddc vin} {0 1}}

test decay-slow-window {a decay that ends the window between 20% and 40% still reads its time constant} {
    set times {}
    set values {}
    for {set step 0} {$step <= 250} {incr step} {
        lappend times [expr {$step * 1e-10}]
        lappend values [expr {exp(-$step * 1e-10 / 20e-9)}]
    }
    expr {abs([model_figures::decay_tau $times $values 0 25e-9] - 20e-9) < 0.2e-9}
} 1

test decay-too-slow {a decay that stays above 40% of its peak is refused} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 250} {incr step} {
        lappend times [expr {$step * 1e-10}]
        lappend values [expr {exp(-$step * 1e-10 / 40e-9)}]
    }
    model_figures::decay_tau $times $values 0 25e-9
} -returnCodes error -match glob -result {*does not decay to 40%*}

test decay-no-excess {a node that never rises above the output is refused} -body {
    model_figures::decay_tau {0 1e-9 2e-9 3e-9} {0 0 0 0} 0 3e-9
} -returnCodes error -match glob -result {*no excess*}

test crossings-direction {rising and falling crossings are told apart} {
    set times {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [model_figures::crossings $times $values 1 1] [model_figures::crossings $times $values 1 0]
} {{0.5 2.5} {1.5 3.5}}

test decoupling-levels {every level line of the decoupling bench is read} {
    set levels [model_figures::decoupling "level 0.45 V: 1.10 nF\nlevel 0.5 V: 1.16 nF\nmin_nf = 1.10\n"]
    list [llength $levels] [lindex $levels 2] [near [lindex $levels 1] 1.10e-9 1e-15] [near [lindex $levels 3] 1.16e-9 1e-15]
} {4 0.5 1 1}

test decoupling-missing {a log with one level is refused} -body {
    model_figures::decoupling "level 0.45 V: 1.10 nF\n"
} -returnCodes error -match glob -result {*fewer than two levels*}

test ripple-error-both-orders {a model above or below the transistors gives the same error} {
    list [model_figures::ripple_error 12.0 10.0] [model_figures::ripple_error 8.0 10.0]
} {20.0 20.0}

test ripple-error-relative {the error is taken against the transistors, not the model} {
    model_figures::ripple_error 10.0 8.0
} 25.0

test ripple-error-garbled {a ripple that is not a number is refused} -body {
    model_figures::ripple_error 10.0 nan
} -returnCodes error -match glob -result {*not a number*}

test ripple-error-zero {a transistor ripple of zero is refused} -body {
    model_figures::ripple_error 10.0 0.0
} -returnCodes error -match glob -result {*cannot be compared*}

test model-output-read {the model's figures are read by name} {
    set figures [model_figures::model_output "code = 3\nripple_mv = 9.2126\nnoise line\n" {code ripple_mv}]
    list [dict get $figures code] [dict get $figures ripple_mv]
} {3 9.2126}

test model-output-missing {a run that printed no ripple is refused} -body {
    model_figures::model_output "code = 3\n" {code ripple_mv}
} -returnCodes error -match glob -result {*printed no ripple_mv*}

test model-output-garbled {a figure that is not a number is refused} -body {
    model_figures::model_output "code = 3\nripple_mv = -nan\n" {code ripple_mv}
} -returnCodes error -match glob -result {*ripple_mv = -nan*}

test model-output-repeated {a figure printed twice is refused} -body {
    model_figures::model_output "code = 3\ncode = 4\n" {code}
} -returnCodes error -match glob -result {*code twice*}
