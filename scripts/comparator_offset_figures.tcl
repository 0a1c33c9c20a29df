# Comparator offset figures

set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]
source [file join $here comparator_figures.tcl]

namespace eval comparator_offset {}

# Sample the input and the decision of every cycle
# The input is VOUT minus VREF at the pins at the clock edge, and a cycle fires when FIRE_NOW passes
# half the supply before the clock falls.
proc comparator_offset::decisions {table meta} {
    set times [waveform::column $table time]
    set clock [waveform::column $table ck]
    set vrefPin [waveform::column $table vref_pin]
    set vout [waveform::column $table vout]
    set fireNow [waveform::column $table fire_now]

    set period [waveform::meta $meta period]
    set half [expr {[waveform::meta $meta vdd] / 2.0}]
    set samples {}
    foreach start [comparator::cycle_starts $times $clock $meta] {
        set input [expr {[waveform::value_at $times $vout $start] - [waveform::value_at $times $vrefPin $start]}]
        set fired [expr {[waveform::maximum $times $fireNow $start [expr {$start + $period / 2.0}]] > $half}]
        lappend samples [list $start $input $fired]
    }
    return $samples
}

# Find the input at which one ramp's decisions flip
# The decisions must change exactly once, from firing to skipping on a rising input and back on a
# falling one, so a swapped input or a chattering flip fails instead of giving a number.
proc comparator_offset::flip {samples from to rising} {
    set ramp {}
    foreach sample $samples {
        if {[lindex $sample 0] >= $from && [lindex $sample 0] <= $to} {
            lappend ramp $sample
        }
    }
    set name [expr {$rising ? "rising" : "falling"}]
    if {[llength $ramp] < 2} {
        error "comparator_offset: the $name ramp holds [llength $ramp] cycles"
    }

    set changes {}
    foreach earlier [lrange $ramp 0 end-1] later [lrange $ramp 1 end] {
        if {[lindex $earlier 2] != [lindex $later 2]} {
            lappend changes [list $earlier $later]
        }
    }
    if {[llength $changes] == 0} {
        set side [expr {[lindex $ramp 0 2] ? "fire" : "skip"}]
        error "comparator_offset: every cycle of the $name ramp is a $side, so the flip lies outside it"
    }
    if {[llength $changes] > 1} {
        error "comparator_offset: the decisions of the $name ramp change [llength $changes] times, not once"
    }

    lassign [lindex $changes 0] before after
    set expected [expr {$rising ? 1 : 0}]
    if {[lindex $before 2] != $expected} {
        error "comparator_offset: the $name ramp flips the wrong way, so the inputs are swapped"
    }
    if {([lindex $after 1] > [lindex $before 1]) != ($rising != 0)} {
        error "comparator_offset: the input does not move the way of the $name ramp at its flip"
    }
    return [expr {([lindex $before 1] + [lindex $after 1]) / 2.0}]
}

# Compute the offset and the hysteresis from one run
proc comparator_offset::figures {table meta} {
    set samples [decisions $table $meta]
    set up [flip $samples [waveform::meta $meta up_start] [waveform::meta $meta up_stop] 1]
    set down [flip $samples [waveform::meta $meta down_start] [waveform::meta $meta down_stop] 0]
    return [dict create \
        offset_mv [expr {1e3 * ($up + $down) / 2.0}] \
        hysteresis_mv [expr {1e3 * ($up - $down)}]]
}

# Read the offset of every mismatch sample from its run folder
# signoff keeps one folder a sample, named with a _sample_N suffix, and the figure script's own output
# in its post.log. Every sample from 1 to count must be there with exactly one offset.
proc comparator_offset::read_samples {folder count} {
    if {![file isdirectory $folder]} {
        error "comparator_offset: no run folder $folder"
    }
    set offsets [dict create]
    foreach directory [glob -nocomplain -types d -directory $folder *_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $directory -> sample]} continue
        set log [file join $directory post.log]
        if {![file readable $log]} {
            error "comparator_offset: cannot read $log"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        set found [regexp -all -inline -line {^offset_mv = (\S+)$} $text]
        if {[llength $found] != 2} {
            error "comparator_offset: $log holds [expr {[llength $found] / 2}] offset lines, expected 1"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "comparator_offset: $log has an offset that is not a number: $value"
        }
        dict set offsets [scan $sample %d] $value
    }
    if {[dict size $offsets] != $count} {
        error "comparator_offset: found [dict size $offsets] samples in $folder, expected $count"
    }
    set list {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $offsets $sample]} {
            error "comparator_offset: sample $sample is missing from $folder"
        }
        lappend list [dict get $offsets $sample]
    }
    return $list
}

# Mean, sample sigma and the offset of largest magnitude
proc comparator_offset::summary {offsets} {
    set count [llength $offsets]
    if {$count < 2} {
        error "comparator_offset: a sigma needs at least two samples, got $count"
    }
    set sum 0.0
    set worst 0.0
    foreach offset $offsets {
        set sum [expr {$sum + $offset}]
        if {abs($offset) > abs($worst)} {set worst $offset}
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach offset $offsets {
        set squares [expr {$squares + ($offset - $mean) ** 2}]
    }
    return [dict create count $count mean_mv $mean sigma_mv [expr {sqrt($squares / ($count - 1))}] worst_mv $worst]
}

# Print the statistics of a mismatch run
# Called as: comparator_offset_figures.tcl --summary FOLDER COUNT
proc comparator_offset::print_summary {folder count} {
    set failed [catch {
        puts "reading $count samples from $folder"
        set offsets [read_samples $folder $count]
        set sample 0
        foreach offset $offsets {
            puts [format "sample %d: offset_mv = %.3f" [incr sample] $offset]
        }
        dict for {name value} [summary $offsets] {
            waveform::report $name $value
        }
    } message]
    if {$failed} {
        puts stderr $message
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && [lindex $::argv 0] eq "--summary"} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: comparator_offset_figures.tcl --summary FOLDER COUNT"
        exit 1
    }
    comparator_offset::print_summary [lindex $::argv 1] [lindex $::argv 2]
} elseif {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waveform::post comparator_offset comparator_offset::figures
}
