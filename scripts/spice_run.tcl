# Plain ngspice runs inside a command bench

namespace eval spice_run {
    variable cellLibrary [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# Copy the named kit cells out of the standard cell netlist
proc spice_run::kit_cells {names path} {
    variable cellLibrary
    if {![file readable $cellLibrary]} {
        error "spice_run: cannot read the standard cell netlist $cellLibrary"
    }
    set channel [open $cellLibrary]
    set text [read $channel]
    close $channel

    set out [open $path w]
    foreach name $names {
        set first [string first ".subckt $name " $text]
        set last [string first "\n.ends" $text $first]
        if {$first < 0 || $last < 0} {
            close $out
            error "spice_run: no subcircuit $name in $cellLibrary"
        }
        puts $out [string range $text $first [expr {$last + 5}]]
    }
    close $out
}

# Lines of a top level circuit without its includes of the leaf cells
proc spice_run::top_level {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    foreach line $lines {
        if {![regexp {^\.include\s} $line]} {lappend kept $line}
    }
    return $kept
}

# Write a deck from a bench with the run's header, cells and parameters
# The bench's own includes of the leaf cells are dropped, because the run's netlist already
# holds every one, extracted where it is drawn, and a top level is copied in without its
# includes. Each parameter named in overrides must be set by exactly one .param line.
proc spice_run::deck {bench path includes overrides root cells} {
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel

    set benchDir [file dirname [file normalize $bench]]
    set body {}
    set seen [dict create]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\.\./circuits/(\S+)\.sp} $line -> cell]} {
            if {$cell ni $cells} {
                lappend body {*}[top_level [file join $benchDir .. circuits $cell.sp]]
            }
            continue
        }
        if {[regexp {^\.include\s+(\S+)} $line -> included]} {
            set line ".include [file join $benchDir $included]"
        }
        if {[string match .param* $line]} {
            dict for {name value} $overrides {
                if {[regsub "(\\s)$name=\\S+" $line "\\1$name=$value" line]} {
                    dict incr seen $name
                }
            }
        }
        lappend body [string map [list {$ROOT} $root] $line]
    }
    dict for {name value} $overrides {
        if {![dict exists $seen $name] || [dict get $seen $name] != 1} {
            error "spice_run: $bench does not set $name on exactly one .param line"
        }
    }

    set out [open $path w]
    puts $out [lindex $lines 0]
    foreach include $includes {
        puts $out ".include $include"
    }
    puts $out [join $body \n]
    close $out
}

# Run one deck in its own folder and fail on any ngspice error
proc spice_run::run {folder deck} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "spice_run: ngspice failed on $deck: $message"
    }
    foreach pattern {{^Error} {^\s*Error:} {simulation\(s\) aborted} {doAnalyses: }} {
        if {[regexp -line -nocase $pattern $text match]} {
            error "spice_run: $deck: $match (see $log)"
        }
    }
    return $text
}

# Write the simulator's start-up file for a run folder
proc spice_run::init {folder root} {
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    puts $out "set ngbehavior=hsa"
    puts $out "setcs sourcepath = ( \$sourcepath '$root' )"
    close $out
}
