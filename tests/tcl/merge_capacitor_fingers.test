# Tests of the merge of MOS capacitor fingers in an extracted netlist

source [file join [file dirname [file normalize [info script]]] .. .. scripts merge_capacitor_fingers.tcl]

# A netlist in Magic's form: three capacitor fingers, one with its junctions, a MIM unit, a switch
# with its drain and source on other nets, and two parasitic capacitors, one on a continuation line
set netlist [join {
    "* block, extracted by Magic"
    ".subckt block VDD GND IN OUT REF"
    "X0 GND REF GND GND sky130_fd_pr__nfet_01v8_lvt ad=12 pd=80 as=2.4k ps=16k w=87.5 l=5"
    "X1 GND REF GND GND sky130_fd_pr__nfet_01v8_lvt ad=12 pd=80 as=0 ps=0 w=87.5 l=5"
    "X2 REF GND sky130_fd_pr__cap_mim_m3_1 l=28.65 w=30"
    "X3 OUT IN GND GND sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15"
    "X4 GND REF GND GND sky130_fd_pr__nfet_01v8_lvt ad=24 pd=160 as=0 ps=0 w=87.5 l=5"
    "Cw0 IN GND 6.2e-16"
    "Cw1 OUT"
    "+ REF 1.1e-18"
    ".ends block"
} \n]

proc device_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^X}]
}

test merge-1 {three fingers become one device with their count} -body {
    set result [merge::merge_text $::netlist]
    list [dict get $result merged] [dict get $result groups] [llength [device_lines [dict get $result text]]]
} -result {3 1 3}

test merge-2 {the merged device keeps its nets, size and mean junctions} -body {
    set text [dict get [merge::merge_text $::netlist] text]
    lindex [device_lines $text] 0
} -result {X0 GND REF GND GND sky130_fd_pr__nfet_01v8_lvt ad=16 pd=106.667 as=800 ps=5333.33 w=87.5 l=5 m=3 mult=3}

test merge-3 {a switch and a MIM unit are copied unchanged} -body {
    set text [dict get [merge::merge_text $::netlist] text]
    lrange [device_lines $text] 1 end
} -result {{X2 REF GND sky130_fd_pr__cap_mim_m3_1 l=28.65 w=30} {X3 OUT IN GND GND sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15}}

test merge-4 {parasitic capacitors stay, with continuation lines joined} -body {
    set text [dict get [merge::merge_text $::netlist] text]
    lsearch -all -inline -regexp [split $text \n] {^Cw}
} -result {{Cw0 IN GND 6.2e-16} {Cw1 OUT  REF 1.1e-18}}

test merge-5 {fingers of another length stay apart} -body {
    set other [string map {"X4 GND REF GND GND sky130_fd_pr__nfet_01v8_lvt ad=24 pd=160 as=0 ps=0 w=87.5 l=5" \
        "X4 GND REF GND GND sky130_fd_pr__nfet_01v8_lvt ad=24 pd=160 as=0 ps=0 w=87.5 l=4"} $::netlist]
    set result [merge::merge_text $other]
    list [dict get $result merged] [dict get $result groups]
} -result {2 1}

test merge-6 {a finger that already carries m adds its count} -body {
    set other [string map {"w=87.5 l=5\nX1" "w=87.5 l=5 m=2\nX1"} $::netlist]
    lindex [device_lines [dict get [merge::merge_text $other] text]] 0
} -match glob -result {* m=4 mult=4}

test merge-7 {a number it cannot read is an error} -body {
    merge::number 1.5x
} -returnCodes error -result {merge: cannot read the number '1.5x'}

test merge-8 {scale suffixes} -body {
    lmap text {2.44289k 3meg 5u 1e-3} {format %.6g [merge::number $text]}
} -result {2442.89 3e+06 5e-06 0.001}

