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
