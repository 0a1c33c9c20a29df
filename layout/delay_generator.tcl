# Delay generator layout

drc off
load delay_generator
box 0 0 0 0

# Shared helpers
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Place one device from the kit's generator
# Every device has its own guard ring with metal on the top side, which becomes the row's rail.
# Face up puts the gate contact on top and aligns the ring's top at edge; face down puts it below
# and aligns the ring's bottom at edge. The ring centre lies on the generator's fixed box.
proc place {name kind w l left edge {face up}} {
    global device
    if {$face eq "up"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {botc 1 topc 0}
    }
    lassign [generate $name $kind $w $l $left $edge $face 1 $contacts 0] width height bottom

    # Record where the terminals are
    set p [string match pfet* $kind]
    set centre [expr {$left + $width / 2.0}]
    set top [expr {$bottom + $height}]
    if {$face eq "up"} {
        set gate [expr {$top - ($p ? 0.515 : 0.51)}]
        set diffTop [expr {$top - ($p ? 0.835 : 0.785)}]
        set diffBottom [expr {$diffTop - $w}]
    } else {
        set gate [expr {$bottom + 0.51}]
        set diffBottom [expr {$bottom + 0.785}]
        set diffTop [expr {$diffBottom + $w}]
    }
    set device($name) [dict create centre $centre half [expr {$width / 2.0}] \
        top $top bottom $bottom gate $gate diffTop $diffTop diffBottom $diffBottom \
        contact [expr {$l / 2.0 + 0.145}] face $face width $width]
    return [expr {$left + $width}]
}

# Reach a pin's track on a metal 2 stub, through a via with no pad
proc stub {channel net pin} {
    global spans
    lassign $pin x y
    set to [level $channel $net]
    wire $x $y $to 0.1
    via2 $x $to
    lappend spans($channel,$net) $x
}

# Where a track starts, for its port label
proc track_start {channel net} {
    global tracks spans
    return [list [expr {[lindex [lsort -real $spans($channel,$net)] 0] - 0.2}] $tracks($channel,$net)]
}

set pitch 0.8

# Mirror row: diode, coarse and fine legs interdigitated, a dummy at each end
# The two diode units flank the centre and the coarse legs sit in symmetric pairs, so every group
# shares the row's centroid.
set mirrorTop 0.0
set mirrorPattern {X F F C F F C F F C F D F D F C F F C F F C F F X}
set legNet {D IBIAS C TAIL F FINE}
set x 0.0
set index 0
foreach unit $mirrorPattern {
    set x [place mirror$index nfet_01v8 1 1 $x $mirrorTop]
    incr index
}
set mirrorRight $x

# Decoupling of the mirror gate, left of the ground spine
set spine -1.0
place decap1 nfet_01v8 10 10 -13.43 $mirrorTop
place decap0 nfet_01v8 10 10 -25.46 $mirrorTop

# Channel below the mirror row
set mirrorPads [expr {$mirrorTop - 2.26 - 0.3}]
set level [expr {$mirrorPads - 0.85}]
foreach net {IBIAS TAIL FINE} {
    track legs $net $level
    set level [expr {$level - $pitch}]
}

# Wire the mirror row
set index 0
set first {}
foreach unit $mirrorPattern {
    set name mirror$index
    tie $name left
    if {$unit eq "X"} {
        tie $name right
        tie_gate $name
    } else {
        if {$first eq {}} {
            set first $name
        }
        set last $name
        stub legs [dict get $legNet $unit] [sd_pin $name right $mirrorPads]
    }
    incr index
}
rect metal1 [expr {[geometry $first centre] - 0.48}] [expr {[geometry $first gate] - 0.115}] \
    [expr {[geometry $last centre] + 0.48}] [expr {[geometry $last gate] + 0.115}]

# Join the gate line to IBIAS between the two diode units
set x [expr {[geometry mirror11 centre] + [geometry mirror11 half]}]
via1 $x [geometry mirror11 gate]
stub legs IBIAS [list $x [geometry mirror11 gate]]

foreach name {decap0 decap1} {
    tie $name left
    tie $name right
    stub legs IBIAS [gate_pin $name]
}

