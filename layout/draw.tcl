# COEVA drawing procedures

# Snap a value in um to the 5 nm grid
proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Paint one layer over a box in um
proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Drop a via between metal level and the one above, with both metals around it
proc via {level x1 y1 x2 y2} {
    set margin 0.06
    rect m$level [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect m[expr {$level + 1}] [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect via$level $x1 $y1 $x2 $y2
}

# Label a port on metal, numbered in the cell's port order
proc pin {name layer x1 y1 x2 y2} {
    global port_order
    set index [lsearch -exact $port_order $name]
    if {$index < 0} {
        error "$name is not in the port order $port_order"
    }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make [expr {$index + 1}]
}

# Contact a tap ring along the given sides of its centre lines, with metal1 of the given width
proc ring_metal {x1 y1 x2 y2 {sides {bottom top left right}} {width 1.0}} {
    set half [expr {$width / 2}]
    foreach side $sides {
        switch $side {
            left   {set edge [list $x1 $y1 $x1 $y2]}
            right  {set edge [list $x2 $y1 $x2 $y2]}
            bottom {set edge [list $x1 $y1 $x2 $y1]}
            top    {set edge [list $x1 $y2 $x2 $y2]}
        }
        lassign $edge a b c d
        if {$b == $d} {
            box values [on_grid [expr {$a + 0.5}]]um [on_grid [expr {$b - 0.085}]]um \
                [on_grid [expr {$c - 0.5}]]um [on_grid [expr {$b + 0.085}]]um
        } else {
            box values [on_grid [expr {$a - 0.085}]]um [on_grid [expr {$b + 0.5}]]um \
                [on_grid [expr {$a + 0.085}]]um [on_grid [expr {$d - 0.5}]]um
        }
        sky130::mcon_draw
        rect m1 [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
    }
}

# Paint a wire and note its net, so that risers can find it
proc wire {net layer x1 y1 x2 y2} {
    global wires
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $net $layer $x1 $y1 $x2 $y2]
}

# Lay a substrate tap strip across the ring, since no n-diffusion may sit
# more than 15 um from a tap
proc tap_strip {y} {
    global ring_half
    rect li -$ring_half [expr {$y - 0.085}] $ring_half [expr {$y + 0.085}]
    rect psc [expr {-$ring_half + 0.5}] [expr {$y - 0.085}] \
        [expr {$ring_half - 0.5}] [expr {$y + 0.085}]
    rect psd -$ring_half [expr {$y - 0.2}] $ring_half [expr {$y + 0.2}]
}

# Run a metal1 stub from each unit's gate strip to its gate track
#   shift moves the stub toward the axis, so that two rows about one gate
#   channel never put stubs on the same column
proc gate_stubs {placed edge side track_y {shift 0}} {
    global devices
    foreach unit $placed {
        lassign $unit name center_x
        if {$name eq "dummy"} continue
        set center_x [expr {$center_x > 0 ? $center_x - $shift : $center_x + $shift}]
        set gate [lindex [dict get $devices $name] 5]
        lassign [dict get $track_y $gate] bottom top
        if {$side eq "top"} {
            rect m1 [expr {$center_x - 0.25}] [expr {$edge - 0.2}] [expr {$center_x + 0.25}] $top
        } else {
            rect m1 [expr {$center_x - 0.25}] $bottom [expr {$center_x + 0.25}] [expr {$edge + 0.2}]
        }
        via 1 [expr {$center_x - 0.19}] [expr {$bottom + 0.06}] \
            [expr {$center_x + 0.19}] [expr {$top - 0.06}]
    }
}

# Drop a via2 wherever a metal3 riser crosses a metal2 wire of its net
proc riser_vias {net x1 y1 x2 y2} {
    global wires
    foreach item [lsearch -all -inline -index 0 $wires $net] {
        lassign $item wire_net layer wx1 wy1 wx2 wy2
        if {$layer ne "m2"} continue
        set left [expr {max($x1, $wx1) + 0.07}]
        set right [expr {min($x2, $wx2) - 0.07}]
        set bottom [expr {max($y1, $wy1) + 0.07}]
        set top [expr {min($y2, $wy2) - 0.07}]
        if {$right - $left >= 0.28 && $top - $bottom >= 0.28} {
            via 2 $left $bottom $right $top
        }
    }
}

# Make one transistor unit cell, gate contacts on one side only
proc unit_cell {name side} {
    global devices unit_count
    lassign [dict get $devices $name] model width length fingers
    set units [dict get $unit_count $name]
    if {$fingers % $units != 0} {
        error "$name has $fingers fingers, which do not split into $units units"
    }
    set unit_fingers [expr {$fingers / $units}]
    set finger_width [expr {double($width) / $fingers}]
    set top [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $finger_width l $length nf $unit_fingers guard 0 \
        topc $top botc [expr {1 - $top}]]
    return [list $cell $finger_width $length $unit_fingers]
}

# Place one transistor row and strap its sources and drains to metal2 tracks
#   tracks lists the nets of the metal2 tracks over the row, bottom up
#   returns the gate pad edge, the units as {name x ...} and the track spans
proc mos_row {row y side tracks} {
    global devices unit_gap dummy_straps track_width
    set pitch_extra [expr {2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set pad_offset [dict get $sky130::ruleset gate_to_polycont]

    # size the units and the row
    set units {}
    set row_width [expr {-$unit_gap}]
    foreach name $row {
        lassign [unit_cell $name $side] cell finger_width length fingers
        set pitch [expr {$length + $pitch_extra}]
        set half [expr {$fingers * $pitch / 2 + 0.145}]
        lappend units [list $name $cell $finger_width $length $fingers $pitch $half]
        set row_width [expr {$row_width + 2 * $half + $unit_gap}]
    }

    # place the units
    set finger_width [lindex $units 0 2]
    set center_y [expr {$y + $finger_width / 2}]
    set x [expr {-$row_width / 2}]
    set placed {}
    foreach unit $units {
        lassign $unit name cell finger_width length fingers pitch half
        set center_x [on_grid [expr {$x + $half}]]
        box values [on_grid $center_x]um [on_grid $center_y]um [on_grid $center_x]um [on_grid $center_y]um
        getcell $cell child 0 0
        lappend placed [list $name $center_x $length $fingers $pitch $half]
        set x [expr {$x + 2 * $half + $unit_gap}]
    }

    # lay the source and drain tracks over the working units
    set active [lsearch -all -inline -not -index 0 $placed dummy]
    set left [expr {[lindex $active 0 1] - [lindex $active 0 5]}]
    set right [expr {[lindex $active end 1] + [lindex $active end 5]}]
    set slot [expr {($finger_width - 0.2) / [llength $tracks]}]
    set track_y [dict create]
    set index 0
    foreach net $tracks {
        set middle [expr {$y + 0.1 + ($index + 0.5) * $slot}]
        set half [expr {min($slot / 2 - 0.2, $track_width / 2)}]
        set bottom [expr {$middle - $half}]
        set top [expr {$middle + $half}]
        wire $net m2 $left $bottom $right $top
        dict set track_y $net [list $bottom $top]
        incr index
    }

    # strap the columns and gates of each unit
    set pad_y [expr {$side eq "top" ? $center_y + $finger_width / 2 + $pad_offset \
        : $center_y - $finger_width / 2 - $pad_offset}]
    foreach unit $placed {
        lassign $unit name center_x length fingers pitch half
        lassign [dict get $devices $name] model width unit_length total drain gate source
        set first [expr {$center_x - $fingers * $pitch / 2}]
        set pad_half [expr {$length / 2 - 0.02}]
        set strip_left [expr {$first + $pitch / 2 - $pad_half}]
        set strip_right [expr {$first + $fingers * $pitch - $pitch / 2 + $pad_half}]
        rect m1 $strip_left [expr {$pad_y - 0.115}] $strip_right [expr {$pad_y + 0.115}]

        if {$name eq "dummy"} {
            # short gate, drain and source of the dummy to vss
            set block_bottom [expr {$side eq "top" ? $center_y - $finger_width / 2 : $pad_y - 0.115}]
            set block_top [expr {$side eq "top" ? $pad_y + 0.115 : $center_y + $finger_width / 2}]
            set block_left [expr {$first - 0.115}]
            set block_right [expr {$first + $fingers * $pitch + 0.115}]
            rect m1 $block_left $block_bottom $block_right $block_top
            lappend dummy_straps [list $block_left $block_right \
                [expr {$center_y - 1}] [expr {$center_y + 1}]]
            continue
        }

        # count columns from the outer end, so the two halves mirror
        for {set column 0} {$column <= $fingers} {incr column} {
            set outer [expr {$center_x > 0 ? $fingers - $column : $column}]
            set net [expr {$outer % 2 == 0 ? $source : $drain}]
            set column_x [expr {$first + $column * $pitch}]
            lassign [dict get $track_y $net] bottom top
            via 1 [expr {$column_x - 0.13}] [expr {$bottom + 0.06}] \
                [expr {$column_x + 0.13}] [expr {$top - 0.06}]
        }
    }
    set edge [expr {$side eq "top" ? $pad_y + 0.115 : $pad_y - 0.115}]
    return [list $edge $placed $track_y]
}

# Run each dummy strap out to the ring side of its half, half from the axis
proc strap_dummies {half} {
    global dummy_straps
    foreach strap $dummy_straps {
        lassign $strap left right bottom top
        if {$left < 0} {
            rect m1 -$half $bottom $right $top
        } else {
            rect m1 $left $bottom $half $top
        }
    }
}

# Tie the dummy straps and the vss tracks out to the tap ring on both sides
proc tie_to_ring {} {
    global wires ring_half
    strap_dummies $ring_half
    foreach item [lsearch -all -inline -index 0 $wires vss] {
        lassign $item net layer x1 y1 x2 y2
        rect m2 -$ring_half $y1 $ring_half $y2
        foreach x [list -$ring_half $ring_half] {
            via 1 [expr {$x - 0.35}] [expr {$y1 + 0.06}] [expr {$x + 0.35}] [expr {$y2 - 0.06}]
        }
    }
}
