# Bias layout

load bias

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}

# Generate the device cells
set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 2 nf 1 m 1 guard 0 topc 1 botc 0]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 60 nx 5 m 1 guard 1 viagb 100 viagt 100]

# Place the resistor on its side
# The five segments run along x at a 0.83 um pitch. From the bottom they are a dummy, R2 to GND,
# R1 to R2, REF to R1 and a dummy, with REF at the left end. The cell is symmetric, so either turn
# gives the same shapes. Its guard ring is the substrate tap to GND.
box values 0 0 0 0
getcell $resistor 90 child 0 0
identify RES
set segment {-1.66 -0.83 0 0.83 1.66}

# Tie the dummy segments to GND at both ends
foreach index {0 4} {
    set y [lindex $segment $index]
    rect metal1 -32.6 [expr {$y - 0.125}] -32.0 [expr {$y + 0.125}]
    rect metal1 32.0 [expr {$y - 0.125}] 32.6 [expr {$y + 0.125}]
}

# Join the three active segments in series
rect metal1 30.6 -0.125 31.0 0.955
rect metal1 -31.0 -0.955 -30.6 0.125
rect metal1 32.0 -0.955 32.6 -0.705

# Place the mirror row above the resistor
# D O O D between dummy ends, all in one n-well
set row {-28.0 -24.6 -21.2 -17.8 -14.4 -11.0}
set role {dummy diode out out diode dummy}
set yc 7.1
set left [lindex $row 0]
set right [lindex $row end]
foreach x $row index {0 1 2 3 4 5} {
    place $pmos M$index $x $yc
}
rect nwell [expr {$left - 1.8}] [expr {$yc - 2.9}] [expr {$right + 1.8}] [expr {$yc + 1.4}]

# Draw the n-well tap under the supply rail
rect nsubdiff [expr {$left - 1.2}] [expr {$yc - 2.55}] [expr {$right + 1.2}] [expr {$yc - 2.05}]
rect nsubdiffcont [expr {$left - 1.0}] [expr {$yc - 2.385}] [expr {$right + 1.0}] [expr {$yc - 2.215}]
rect locali [expr {$left - 1.08}] [expr {$yc - 2.385}] [expr {$right + 1.08}] [expr {$yc - 2.215}]
rect viali [expr {$left - 1.0}] [expr {$yc - 2.385}] [expr {$right + 1.0}] [expr {$yc - 2.215}]
rect metal1 [expr {$left - 1.6}] [expr {$yc - 2.6}] [expr {$right + 1.6}] [expr {$yc - 2.0}]

# Bring every source down to VDDC
foreach x $row {
    rect metal1 [expr {$x - 1.26}] [expr {$yc - 2.0}] [expr {$x - 1.03}] [expr {$yc - 1.18}]
}

# Tie the dummies to VDDC on every terminal
foreach x [list $left $right] {
    rect metal1 [expr {$x - 1.26}] [expr {$yc - 1.18}] [expr {$x + 1.26}] [expr {$yc + 1.255}]
}

# Join the active gates on REF
rect metal1 [expr {[lindex $row 1] - 0.98}] [expr {$yc + 1.55}] [expr {[lindex $row 4] + 0.98}] [expr {$yc + 1.95}]
foreach index {1 2 3 4} {
    set x [lindex $row $index]
    rect metal1 [expr {$x - 0.3}] [expr {$yc + 1.2}] [expr {$x + 0.3}] [expr {$yc + 1.6}]
}

# Route the diode drains on REF and the output drains on IBIAS
foreach x $row r $role {
    switch $r {
        diode {via [expr {$x + 1.145}] [expr {$yc + 0.2}]}
        out {via [expr {$x + 1.145}] [expr {$yc - 0.7}]}
    }
}
rect metal2 -31.56 $yc [expr {[lindex $row 4] + 1.305}] [expr {$yc + 0.4}]
rect metal2 [expr {[lindex $row 2] + 0.985}] [expr {$yc - 0.9}] [expr {$right + 2.6}] [expr {$yc - 0.5}]

# Join REF to the gate bar and to the end of the REF segment
via [lindex $row 1] [expr {$yc + 1.75}]
rect metal2 [expr {[lindex $row 1] - 0.16}] $yc [expr {[lindex $row 1] + 0.16}] [expr {$yc + 1.91}]
via -31.4 0.83
rect metal2 -31.56 0.67 -31.24 [expr {$yc + 0.4}]

# Label the ports
pin VDDC metal1 [expr {$left - 1.6}] [expr {$yc - 2.6}] [expr {$left - 0.8}] [expr {$yc - 2.0}]
pin GND metal1 -32.76 -2.3 -32.53 2.3
pin IBIAS metal2 [expr {$right + 2.0}] [expr {$yc - 0.9}] [expr {$right + 2.6}] [expr {$yc - 0.5}]

# Write the layout
select top cell
gds write bias
quit -noprompt