# Ground rail of the mirror row and decoupling
rect metal1 [expr {[geometry decap0 centre] - [geometry decap0 half]}] [expr {$mirrorTop - 0.115}] \
    $mirrorRight [expr {$mirrorTop + 0.115}]

# Logic row: inverters, switches, threshold, buffer and NAND
# Devices keep 0.5 um between rings, because rings of unequal height do not abut cleanly. The
# threshold inverter and buffer sit at the middle with the bank switches either side, bit 0
# innermost, so that DET is shortest and each bank line grows with its weight.
set logic {
    XCODEN0 nfet_01v8 0.42 0.15 CODE_B0 CODE0 GND
    XCODEN1 nfet_01v8 0.42 0.15 CODE_B1 CODE1 GND
    XCODEN2 nfet_01v8 0.42 0.15 CODE_B2 CODE2 GND
    XCODEN3 nfet_01v8 0.42 0.15 CODE_B3 CODE3 GND
    XRANGEN nfet_01v8 0.42 0.15 RANGE_B RANGE GND
    XRANGESW nfet_01v8 2 0.15 FINE RANGE_B TAIL
    XNANDN1 nfet_01v8 1 0.15 OUT_N IN STACK
    XNANDN2 nfet_01v8 1 0.15 STACK DLY_N GND
    XDIS nfet_01v8 0.5 0.15 TAIL IN RAMP
    XSWN3 nfet_01v8 2.52 0.15 RAMP CODE3 BANK3
    XSWN2 nfet_01v8 1.26 0.15 RAMP CODE2 BANK2
    XSWN1 nfet_01v8 0.63 0.15 RAMP CODE1 BANK1
    XSWN0 nfet_01v8 0.42 0.15 RAMP CODE0 BANK0
    XBUFN nfet_01v8 0.5 0.15 DLY_N DET GND
    XTHN nfet_01v8 1 0.15 GND RAMP DET
    XTHP pfet_01v8 0.42 0.15 DET RAMP VDDC
    XBUFP pfet_01v8 1 0.15 VDDC DET DLY_N
    XSWP0 pfet_01v8 0.42 0.15 BANK0 CODE_B0 RAMP
    XSWP1 pfet_01v8 0.63 0.15 BANK1 CODE_B1 RAMP
    XSWP2 pfet_01v8 1.26 0.15 BANK2 CODE_B2 RAMP
    XSWP3 pfet_01v8 2.52 0.15 BANK3 CODE_B3 RAMP
    XPRE pfet_01v8 0.5 0.15 RAMP IN VDDC
    XNANDP2 pfet_01v8 1 0.15 VDDC DLY_N OUT_N
    XNANDP1 pfet_01v8 1 0.15 OUT_N IN VDDC
    XRANGEP pfet_01v8 0.42 0.15 VDDC RANGE RANGE_B
    XCODEP3 pfet_01v8 0.42 0.15 VDDC CODE3 CODE_B3
    XCODEP2 pfet_01v8 0.42 0.15 VDDC CODE2 CODE_B2
    XCODEP1 pfet_01v8 0.42 0.15 VDDC CODE1 CODE_B1
    XCODEP0 pfet_01v8 0.42 0.15 VDDC CODE0 CODE_B0
}

# Nets that cross the logic row, each in the gap right of the named device
set crossings {
    XCODEN0 CODE_B0 XCODEN1 CODE_B1 XCODEN2 CODE_B2 XCODEN3 CODE_B3 XRANGEN RANGE_B
    XSWN0 DLY_N XBUFN RAMP XTHN DET XSWP0 BANK0 XSWP1 BANK1 XSWP2 BANK2 XSWP3 BANK3
}

# Channel between the mirror row and the logic row
set level [expr {$mirrorTop + 0.9}]
# DET and RAMP take the tracks nearest the row, a free track apart, because every femtofarad on
# them lengthens fine code 0. DET is charged by the weak pull-up, so it goes first.
foreach net {TAIL FINE CODE_B0 CODE_B1 CODE_B2 CODE_B3 RANGE_B STACK OUT_N DLY_N BANK3 BANK2 BANK1 BANK0 RAMP - DET} {
    if {$net ne "-"} {
        track drains $net $level
    }
    set level [expr {$level + $pitch}]
}
set logicPads [expr {$level + 0.2}]
set logicTop [expr {$logicPads + 0.4 + 2.52 + 1.31}]

