# Comparator layout

drc off
load comparator
box 0 0 0 0

# Shared helpers
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Place one device from the kit's generator
# Every device has its own guard ring with metal on one side, which becomes the row's rail. Face up
# puts the gate contact and the rail on top, at edge; face down flips the device so that both are
# below, with the rail at edge.
proc place {name kind w l left edge {face up} {fingers 1}} {
    global device
    lassign [generate $name $kind $w $l $left $edge $face $fingers {topc 1 botc 0} [expr {$face eq "down"}]] \
        width height bottom

    # Record where the terminals are
    set p [string match pfet* $kind]
    set top [expr {$bottom + $height}]
    if {$face eq "up"} {
        set gate [expr {$top - ($p ? 0.515 : 0.51)}]
        set diffTop [expr {$top - ($p ? 0.835 : 0.785)}]
        set diffBottom [expr {$diffTop - $w}]
    } else {
        set gate [expr {$bottom + ($p ? 0.515 : 0.51)}]
        set diffBottom [expr {$bottom + ($p ? 0.835 : 0.785)}]
        set diffTop [expr {$diffBottom + $w}]
    }
    set device($name) [dict create centre [expr {$left + $width / 2.0}] half [expr {$width / 2.0}] \
        top $top bottom $bottom gate $gate diffTop $diffTop diffBottom $diffBottom \
        contact [expr {$l / 2.0 + 0.145}] face $face width $width height $height]
    return $width
}

# Move a placed device sideways
proc shift {name dx} {
    global device
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [on_grid [expr {[magic::i2u $x1] + $dx}]]um [on_grid [magic::i2u $y1]]um
    select clear
    dict set device($name) centre [expr {[geometry $name centre] + $dx}]
}

# Reach a pin's track on a metal 2 stub, through a padded via that the short check records
proc stub {channel net pin} {
    global spans
    lassign $pin x y
    set to [level $channel $net]
    wire $x $y $to 0.1 $net
    via2 $x $to $net
    lappend spans($channel,$net) $x
}

# Stop on any two nets whose metal 2 or metal 3 touch or come closer than the spacing rule
proc check_shorts {} {
    global shapes
    foreach layer {metal2 metal3} space {0.14 0.3} {
        set list [lsort -real -index 0 $shapes($layer)]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] ax1 ay1 ax2 ay2 anet
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] bx1 by1 bx2 by2 bnet
                if {$bx1 >= $ax2 + $space} break
                if {$anet eq $bnet} continue
                if {$by1 < $ay2 + $space && $ay1 < $by2 + $space} {
                    error "$layer of $anet at ($ax1 $ay1 $ax2 $ay2) meets $bnet at ($bx1 $by1 $bx2 $by2)"
                }
            }
        }
    }
}

# Place a row centred on the block's axis with a gap between rings, 0.5 um unless given
# Each entry is name, kind, w, l, left terminal, gate, right terminal.
proc place_row {row edge face {gap 0.5}} {
    set x 0.0
    foreach {name kind w l left gate right} $row {
        set x [expr {$x + [place $name $kind $w $l $x $edge $face] + $gap}]
    }
    set offset [expr {-($x - $gap) / 2.0}]
    foreach {name kind w l left gate right} $row {
        shift $name $offset
    }
    return [expr {($x - $gap) / 2.0}]
}

# Wire a row: supplies and dummies to the ring, other terminals to their channels
proc wire_row {row supply gates pads padLevel {spread {}}} {
    foreach {name kind w l left gate right} $row {
        if {$gate eq "dummy"} {
            tie $name left
            tie $name right
            tie_gate $name
            continue
        }
        stub $gates $gate [gate_pin $name $gate]
        foreach side {left right} net [list $left $right] {
            if {$net eq $supply} {
                tie $name $side
            } else {
                stub $pads $net [sd_pin $name $side $padLevel $net $spread]
            }
        }
    }
}

# Gap beside a device, for a net that crosses its row
proc gap_right {name} {
    return [expr {[geometry $name centre] + [geometry $name half] + 0.25}]
}

proc gap_left {name} {
    return [expr {[geometry $name centre] - [geometry $name half] - 0.25}]
}

# Tallest device of a row
proc row_height {row} {
    set height 0.0
    foreach {name kind w l left gate right} $row {
        set height [expr {max($height, [geometry $name height])}]
    }
    return $height
}

# Join the rings of a row into one rail at level y, out to x
proc rail {row y x} {
    set ends {}
    foreach {name kind w l left gate right} $row {
        lappend ends [expr {[geometry $name centre] - [geometry $name half]}] \
            [expr {[geometry $name centre] + [geometry $name half]}]
    }
    lappend ends $x
    set ends [lsort -real $ends]
    rect metal1 [lindex $ends 0] [expr {$y - 0.115}] [lindex $ends end] [expr {$y + 0.115}]
}

