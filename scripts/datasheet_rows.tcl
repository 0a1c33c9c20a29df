# Datasheet rows from a sign-off run

package require csv

namespace eval datasheet_rows {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable typical tt_27C_1v80
}

proc datasheet_rows::read_text {path} {
    if {![file readable $path]} {
        error "datasheet_rows: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the [[spec]] tables of a configuration or limits file
# Only the keys that the datasheet prints are kept, and each must be a plain string or number.
proc datasheet_rows::spec_rows {path} {
    set rows {}
    set row ""
    set inSpec 0
    set lineNumber 0
    foreach line [split [read_text $path] \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inSpec} {lappend rows $row}
            set inSpec [expr {$line eq {[[spec]]}}]
            set row [dict create]
            continue
        }
        if {!$inSpec} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "datasheet_rows: $path line $lineNumber is not 'key = value': $line"
        }
        if {$key ni {name about figure min max unit stretch}} continue
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value] && $value ni {true false}} {
            error "datasheet_rows: $path line $lineNumber has a value the datasheet cannot read: $value"
        }
        dict set row $key $value
    }
    if {$inSpec} {lappend rows $row}
    foreach row $rows {
        foreach key {name about figure} {
            if {![dict exists $row $key]} {
                error "datasheet_rows: a row of $path has no $key"
            }
        }
    }
    return $rows
}

# Read values.csv into a dictionary of row name to a list of {where value netlist}
# A field in double quotes may hold commas, as a point with several settings does.
proc datasheet_rows::values {path} {
    variable number
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet_rows: $path does not start with the header of values.csv"
    }
    set values [dict create]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [::csv::split $line]
        if {[llength $fields] != 5 || ![regexp $number [lindex $fields 2]]} {
            error "datasheet_rows: $path line $lineNumber is not a row of values: $line"
        }
        lassign $fields name where value unit netlist
        dict lappend values $name [list $where $value $netlist]
    }
    return $values
}

# Least, typical and greatest of one row
# The typical figure is the worst of the typical corner's points, so that a row judged at several
# points shows its worst there.
proc datasheet_rows::spread {points limitIsMax} {
    variable typical
    set least ""
    set greatest ""
    set typicalValue ""
    foreach point $points {
        lassign $point where value
        if {$least eq "" || $value < $least} {set least $value}
        if {$greatest eq "" || $value > $greatest} {set greatest $value}
        if {[lindex $where 0] eq $typical} {
            if {$typicalValue eq "" || ($limitIsMax ? $value > $typicalValue : $value < $typicalValue)} {
                set typicalValue $value
            }
        }
    }
    return [list $least $typicalValue $greatest]
}

proc datasheet_rows::figure {value} {
    if {$value eq ""} {return ""}
    if {abs($value) >= 100 || $value == round($value)} {return [format %.0f $value]}
    if {abs($value) >= 10} {return [format %.1f $value]}
    return [format %.2f $value]
}

# Where a row's figure comes from
# signoff's netlist column says schematic whenever any cell of a run is, so the source follows the
# blocks that each testbench simulates.
proc datasheet_rows::source {figure netlists} {
    switch -glob -- $figure {
        model.ripple_error_pct {return "model against transistors"}
        model.* {return "model"}
        logic.* {return "RTL in Icarus"}
        flow.* {return "routed logic"}
        decap.* {return "testbench load, transistors"}
        pulse.* - startup.* {return "extracted"}
        comparator.* - comparator_offset.* - noise.* {
            return "comparator extracted, phase generator and switch matrix schematic"
        }
        comparator_high.* - comparator_high_offset.* {
            return "high-range comparator, phase generator and switch matrix schematic, comparator extracted"
        }
    }
    if {[lsort -unique $netlists] eq "extracted"} {return "extracted"}
    return "transistors, comparator, delay generator and bias extracted"
}

# Write the datasheet's table of rows
proc datasheet_rows::table {specFiles valuesPath run} {
    set values [values $valuesPath]
    set lines [list \
        "| Row | Limit | Min | Typ | Max | Unit | Source |" \
        "|---|---|---|---|---|---|---|"]
    foreach specFile $specFiles {
        foreach row [spec_rows $specFile] {
            set name [dict get $row name]
            if {![dict exists $values $name]} {
                error "datasheet_rows: the run gave no value for $name"
            }
            set points [dict get $values $name]
            set limitIsMax [dict exists $row max]
            if {$limitIsMax} {
                set limit "at most [dict get $row max]"
            } elseif {[dict exists $row min]} {
                set limit "at least [dict get $row min]"
            } else {
                error "datasheet_rows: row $name has no limit"
            }
            if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
                append limit " (stretch)"
            }
            set netlists {}
            foreach point $points {lappend netlists [lindex $point 2]}
            lassign [spread $points $limitIsMax] least typicalValue greatest
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            lappend lines "| [dict get $row about] | $limit | [figure $least] | [figure $typicalValue] | [figure $greatest] | $unit | [source [dict get $row figure] $netlists] |"
        }
    }
    lappend lines "" "Every figure in this table comes from $run."
    return [join $lines \n]
}

# Replace the marked block of a document with the table
proc datasheet_rows::update {document table} {
    set text [read_text $document]
    set begin "<!-- rows: written by scripts/datasheet_rows.tcl -->"
    set end "<!-- end of rows -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "datasheet_rows: $document has no block for the rows"
    }
    set text [string replace $text [expr {$first + [string length $begin]}] [expr {$last - 1}] "\n$table\n"]
    set channel [open $document w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 4} {
        puts stderr "usage: tclsh scripts/datasheet_rows.tcl DOCUMENT VALUES_CSV RUN SPEC_FILE..."
        exit 2
    }
    lassign $::argv document valuesPath run
    if {[catch {
        datasheet_rows::update $document [datasheet_rows::table [lrange $::argv 3 end] $valuesPath $run]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "wrote the rows of $document"
}
