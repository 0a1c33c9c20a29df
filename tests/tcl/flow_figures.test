# Flow figure tests

source [file join [file dirname [file normalize [info script]]] .. .. flow flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] .. cases]

# Write a KLayout report database with a given number of DRC items
# A cut database stops inside its item list, as a run killed while writing would leave it.
proc drc_database {name count {cut 0}} {
    set lines [list {<?xml version="1.0" encoding="utf-8"?>} <report-database> \
        { <description>SKY130 DRC runset</description>} { <top-cell>pulse_calibration</top-cell>} \
        { <categories>} {  <category>} {   <name>m1.2</name>} {  </category>} { </categories>} \
        { <cells>} {  <cell>} {   <name>pulse_calibration</name>} {  </cell>} { </cells>}]
    if {$count == 0 && !$cut} {
        lappend lines { <items/>}
    } else {
        lappend lines { <items>}
        for {set item 0} {$item < $count} {incr item} {
            lappend lines {  <item>} {   <category>'m1.2'</category>} {   <cell>pulse_calibration</cell>} \
                "   <values><value>edge-pair: ($item.0,1.0;$item.14,1.0)/($item.14,1.2;$item.0,1.2)</value></values>" \
                {  </item>}
        }
        if {!$cut} {lappend lines { </items>}}
    }
    if {!$cut} {lappend lines </report-database>}
    set path [file join [tcltest::temporaryDirectory] $name.lyrdb]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Assemble a finished run from case files under the names that the flow writes
proc flow_run {name slack drcReport routeLog lyrdb} {
    set reports [tcltest::makeDirectory flow_$name/reports]
    set logs [tcltest::makeDirectory flow_$name/logs]
    file copy -force [file join $::cases $slack] [file join $reports 6_corner_slack.rpt]
    file copy -force [file join $::cases $drcReport] [file join $reports 5_route_drc.rpt]
    file copy -force [file join $::cases $routeLog] [file join $logs 5_2_route.log]
    file copy -force $lyrdb [file join $reports 6_drc.lyrdb]
    return [list $reports $logs]
}

# Read the worst group of each corner and check
test flow-corner-slack {each corner keeps its worst group} {
    set slacks [flow::corner_slacks [file join $cases flow_corner_slack.rpt] {slow fast}]
    list [dict get $slacks slow setup] [dict get $slacks slow hold] \
        [dict get $slacks fast setup] [dict get $slacks fast hold]
} {11.1696 0.8310 13.8484 0.2090}

test flow-corner-slack-order {the worst group counts when it comes first} {
    set slacks [flow::corner_slacks [file join $cases flow_corner_slack_swapped.rpt] {slow fast}]
    list [dict get $slacks slow setup] [dict get $slacks fast hold]
} {13.8484 0.8310}

# Pick the worst corner, with the slow corner worst in one case and the fast in the other
test flow-worst-fast-hold {setup is worst at slow and hold at fast} {
    lassign [flow_run plain flow_corner_slack.rpt flow_route_drc_clean.rpt flow_route_clean.log [drc_database clean 0]] reports logs
    set figures [flow::figures $reports $logs]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} {11.1696 0.2090}

test flow-worst-slow-hold {a negative hold slack at slow and the worst setup at fast are kept} {
    lassign [flow_run swapped flow_corner_slack_swapped.rpt flow_route_drc_clean.rpt flow_route_clean.log [drc_database clean 0]] reports logs
    set figures [flow::figures $reports $logs]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} {6.5000 -0.0420}

# Count violations
test flow-clean-route {a clean run counts no violation} {
    lassign [flow_run clean flow_corner_slack.rpt flow_route_drc_clean.rpt flow_route_clean.log [drc_database clean 0]] reports logs
    dict get [flow::figures $reports $logs] violations
} 0

test flow-route-count {the router's last count is taken, not its first} {
    flow::route_violations [file join $cases flow_route_drc_two.rpt] [file join $cases flow_route_dirty.log]
} 2

test flow-antenna-count {the last antenna check is taken, by its pins} {
    flow::antenna_violations [file join $cases flow_route_dirty.log]
} 3

test flow-drc-count {each item of the DRC database counts once} {
    flow::drc_items [drc_database two 2]
} 2

test flow-violation-sum {routing, antenna and DRC violations add up} {
    lassign [flow_run dirty flow_corner_slack.rpt flow_route_drc_two.rpt flow_route_dirty.log [drc_database two 2]] reports logs
    set figures [flow::figures $reports $logs]
    list [dict get $figures route] [dict get $figures antenna] [dict get $figures drc] [dict get $figures violations]
} {2 3 2 7}

# Refuse what cannot be read
test flow-slack-garbled {a slack with a unit glued on fails} -body {
    flow::corner_slacks [file join $cases flow_corner_slack_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {*not 'group slack'*}

test flow-slack-one-corner {a report without the fast corner fails} -body {
    flow::corner_slacks [file join $cases flow_corner_slack_one_corner.rpt] {slow fast}
} -returnCodes error -match glob -result {*no setup slack for corner fast*}

test flow-slack-no-paths {a corner that found no paths fails} -body {
    flow::corner_slacks [file join $cases flow_corner_slack_no_paths.rpt] {slow fast}
} -returnCodes error -match glob -result {*not 'group slack'*}

test flow-slack-missing {a missing slack report fails} -body {
    flow::corner_slacks [file join $cases flow_no_such_slack.rpt] {slow fast}
} -returnCodes error -match glob -result {*cannot read*}

test flow-route-mismatch {a log with violations beside an empty report fails} -body {
    flow::route_violations [file join $cases flow_route_drc_clean.rpt] [file join $cases flow_route_dirty.log]
} -returnCodes error -match glob -result {*ends with 2 routing violations, but*lists 0*}

test flow-route-garbled {a count that is not a number fails} -body {
    flow::route_violations [file join $cases flow_route_drc_clean.rpt] [file join $cases flow_route_garbled.log]
} -returnCodes error -match glob -result {*not a count*}

test flow-route-cut-short {a log that stops before the first count fails} -body {
    flow::route_violations [file join $cases flow_route_drc_clean.rpt] [file join $cases flow_route_cut_short.log]
} -returnCodes error -match glob -result {*no count of routing violations*}

test flow-antenna-missing {a log without an antenna check fails} -body {
    flow::antenna_violations [file join $cases flow_route_cut_short.log]
} -returnCodes error -match glob -result {*no antenna check*}

test flow-route-report-missing {a missing router report fails} -body {
    flow::route_violations [file join $cases flow_no_such_drc.rpt] [file join $cases flow_route_clean.log]
} -returnCodes error -match glob -result {*cannot read*}

test flow-drc-truncated {a DRC database cut short fails} -body {
    flow::drc_items [drc_database cut 1 1]
} -returnCodes error -match glob -result {*not a KLayout report database*}

test flow-figures-no-drc {a run without its DRC database fails} -body {
    lassign [flow_run nodrc flow_corner_slack.rpt flow_route_drc_clean.rpt flow_route_clean.log [drc_database clean 0]] reports logs
    file delete [file join $reports 6_drc.lyrdb]
    flow::figures $reports $logs
} -returnCodes error -match glob -result {*cannot read*6_drc.lyrdb*}

test flow-main-no-flow-home {the script fails before it starts without FLOW_HOME} -body {
    set saved [array get ::env FLOW_HOME]
    unset -nocomplain ::env(FLOW_HOME)
    try {
        exec tclsh [file join [file dirname [info script]] .. .. flow flow.tcl] << "" 2>@1
    } finally {array set ::env $saved}
} -returnCodes error -match glob -result {*FLOW_HOME is not set*}