set x 0.0
set previous nfet_01v8
foreach {name kind w l left gate right} $logic {
    if {$kind ne $previous} {
        set nfetRight $x
        set x [expr {$x + 0.7}]
        set pfetLeft $x
        set previous $kind
    }
    set rightEdge($name) [place $name $kind $w $l $x $logicTop]
    set x [expr {$rightEdge($name) + 0.5}]
}
set logicRight [expr {$x - 0.5}]

# Channel between the logic row and the bank
set level [expr {$logicTop + 0.9}]
foreach net {DET - RAMP DLY_N IN CODE0 CODE1 CODE2 CODE3 RANGE RANGE_B CODE_B0 CODE_B1 CODE_B2 CODE_B3 BANK3 BANK2 BANK1 BANK0} {
    if {$net ne "-"} {
        track gates $net $level
    }
    set level [expr {$level + $pitch}]
}
set bankBottom [expr {$level - $pitch + 0.2 + 0.9}]

# Wire the logic row
foreach {name kind w l left gate right} $logic {
    set supply [expr {$kind eq "nfet_01v8" ? "GND" : "VDDC"}]
    stub gates $gate [gate_pin $name]
    foreach side {left right} net [list $left $right] {
        if {$net eq $supply} {
            tie $name $side
        } else {
            stub drains $net [sd_pin $name $side $logicPads]
        }
    }
}
rect metal1 -1.3 [expr {$logicTop - 0.115}] [expr {$nfetRight - 0.2}] [expr {$logicTop + 0.115}]
rect metal1 [expr {$pfetLeft + 0.2}] [expr {$logicTop - 0.115}] $logicRight [expr {$logicTop + 0.115}]

# Capacitor bank: 15 units in a common-centroid row, a dummy at each end
# Bit 0 takes the centre, and each other bit takes pairs placed symmetrically about it. The row is
# centred half a unit left of the crossing of bank line 0, which keeps every bank line clear of the
# crossings.
set bankPattern {X 3 3 3 2 3 2 1 0 1 2 3 2 3 3 3 X}
set x [on_grid [expr {$rightEdge(XSWP0) + 0.25 - 8.0 * 2.43}]]
set bankLeft $x
set index 0
foreach unit $bankPattern {
    set x [place bank$index nfet_01v8 2.1 1 $x $bankBottom down]
    incr index
}
set bankRight $x
set bankTop [geometry bank0 top]

set index 0
foreach unit $bankPattern {
    set name bank$index
    tie $name left
    tie $name right
    if {$unit eq "X"} {
        tie_gate $name
    } else {
        stub gates BANK$unit [gate_pin $name]
    }
    incr index
}
rect metal1 -1.3 [expr {$bankTop - 0.115}] $bankRight [expr {$bankTop + 0.115}]

# Join the two logic channels in the gaps of the logic row
foreach {name net} $crossings {
    join_channels $net drains gates [expr {$rightEdge($name) + 0.25}]
}

# Join the leg channel to the logic channel at mirror unit boundaries next to the range switch
foreach net {TAIL FINE} offset {2 3} {
    set unit [expr {int(($rightEdge(XRANGESW) + 0.25) / 2.43) + $offset}]
    join_channels $net legs drains [expr {[geometry mirror$unit centre] + [geometry mirror$unit half]}]
}
draw_tracks

# Ground spine on metal 2 through the three rails
wire $spine $mirrorTop $bankTop 0.13
foreach rail [list $mirrorTop $logicTop $bankTop] {
    via1 $spine $rail
}

# Ports
foreach net {IN CODE0 CODE1 CODE2 CODE3 RANGE} {
    port_label $net metal3 {*}[track_start gates $net]
}
port_label OUT_N metal3 {*}[track_start drains OUT_N]
port_label IBIAS metal3 {*}[track_start legs IBIAS]
port_label VDDC metal1 [expr {$logicRight - 0.3}] $logicTop
port_label GND metal2 $spine [expr {$logicTop + 0.5}]

select clear
gds write delay_generator
quit -noprompt