set pitch 0.8
set pair pfet_01v8_lvt

# Input pair, a common-centroid quad with a dummy at each end of both rows
# The upper row holds M1A and M2A and the lower row, flipped, M2B and M1B, so each side's two
# halves sit on a diagonal. Both drain tracks span the same width from the outer pins, and the
# stubs of each side add up to the same length.
set upperPair [list \
    DUMMY1 $pair 20 2 VDDC dummy VDDC \
    XM1A $pair 20 2 X_FIRE VOUT TAIL \
    XM2A $pair 20 2 TAIL VREF X_SKIP \
    DUMMY2 $pair 20 2 VDDC dummy VDDC]
set lowerPair [list \
    DUMMY3 $pair 20 2 VDDC dummy VDDC \
    XM2B $pair 20 2 X_SKIP VREF TAIL \
    XM1B $pair 20 2 TAIL VOUT X_FIRE \
    DUMMY4 $pair 20 2 VDDC dummy VDDC]

# Latch, tail and sense inverters, the FIRE side left and the SKIP side right
# The tail switch is split in two equal halves either side of the axis, so TAIL crosses the row
# in the middle. The reset switches sit at the ends of the n row, so that the gate stubs of CK_B
# and CK_BD pass beside the two output tracks and never across them.
set latchP {
    XMI1P pfet_01v8 1 0.15 VDDC OUT_FIRE FIRE_B
    XM3 pfet_01v8_lvt 4 0.35 OUT_FIRE OUT_SKIP X_FIRE
    XMTA pfet_01v8 12 0.15 TAIL CK_B VDDC
    XMTB pfet_01v8 12 0.15 VDDC CK_B TAIL
    XM4 pfet_01v8_lvt 4 0.35 X_SKIP OUT_FIRE OUT_SKIP
    XMI2P pfet_01v8 1 0.15 SKIP_B OUT_SKIP VDDC
}
set latchN {
    XMR1 nfet_01v8 1.68 0.15 GND CK_BD X_FIRE
    XMR3 nfet_01v8 1.68 0.15 GND CK_B OUT_FIRE
    XMI1N nfet_01v8 0.84 0.15 GND OUT_FIRE FIRE_B
    XM5 nfet_01v8 4 0.15 OUT_FIRE OUT_SKIP GND
    XM6 nfet_01v8 4 0.15 GND OUT_FIRE OUT_SKIP
    XMI2N nfet_01v8 0.84 0.15 SKIP_B OUT_SKIP GND
    XMR4 nfet_01v8 1.68 0.15 OUT_SKIP CK_B GND
    XMR2 nfet_01v8 1.68 0.15 X_SKIP CK_BD GND
}

# Clock, delay chain, drivers and the output latch, n devices left and p devices right
set logicN {
    XMFN nfet_01v8 0.42 0.15 FIRE Q_B GND
    XMBN2 nfet_01v8 0.42 0.15 Q_B Q GND
    XMBN1 nfet_01v8 0.42 0.15 GND SET Q_B
    XMQN2 nfet_01v8 0.42 0.15 Q Q_B GND
    XMQN1 nfet_01v8 0.42 0.15 GND CLEAR Q
    XMS2N nfet_01v8 0.42 0.15 CLEAR SKIP_B GND
    XMS1N nfet_01v8 0.42 0.15 GND FIRE_B SET
    XMD1N nfet_01v8 1 0.15 FIRE_NOW FIRE_B GND
    XMDN2 nfet_01v8 1 0.15 GND CK_D1 CK_BD
    XMDN1 nfet_01v8 0.42 0.15 CK_D1 CK_B GND
    XMCKN nfet_01v8 2 0.15 GND CK CK_B
}
set logicP {
    XMCKP pfet_01v8 4 0.15 CK_B CK VDDC
    XMDP1 pfet_01v8 1 0.15 VDDC CK_B CK_D1
    XMDP2 pfet_01v8 0.84 0.15 CK_BD CK_D1 VDDC
    XMD1P pfet_01v8 2 0.15 VDDC FIRE_B FIRE_NOW
    XMS1P pfet_01v8 0.84 0.15 SET FIRE_B VDDC
    XMS2P pfet_01v8 0.84 0.15 VDDC SKIP_B CLEAR
    XMQP1 pfet_01v8 0.84 0.15 QP1 CLEAR VDDC
    XMQP2 pfet_01v8 0.84 0.15 Q Q_B QP1
    XMBP1 pfet_01v8 0.84 0.15 VDDC SET BP1
    XMBP2 pfet_01v8 0.84 0.15 BP1 Q Q_B
    XMFP pfet_01v8 0.84 0.15 VDDC Q_B FIRE
}

