# Tcl test runner

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join $here .. .. build tests tcl] -singleproc 1 \
    -verbose {start pass error}
file mkdir [configure -tmpdir]

# Read the listed misses
# A case named in known_misses still runs and is printed, but its failure does not fail the run.
set misses {}
set missFile [file join $here known_misses]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

# Collect failures by name
set failed {}
rename ::test {}
proc ::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {lappend ::failed $name}
}

# Run each test file
set total 0
set passes 0
foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    source $file
    incr total $::tcltest::numTests(Total)
    incr passes $::tcltest::numTests(Passed)
    foreach key {Total Passed Skipped Failed} {set ::tcltest::numTests($key) 0}
}

# Sort failures into misses and real failures
set real {}
foreach name $failed {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend real $name
    }
}
foreach name $real {puts "FAILED: $name"}
puts "[expr {$passes}] passed, [llength $failed] failed"
exit [expr {[llength $real] > 0}]
