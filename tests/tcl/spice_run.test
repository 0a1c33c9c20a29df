# Command bench deck tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts spice_run.tcl]

set cases [file join [file dirname [file normalize [info script]]] .. cases spice_run]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_small {overrides} {
    set path [file join [::tcltest::temporaryDirectory] small.sp]
    spice_run::deck [file join $::cases benches small.sp] $path {/run/header.spice /run/cells.spice} \
        $overrides /project {leaf}
    return [read_file $path]
}

test deck-title-first {the title stays the first line, ahead of the run's includes} {
    lrange [split [write_small {}] \n] 0 2
} {{small test bench} {.include /run/header.spice} {.include /run/cells.spice}}

test deck-leaf-dropped {a leaf cell comes from the run's netlist, not from the bench's include} {
    regexp {leaf\.sp} [write_small {}]
} 0

test deck-top-inlined {a top level is copied in without its own includes} {
    set text [write_small {}]
    list [regexp {\.subckt top a b} $text] [regexp {\.include leaf\.sp} $text]
} {1 0}

test deck-parameters {each override replaces its own value and no other} {
    set text [write_small {iload 300u code 12}]
    list [regexp {\.param vref=0\.5 iload=300u\n} $text] [regexp {\.param code=12 range=\{vref} $text]
} {1 1}

test deck-root {the project root replaces $ROOT} {
    regexp {simulation="/project/build/cosim/logic\.so"} [write_small {}]
} 1

test deck-unknown-parameter {an override that the bench does not set is refused} -body {
    write_small {vdd 1.8}
} -returnCodes error -match glob -result {*does not set vdd*}

test deck-repeated-parameter {an override set on two lines is refused} -body {
    spice_run::deck [file join $::cases benches repeated.sp] [file join [::tcltest::temporaryDirectory] repeated.sp] \
        {} {vref 0.7} /project {}
} -returnCodes error -match glob -result {*exactly one .param line*}

test kit-cells-copied {a kit cell is copied whole, and only it} {
    set path [file join [::tcltest::temporaryDirectory] kit.spice]
    spice_run::kit_cells {sky130_fd_sc_hd__buf_1} $path
    set text [read_file $path]
    list [regexp -all {\.subckt} $text] [regexp {^\.subckt sky130_fd_sc_hd__buf_1 } $text] [string match *.ends [string trim $text]]
} {1 1 1}

test kit-cells-missing {a cell that the library lacks is refused} -body {
    spice_run::kit_cells {sky130_fd_sc_hd__nocell_1} [file join [::tcltest::temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {*no subcircuit sky130_fd_sc_hd__nocell_1*}