# Upper pair row and the gate channel above it
# VOUT and VREF share one level, VOUT going left and VREF right to the capacitor.
set upperTop 0.0
set upperHalf [place_row $upperPair $upperTop up]
set gateLevel [expr {$upperTop + 0.9}]
track upper VOUT $gateLevel
track upper VREF $gateLevel

# Drain channel between the two pair rows
set upperPads [expr {$upperTop - [row_height $upperPair] - 0.3}]
set level [expr {$upperPads - 0.85}]
foreach net {X_FIRE TAIL X_SKIP} {
    track pair $net $level
    set level [expr {$level - $pitch}]
}
set lowerPads [expr {$level + $pitch - 0.85}]

# Lower pair row, flipped
set lowerPadSide [expr {$lowerPads - 0.3}]
set lowerBottom [expr {$lowerPadSide - [row_height $upperPair]}]
set lowerHalf [place_row $lowerPair $lowerBottom down]

# Gate channel between the lower pair row and the latch row
# The two latch outputs sit three free tracks away from VOUT and CK_B, so that neither couples
# more of an input or a clock edge into one output than into the other.
set level [expr {$lowerBottom - 0.9}]
foreach net {VREF VOUT - - - OUT_FIRE OUT_SKIP - - - - - - CK_B} {
    if {$net ne "-"} {
        track latch $net $level
    }
    set level [expr {$level - $pitch}]
}
set latchTop [expr {$level + $pitch - 0.9}]

# Latch p row
# The lvt pair's implant reaches past its ring, so this row takes a wider gap.
set latchHalf [place_row $latchP $latchTop up]
set latchPads [expr {$latchTop - [row_height $latchP] - 0.3}]

# Channel between the p and n latch rows
# Mirror nets share a level, the FIRE side left of the axis and the SKIP side right.
set level [expr {$latchPads - 0.85}]
track middle TAIL $level
foreach {fire skip} {X_FIRE X_SKIP FIRE_B SKIP_B OUT_FIRE OUT_SKIP} {
    set level [expr {$level - $pitch}]
    track middle $fire $level
    track middle $skip $level
}
set resetPads [expr {$level - 0.85}]

# Latch n row, flipped
set resetHeight 0.0
foreach {name kind w l left gate right} $latchN {
    place probe $kind $w $l 0 0 down
    set resetHeight [expr {max($resetHeight, [geometry probe height])}]
    select cell probe
    delete
}
set resetBottom [expr {$resetPads - 0.3 - $resetHeight}]
set resetHalf [place_row $latchN $resetBottom down]

# Gate channel between the latch n row and the logic row
# CK_BD falls after the outputs are let go, so a track of it beside one output kicks that output
# alone. Three free tracks keep the clocks away from both.
set level [expr {$resetBottom - 0.9}]
foreach net {OUT_SKIP OUT_FIRE - - - - - - CK_BD CK_B FIRE_B SKIP_B CK CK_D1 SET CLEAR Q Q_B} {
    if {$net ne "-"} {
        track logic $net $level
    }
    set level [expr {$level - $pitch}]
}
set logicTop [expr {$level + $pitch - 0.9}]

# Logic row
set x 0.0
foreach {name kind w l left gate right} $logicN {
    set x [expr {$x + [place $name $kind $w $l $x $logicTop up] + 0.5}]
}
set x [expr {$x + 0.2}]
foreach {name kind w l left gate right} $logicP {
    set x [expr {$x + [place $name $kind $w $l $x $logicTop up] + 0.5}]
}
set logicHalf [expr {($x - 0.5) / 2.0}]
foreach {name kind w l left gate right} [concat $logicN $logicP] {
    shift $name [expr {-$logicHalf}]
}
set logic [concat $logicN $logicP]
set logicPads [expr {$logicTop - [row_height $logic] - 0.3}]

# Output channel below the logic row
set level [expr {$logicPads - 0.85}]
foreach net {CK_B CK_D1 CK_BD FIRE_NOW SET CLEAR QP1 BP1 Q Q_B FIRE} {
    track outputs $net $level
    set level [expr {$level - $pitch}]
}
set coreBottom [expr {$level + $pitch - 0.6}]

