# Waveform table helpers

namespace eval waveform {}

# Read a wrdata table with a header of vector names
# ngspice writes the header when wr_vecnames is set and one time column when wr_singlescale is set.
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform: $path has fewer than two data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "waveform: $path has no header of vector names"
    }
    set columns [dict create]
    foreach name $names {dict set columns $name {}}

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "waveform: $path line $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![regexp $number $field]} {
                error "waveform: $path line $row has a field that is not a number: $field"
            }
            dict lappend columns $name $field
        }
    }

    # Check that time rises
    set previous -Inf
    foreach time [dict get $columns [lindex $names 0]] {
        if {$time < $previous} {
            error "waveform: $path time falls at $time"
        }
        set previous $time
    }
    return $columns
}

# Fetch a column by name, or fail
proc waveform::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Read key = value lines
proc waveform::read_meta {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set meta [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value] || ![string is double -strict $value]} {
            error "waveform: $path has a line that is not 'key = number': $line"
        }
        dict set meta $key $value
    }
    return $meta
}

proc waveform::meta {meta key} {
    if {![dict exists $meta $key]} {
        error "waveform: meta has no $key"
    }
    return [dict get $meta $key]
}

# Linear interpolation at one time
proc waveform::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "waveform: time $time lies outside [lindex $times 0] to [lindex $times end]"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {return $v1}
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Samples inside a window, with both ends interpolated
proc waveform::window {times values from to} {
    if {$to <= $from} {
        error "waveform: empty window $from to $to"
    }
    set windowTimes [list $from]
    set windowValues [list [value_at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend windowTimes $time
            lappend windowValues $value
        }
    }
    lappend windowTimes $to
    lappend windowValues [value_at $times $values $to]
    return [list $windowTimes $windowValues]
}

proc waveform::peak_to_peak {times values from to} {
    lassign [window $times $values $from $to] windowTimes windowValues
    set sorted [lsort -real $windowValues]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Largest rise above an earlier low inside a window
proc waveform::largest_rise {times values from to} {
    lassign [window $times $values $from $to] windowTimes windowValues
    set low [lindex $windowValues 0]
    set rise 0.0
    foreach value $windowValues {
        set low [expr {min($low, $value)}]
        set rise [expr {max($rise, $value - $low)}]
    }
    return $rise
}

proc waveform::minimum {times values from to} {
    lassign [window $times $values $from $to] windowTimes windowValues
    return [lindex [lsort -real $windowValues] 0]
}

proc waveform::maximum {times values from to} {
    lassign [window $times $values $from $to] windowTimes windowValues
    return [lindex [lsort -real $windowValues] end]
}

# Time-weighted mean by the trapezoid rule
proc waveform::mean {times values from to} {
    lassign [window $times $values $from $to] windowTimes windowValues
    set area 0.0
    foreach t0 [lrange $windowTimes 0 end-1] t1 [lrange $windowTimes 1 end] \
            v0 [lrange $windowValues 0 end-1] v1 [lrange $windowValues 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Change of a running integral across a window
proc waveform::increase {times values from to} {
    return [expr {[value_at $times $values $to] - [value_at $times $values $from]}]
}

# Binary code from bit voltages, MSB first
proc waveform::code_at_sample {bitColumns index threshold} {
    set code 0
    foreach bit $bitColumns {
        set code [expr {2 * $code + ([lindex $bit $index] > $threshold)}]
    }
    return $code
}

# Time of the last change of a bussed code after a given time
# Returns the start time when the code never changes.
proc waveform::last_change {times bitColumns threshold from} {
    set last $from
    set previous ""
    set index 0
    foreach time $times {
        if {$time >= $from} {
            set code [code_at_sample $bitColumns $index $threshold]
            if {$previous ne "" && $code != $previous} {
                set last $time
            }
            set previous $code
        }
        incr index
    }
    if {$previous eq ""} {
        error "waveform: no samples after $from"
    }
    return $last
}

# Print one figure the way signoff reads it
proc waveform::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Compute and print a bench's figures from its run folder
# Reads STEM.dat and STEM.meta from $SIGNOFF_DIR, and exits 1 on any error so that signoff sees the failure.
proc waveform::post {stem figures} {
    set failed [catch {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "$stem: SIGNOFF_DIR is not set"
        }
        set directory $::env(SIGNOFF_DIR)
        puts "reading [file join $directory $stem.dat]"
        set table [read_table [file join $directory $stem.dat]]
        set meta [read_meta [file join $directory $stem.meta]]
        dict for {name value} [{*}$figures $table $meta] {
            report $name $value
        }
    } message]
    if {$failed} {
        puts stderr $message
        exit 1
    }
}
