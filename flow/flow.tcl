# Calibration logic through OpenROAD

# Leave LVS of the logic out, because the flow's make lvs fails as installed
namespace eval flow {
    variable stages {synth floorplan place cts route finish drc}
    variable corners {slow fast}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "flow: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the worst slack of each corner and check from the per-corner report
# Every corner needs both checks and every section at least one group, so a corner that was never timed fails.
proc flow::corner_slacks {path corners} {
    variable number
    set slacks [dict create]
    set section ""
    set row 0
    foreach line [split [read_text $path] \n] {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            set section ""
            continue
        }
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            if {[dict exists $slacks $corner $check]} {
                error "flow: $path line $row repeats corner $corner $check"
            }
            set section [list $corner $check]
            dict set slacks $corner $check {}
            continue
        }
        if {$section eq ""} {
            error "flow: $path line $row lies outside a corner section: $line"
        }
        if {[regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 1]]} {
            error "flow: $path line $row is not 'group slack': $line"
        }
        dict set slacks {*}$section [concat [dict get $slacks {*}$section] [list [lindex $fields 1]]]
    }

    # Keep the worst group of each section
    set worst [dict create]
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "flow: $path has no $check slack for corner $corner"
            }
            set values [dict get $slacks $corner $check]
            if {[llength $values] == 0} {
                error "flow: $path has no path group under corner $corner $check"
            }
            dict set worst $corner $check [tcl::mathfunc::min {*}$values]
        }
    }
    return $worst
}

# Count the detailed router's violations from its report and its log
# The report is empty when the routing is clean, so the log's last count must agree with it.
proc flow::route_violations {report log} {
    set entries [regexp -all -line {^\s*violation type:} [read_text $report]]
    set counts [regexp -all -inline -line {Number of violations = (.*)$} [read_text $log]]
    if {[llength $counts] == 0} {
        error "flow: $log has no count of routing violations"
    }
    if {![regexp {^([0-9]+)\.?$} [string trim [lindex $counts end]] -> last]} {
        error "flow: $log ends with a routing violation count that is not a count: [lindex $counts end]"
    }
    if {$last != $entries} {
        error "flow: $log ends with $last routing violations, but $report lists $entries"
    }
    return $entries
}

# Count the antenna violations of the last check after routing
# A net can break the rule at several pins, so the pins are counted.
proc flow::antenna_violations {log} {
    set text [read_text $log]
    set nets [regexp -all -inline -line {Found (\S+) net violations} $text]
    set pins [regexp -all -inline -line {Found (\S+) pin violations} $text]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "flow: $log has no antenna check"
    }
    set netCount [lindex $nets end]
    set pinCount [lindex $pins end]
    foreach count [list $netCount $pinCount] {
        if {![regexp {^[0-9]+$} $count]} {
            error "flow: $log has an antenna violation count that is not a count: $count"
        }
    }
    if {$pinCount < $netCount} {
        error "flow: $log has $netCount violating nets but only $pinCount violating pins"
    }
    return $pinCount
}

# Count the items of the KLayout DRC database
proc flow::drc_items {path} {
    set text [read_text $path]
    if {![regexp {<report-database>} $text] || ![regexp {<items>.*</items>|<items/>} $text]} {
        error "flow: $path is not a KLayout report database with an item list"
    }
    return [regexp -all {<item>} $text]
}

# Gather the figures of a finished run
proc flow::figures {reports logs} {
    variable corners
    set slacks [corner_slacks [file join $reports 6_corner_slack.rpt] $corners]
    set setup {}
    set hold {}
    dict for {corner checks} $slacks {
        lappend setup [dict get $checks setup]
        lappend hold [dict get $checks hold]
    }
    set route [route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
    set antenna [antenna_violations [file join $logs 5_2_route.log]]
    set drc [drc_items [file join $reports 6_drc.lyrdb]]
    return [dict create \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold] \
        violations [expr {$route + $antenna + $drc}] \
        corners $slacks route $route antenna $antenna drc $drc]
}

# Run every stage of the stock flow into build/flow
proc flow::run {root} {
    variable stages
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "flow: $name is not set"
        }
    }
    set work [file join $root build flow]
    set log [file join $work make.log]
    file delete -force $work
    file mkdir $work
    set arguments [list -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

    # Start make in the work folder, so nothing the tools drop lands in the kit
    set here [pwd]
    cd $work
    try {
        foreach stage $stages {
            puts "flow: $stage"
            flush stdout
            set start [clock milliseconds]
            if {[catch {exec make {*}$arguments $stage >>& $log} message]} {
                puts [tail $log 30]
                error "flow: the stage $stage failed (see build/flow/make.log)"
            }
            puts [format "flow: %s took %.0f s" $stage [expr {([clock milliseconds] - $start) / 1000.0}]]
        }
    } finally {
        cd $here
    }

    set base [file join sky130hd pulse_calibration base]
    return [list [file join $work reports $base] [file join $work logs $base]]
}

proc flow::tail {path count} {
    if {![file readable $path]} {return ""}
    return [join [lrange [split [string trimright [read_text $path]] \n] end-[expr {$count - 1}] end] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        lassign [flow::run $root] reports logs
        set figures [flow::figures $reports $logs]
    } message]} {
        puts stderr $message
        exit 1
    }

    # Report the corners apart, then the figures
    dict for {corner checks} [dict get $figures corners] {
        puts [format "flow: %s corner, worst setup slack %.4f ns, worst hold slack %.4f ns" \
            $corner [dict get $checks setup] [dict get $checks hold]]
    }
    puts [format "flow: %d routing violations, %d antenna violations, %d KLayout DRC items" \
        [dict get $figures route] [dict get $figures antenna] [dict get $figures drc]]
    puts "flow: LVS of the logic is left out, because the flow's make lvs fails as installed"
    puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures hold_slack_ns]]
    puts "violations = [dict get $figures violations]"
}
