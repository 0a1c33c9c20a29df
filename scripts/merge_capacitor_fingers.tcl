# Merge the fingers of each MOS capacitor in an extracted netlist
#
#     tclsh scripts/merge_capacitor_fingers.tcl IN OUT
#
# Magic gives every gate stripe of a drawn MOS capacitor as its own device, so the comparator's hold
# capacitor comes out as 80 transistors, each a full BSIM4 evaluation at every time point. A MOS
# capacitor's drain, source and body are one net, so its fingers of equal gate net, model, width and
# length are parallel devices with the same bias, and one device with m equal to their count carries
# the same charge at every voltage. The script writes that device in place of the first finger, with
# the fingers' mean junction areas and perimeters, whose junctions lie between one net and itself.
# The input pair's dummies, whose four terminals are all VDDC, are merged by the same rule.
# Every other line, the parasitic capacitors included, is copied unchanged. The merged netlist is
# generated at build time and never committed.

namespace eval merge {}

# Value of a SPICE number with its scale suffix
proc merge::number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "merge: cannot read the number '$text'"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $suffix]
    return [expr {$mantissa * $scale}]
}

# Join continuation lines, so that each device is one line
proc merge::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            if {[llength $lines] == 0} {
                error "merge: a continuation line opens the netlist"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A transistor line as a dict, or {} for any other line
# Only kit transistors (a model name with fet in it) with four terminals are read.
proc merge::transistor {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match {[Xx]*} [lindex $words 0]]} {
        return {}
    }
    set model [lindex $words 5]
    if {![string match *fet* $model] || [string first = $model] >= 0} {
        return {}
    }
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "merge: cannot read '$word' in: $line"
        }
        dict set params [string tolower $key] $value
    }
    return [dict create name [lindex $words 0] terminals [lrange $words 1 4] model $model params $params]
}

# The merged netlist as text
# A group is merged only where it has more than one finger.
proc merge::merge_text {text} {
    set lines [logical_lines $text]
    set groups [dict create]
    set order {}
    set index 0
    foreach line $lines {
        set device [transistor $line]
        if {$device ne {}} {
            lassign [dict get $device terminals] drain gate source body
            set params [dict get $device params]
            if {$drain eq $source && $source eq $body && [dict exists $params w] && [dict exists $params l]} {
                set key [list $gate $drain [dict get $device model] \
                    [number [dict get $params w]] [number [dict get $params l]]]
                dict lappend groups $key [list $index $device]
            }
        }
        incr index
    }

    set replace [dict create]
    set drop [dict create]
    set merged 0
    dict for {key members} $groups {
        if {[llength $members] < 2} {
            continue
        }
        set count 0.0
        set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach member $members {
            set params [dict get [lindex $member 1] params]
            set m [expr {[dict exists $params m] ? [number [dict get $params m]] : 1.0}]
            set count [expr {$count + $m}]
            foreach name {ad as pd ps} {
                if {[dict exists $params $name]} {
                    dict set sums $name [expr {[dict get $sums $name] + $m * [number [dict get $params $name]]}]
                }
            }
        }
        if {$count != round($count)} {
            error "merge: the fingers of [lindex $key 0] add up to a count of $count"
        }
        set count [expr {int(round($count))}]
        lassign [lindex $members 0] first device
        lassign [dict get $device terminals] drain gate source body
        set params [dict get $device params]
        set line [list [dict get $device name] $drain $gate $source $body [dict get $device model]]
        foreach name {ad pd as ps} {
            lappend line "$name=[format %.6g [expr {[dict get $sums $name] / $count}]]"
        }
        lappend line "w=[dict get $params w]" "l=[dict get $params l]" "m=$count" "mult=$count"
        dict set replace $first [join $line " "]
        foreach member [lrange $members 1 end] {
            dict set drop [lindex $member 0] 1
        }
        incr merged [llength $members]
    }

    set out {}
    set index 0
    foreach line $lines {
        if {[dict exists $replace $index]} {
            lappend out [dict get $replace $index]
        } elseif {![dict exists $drop $index]} {
            lappend out $line
        }
        incr index
    }
    return [dict create text [join $out \n] merged $merged groups [dict size $replace]]
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh scripts/merge_capacitor_fingers.tcl IN OUT"
        exit 2
    }
    lassign $arguments in out
    set failed [catch {
        set handle [open $in]
        set text [read $handle]
        close $handle
        set result [merge_text $text]
        if {[dict get $result groups] == 0} {
            error "merge: $in holds no MOS capacitor with more than one finger"
        }
        set handle [open $out w]
        puts $handle "* generated by scripts/merge_capacitor_fingers.tcl from $in: [dict get $result merged]\
            capacitor fingers merged into [dict get $result groups] devices"
        puts -nonewline $handle [dict get $result text]
        close $handle
        puts "merge: [dict get $result merged] fingers into [dict get $result groups] devices, wrote $out"
    } message]
    if {$failed} {
        puts stderr $message
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    merge::main $::argv
}