# Columns outside the rows
set narrowHalf [expr {max($upperHalf, $lowerHalf, $latchHalf, $resetHalf) + 0.6}]
set columnX $narrowHalf
set columnGate [expr {$narrowHalf + $pitch}]
set columnClock [expr {$narrowHalf + 2 * $pitch}]
set spine [expr {max($logicHalf + 0.8, $columnClock + $pitch)}]

# Wire the rows
wire_row $upperPair VDDC upper pair $upperPads
# The lower row's pads sit 0.5 um inside its contacts, clear of the upper row's stubs.
wire_row $lowerPair VDDC latch pair $lowerPads 0.645
wire_row $latchP VDDC latch middle $latchPads
wire_row $latchN GND logic middle $resetPads
wire_row $logicN GND logic outputs $logicPads
wire_row $logicP VDDC logic outputs $logicPads

# Join the channels
# X_SKIP's column also runs up to the X_FIRE level, so both columns have the same length.
join_channels TAIL pair middle 0.0
join_channels X_FIRE pair middle [expr {-$columnX}]
join_channels X_SKIP pair middle $columnX
wire $columnX [level pair X_FIRE] [level pair X_SKIP] 0.13 X_SKIP
join_channels VOUT upper latch [expr {-$columnGate}]
join_channels VREF upper latch $columnGate
join_channels CK_B latch logic [expr {-$columnClock}]
join_channels CK_B latch logic $columnClock
# The output columns sit 0.1 um in from the sense inverters' gaps, where they clear the pads of the
# reset switches XMR3 and XMR4 that reach the same tracks from below.
set outFire [expr {[gap_right XMI1P] + 0.1}]
set outSkip [expr {[gap_left XMI2P] - 0.1}]
join_channels OUT_FIRE latch middle $outFire
join_channels OUT_SKIP latch middle $outSkip
join_channels OUT_FIRE middle logic $outFire
join_channels OUT_SKIP middle logic $outSkip
join_channels FIRE_B middle logic [gap_right XMI1N]
join_channels SKIP_B middle logic [gap_left XMI2N]
foreach {name net} {XMCKN CK_B XMDN1 CK_D1 XMDN2 CK_BD XMS1N SET XMS2N CLEAR XMQN1 Q XMBN2 Q_B} {
    join_channels $net outputs logic [gap_right $name]
}

# Rails out to the supply spines
rail $upperPair $upperTop $spine
rail $lowerPair $lowerBottom $spine
rail $latchP $latchTop $spine
rail $latchN $resetBottom [expr {-$spine}]
rail $logicN $logicTop [expr {-$spine}]
rail $logicP $logicTop $spine
foreach y [list $upperTop $lowerBottom $latchTop $logicTop] {
    via1 $spine $y VDDC
}
foreach y [list $resetBottom $logicTop] {
    via1 [expr {-$spine}] $y GND
}
wire $spine $upperTop $logicTop 0.13 VDDC

# VREF hold capacitor, right of the core
# The MOS capacitor lies under a 7 by 6 array of MIM units as two rows of eight devices of five
# fingers. Each device has its own ring, because no n-diffusion may lie 15 um or more from a tap.
# The lower row is flipped, so its rail faces the ground bus below.
set capLeft [expr {$spine + 3.0}]
set mimTop [expr {$gateLevel - 1.0}]
set mosTop [expr {$mimTop - 1.6}]
set fingers 5
set x [expr {$capLeft + 6.0}]
for {set index 0} {$index < 8} {incr index} {
    set width [place MOSUP$index nfet_01v8_lvt 87.5 5 $x $mosTop up $fingers]
    set mosHeight [geometry MOSUP$index height]
    set mosLower [expr {$mosTop - 2 * $mosHeight - 0.5}]
    place MOSDOWN$index nfet_01v8_lvt 87.5 5 $x $mosLower down $fingers
    set x [expr {$x + $width + 0.5}]
}

