# Layout helpers shared by the drawn blocks
# The comparator and the delay generator source this file. Every place is in um on the 5 nm grid.
# A net given to rect, a via or a wire records its metal 2 or metal 3 for the comparator's short
# check; one given to via1 or via2 also paints a metal 2 pad round the via. The delay generator gives
# none. Each block keeps its own place and stub, which differ in how a device faces and in that pad.

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc area {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

# Paint a rectangle and remember its metal 2 and metal 3 for the short check
proc rect {layer x1 y1 x2 y2 {net ""}} {
    global shapes
    area $x1 $y1 $x2 $y2
    paint $layer
    if {$net ne "" && $layer in {metal2 metal3}} {
        lappend shapes($layer) [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $net]
    }
}

# Draw a via of the given half size centred on the grid point nearest x, y
# A net paints a metal 2 pad 0.05 um longer than the via on each end and records it.
proc via_at {kind half x y net} {
    set x [on_grid $x]
    set y [on_grid $y]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
    if {$net ne ""} {
        rect metal2 [expr {$x - $half}] [expr {$y - $half - 0.05}] [expr {$x + $half}] [expr {$y + $half + 0.05}] $net
    }
}

proc via1 {x y {net ""}} {
    via_at via1 0.13 $x $y $net
}

proc via2 {x y {net ""}} {
    via_at via2 0.14 $x $y $net
}

proc via3 {x y} {
    via_at via3 0.16 $x $y ""
}

# Generate one device from the kit's generator and place its guard ring's box
# The ring's top lies at edge for face up and its bottom at edge for face down. contacts are the
# generator's gate contact settings, and flip turns the generated cell upside down. Returns the ring's
# width, height and bottom.
proc generate {name kind w l left edge face fingers contacts flip} {
    area $left 0 $left 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $fingers m 1 {*}$contacts viagt 100
    select cell $name
    if {$flip} {
        upsidedown
    }
    lassign [box values] x1 y1 x2 y2
    set width [expr {[magic::i2u [expr {$x2 - $x1}]] - 0.53}]
    set height [expr {[magic::i2u [expr {$y2 - $y1}]] - 0.53}]
    if {$face eq "up"} {
        set bottom [expr {$edge - $height}]
    } else {
        set bottom $edge
    }
    move to [on_grid [expr {$left - 0.265}]]um [on_grid [expr {$bottom - 0.265}]]um
    select clear
    return [list $width $height $bottom]
}

proc geometry {name key} {
    global device
    return [dict get $device($name) $key]
}

# Tie a source or drain to the device's own ring with local interconnect
proc tie {name side} {
    set sign [expr {$side eq "left" ? -1 : 1}]
    set centre [geometry $name centre]
    set inner [expr {$centre + $sign * ([geometry $name contact] - 0.085)}]
    set ring [expr {$centre + $sign * [geometry $name half]}]
    rect locali [expr {min($inner, $ring)}] [geometry $name diffBottom] \
        [expr {max($inner, $ring)}] [geometry $name diffTop]
}

# Tie a dummy gate to the ring beside its contact
proc tie_gate {name} {
    set centre [geometry $name centre]
    set gate [geometry $name gate]
    if {[geometry $name face] eq "up"} {
        set ring [geometry $name top]
    } else {
        set ring [geometry $name bottom]
    }
    rect locali [expr {$centre - 0.2}] [expr {min($gate, $ring)}] \
        [expr {$centre + 0.2}] [expr {max($gate, $ring)}]
}

# Drop a via on the gate contact and return its place
proc gate_pin {name {net ""}} {
    set x [geometry $name centre]
    set y [geometry $name gate]
    via1 $x $y $net
    return [list $x $y]
}

# Bring a source or drain out past the ring's free side to a via at level y
# Short gates leave the two contacts too close for two vias, so the pads spread to 0.45 um.
proc sd_pin {name side y {net ""} {spread {}}} {
    set sign [expr {$side eq "left" ? -1 : 1}]
    set centre [geometry $name centre]
    set contact [expr {$centre + $sign * [geometry $name contact]}]
    if {$spread eq {}} {
        set spread [expr {max([geometry $name contact], 0.45)}]
    }
    set pad [expr {$centre + $sign * $spread}]
    if {[geometry $name face] eq "up"} {
        set inside [expr {[geometry $name diffTop] - 0.1}]
    } else {
        set inside [expr {[geometry $name diffBottom] + 0.1}]
    }
    rect metal1 [expr {$contact - 0.115}] $y [expr {$contact + 0.115}] $inside
    rect metal1 [expr {min($contact, $pad) - 0.115}] [expr {$y - 0.13}] \
        [expr {max($contact, $pad) + 0.115}] [expr {$y + 0.13}]
    via1 $pad $y $net
    return [list $pad $y]
}

# Channel bookkeeping
# Each net has one metal 3 track in a channel, and two nets may share a level where their spans do
# not meet. Pins reach their track on a metal 2 stub.
proc track {channel net y} {
    global tracks spans
    set tracks($channel,$net) $y
    set spans($channel,$net) {}
}

proc level {channel net} {
    global tracks
    return $tracks($channel,$net)
}

# Reach a track from a place on it without a stub, so that it spans that far
proc reach {channel net x} {
    global spans
    lappend spans($channel,$net) $x
}

# Draw a vertical metal 2 wire
proc wire {x y1 y2 half {net ""}} {
    rect metal2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}] $net
}

# Join one net's tracks in two channels with a vertical wire at x
proc join_channels {net from to x} {
    wire $x [level $from $net] [level $to $net] 0.13 $net
    stub $from $net [list $x [level $from $net]]
    stub $to $net [list $x [level $to $net]]
}

proc draw_tracks {} {
    global tracks spans
    foreach key [array names tracks] {
        if {[llength $spans($key)] == 0} {
            error "track $key has no pin"
        }
        set xs [lsort -real $spans($key)]
        set y $tracks($key)
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}] [lindex [split $key ,] 1]
    }
}

proc port_label {name layer x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}