# Tie every source and drain column to the ring on its free side and join the gates
for {set index 0} {$index < 8} {incr index} {
    foreach name [list MOSUP$index MOSDOWN$index] {
        set ringLeft [expr {[geometry $name centre] - [geometry $name half]}]
        for {set finger 0} {$finger <= $fingers} {incr finger} {
            set x [expr {$ringLeft + 0.57 + $finger * 5.29}]
            if {[geometry $name face] eq "up"} {
                rect locali [expr {$x - 0.085}] [geometry $name bottom] [expr {$x + 0.085}] \
                    [expr {[geometry $name diffBottom] + 0.1}]
            } else {
                rect locali [expr {$x - 0.085}] [expr {[geometry $name diffTop] - 0.1}] \
                    [expr {$x + 0.085}] [geometry $name top]
            }
        }
        set gate [geometry $name gate]
        rect metal1 [expr {$ringLeft + 0.735}] [expr {$gate - 0.115}] \
            [expr {$ringLeft + 0.735 + ($fingers - 1) * 5.29 + 4.96}] [expr {$gate + 0.115}]
    }

    # Join the two rings across their gap
    set ringLeft [expr {[geometry MOSUP$index centre] - [geometry MOSUP$index half]}]
    foreach x [list $ringLeft [expr {$ringLeft + [geometry MOSUP$index width]}]] {
        rect locali [expr {$x - 0.085}] [geometry MOSDOWN$index top] [expr {$x + 0.085}] [geometry MOSUP$index bottom]
    }

    # Strap both gates up to VREF over the middle finger
    set x [expr {$ringLeft + 0.57 + 2 * 5.29 + 2.645}]
    via1 $x [geometry MOSUP$index gate] VREF
    via1 $x [geometry MOSDOWN$index gate] VREF
    stub upper VREF [list $x [geometry MOSDOWN$index gate]]
}

# MIM array over the MOS capacitors
# The kit's generator stops at 30 um a side, so the 190 by 190 um plate becomes 42 units of
# 30 by 28.65 um with the same area. Each column's top plates share a metal 4 spine and each
# column's bottom plates a metal 4 strip on its right side.
area $capLeft $mimTop $capLeft $mimTop
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 MIM w 30 l 28.65 nx 7 ny 6
select cell MIM
lassign [box values] x1 y1 x2 y2
set mimWidth [magic::i2u [expr {$x2 - $x1}]]
set mimHeight [magic::i2u [expr {$y2 - $y1}]]
move to [on_grid $capLeft]um [on_grid [expr {$mimTop - $mimHeight}]]um
select clear
set mimBottom [expr {$mimTop - $mimHeight}]
set mimRight [expr {$capLeft + $mimWidth}]

# Bring the top plates up to VREF
rect metal4 $capLeft [expr {$mimTop + 0.5}] $mimRight [expr {$mimTop + 1.5}]
for {set column 0} {$column < 7} {incr column} {
    set x [expr {$capLeft + $column * 33.06 + 15.2}]
    rect metal4 [expr {$x - 0.26}] [expr {$mimTop - 0.1}] [expr {$x + 0.26}] [expr {$mimTop + 0.6}]
    via3 $x $gateLevel
    reach upper VREF $x
}

# Ground bus along the bottom of the block
set busLevel [expr {min($coreBottom, $mimBottom) - 1.0}]
rect metal2 [expr {-$spine - 0.13}] [expr {$busLevel - 0.3}] [expr {$mimRight + 0.3}] [expr {$busLevel + 0.3}] GND
wire [expr {-$spine}] $resetBottom $busLevel 0.13 GND

# Bring the bottom plates down to the bus
for {set column 0} {$column < 7} {incr column} {
    set x [expr {$capLeft + $column * 33.06 + 31.6}]
    rect metal4 [expr {$x - 0.26}] [expr {$busLevel - 0.3}] [expr {$x + 0.26}] [expr {$mimBottom + 0.1}]
    via2 $x $busLevel
    via3 $x $busLevel
    rect metal3 [expr {$x - 0.3}] [expr {$busLevel - 0.3}] [expr {$x + 0.3}] [expr {$busLevel + 0.3}]
}

# Bring the lower MOS rails down to the bus
for {set index 0} {$index < 8} {incr index} {
    set x [expr {[geometry MOSDOWN$index centre] - [geometry MOSDOWN$index half] + 0.57 + 5.29 + 2.645}]
    via1 $x [geometry MOSDOWN$index bottom] GND
    wire $x [geometry MOSDOWN$index bottom] $busLevel 0.13 GND
}

draw_tracks
check_shorts

# Ports
lassign [lsort -real $spans(upper,VOUT)] x
port_label VOUT metal3 [expr {$x - 0.2}] $gateLevel
lassign [lsort -real $spans(upper,VREF)] x
port_label VREF metal3 [expr {$x - 0.2}] $gateLevel
lassign [lsort -real $spans(logic,CK)] x
port_label CK metal3 [expr {$x - 0.2}] [level logic CK]
foreach net {FIRE_NOW FIRE} {
    lassign [lsort -real $spans(outputs,$net)] x
    port_label $net metal3 [expr {$x - 0.2}] [level outputs $net]
}
port_label VDDC metal2 $spine [expr {$upperTop - 1.0}]
port_label GND metal2 [expr {-$spine}] [expr {$resetBottom - 1.0}]

select clear
gds write comparator
quit -noprompt
