# COEVA gain-code DAC layout

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] dac_switch.tcl]
source [file join [file dirname [info script]] dac_sources.tcl]

# String segments from the centre out, as in the coeva_dac schematic: length in um, units in parallel
set segments {
    {3.25 3} {2.04 18} {2.03 16} {2.20 15} {2.11 13} {2.22 12} {2.32 11} {2.03 9} {2.02 8}
    {2.41 8} {2.34 7} {2.20 6} {2.61 6} {2.35 5} {2.78 5} {2.35 4} {2.77 4} {2.11 3}
    {2.50 3} {2.92 3} {3.38 3} {2.17 2} {2.54 2} {2.94 2} {3.37 2} {3.85 2} {4.39 2}
    {5.01 2} {2.25 1} {2.74 1} {3.45 1} {4.64 1} {7.25 1}
}
set stripe_width 2.85

# Spacings in um
set row_pitch [expr {$stripe_width + 0.48}]
set head_gap 0.48
set head_reach 2.08
set bar_width 0.9
set first_gap 6.0
set first_bar 2.5
set rail_width 1.2

# Head metal of a stripe centred on x with the given length, as {left head, right head} x spans
# The generator's metal1 starts 0.025 um inside the body and ends 0.06 um short of the poly.
proc head_spans {x length} {
    set inner [expr {$length / 2 - 0.025}]
    set outer [expr {$length / 2 + 2.02}]
    return [list [list [expr {$x - $outer}] [expr {$x - $inner}]] \
        [list [expr {$x + $inner}] [expr {$x + $outer}]]]
}

# Rows of a column: plus on even rows and minus on odd rows, so facing heads share a polarity
proc column_rows {units} {
    set rows {}
    for {set row [expr {-$units}]} {$row < $units} {incr row} {
        lappend rows $row
    }
    return $rows
}

proc polarity {row} {
    return [expr {$row % 2 == 0 ? "p" : "n"}]
}

# A tap's plus and minus bars over one head centred on x, as x spans
proc head_bars {center} {
    global bar_width
    return [dict create \
        p [list [expr {$center - 0.125 - $bar_width}] [expr {$center - 0.125}]] \
        n [list [expr {$center + 0.125}] [expr {$center + 0.125 + $bar_width}]]]
}

# Start the cell, with the tap switch drawn first as a cell of its own
file mkdir build/layout
cd build/layout
set switch [dac_switch_cell]
load coeva_dac
units internal
snap internal
set port_order {}
for {set code 0} {$code < 34} {incr code} {lappend port_order select_$code}
lappend port_order control_p control_n bias_track vdd vss

# Place the columns left to right, one segment each, with the first gap
# widened for the bars that spread segment 1's three units over segment 2's
puts "coeva_dac: string"
set column_x {}
set x 0
set previous {}
foreach segment $segments {
    lassign $segment length units
    if {$previous ne ""} {
        set gap [expr {[llength $column_x] == 1 ? $first_gap : $head_gap}]
        set x [expr {$x + $previous / 2 + 2 * $head_reach + $gap + $length / 2}]
    }
    lappend column_x [on_grid $x]
    set previous $length
}

# Draw each column's stripes with a dummy at both ends, the dummy's heads and body
# strapped on metal1
set cells [dict create]
set dummies {}
foreach segment $segments x $column_x {
    lassign $segment length units
    if {![dict exists $cells $length]} {
        dict set cells $length [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
            w $stripe_width l $length guard 0]
    }
    set cell [dict get $cells $length]
    foreach row [concat [expr {-$units - 1}] [column_rows $units] $units] {
        set y [expr {$row * $row_pitch}]
        box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
        getcell $cell 90 child 0 0
    }
    foreach row [list [expr {-$units - 1}] $units] {
        set y [expr {$row * $row_pitch}]
        lassign [head_spans $x $length] left right
        rect m1 [lindex $left 0] [expr {$y - 1.405}] [lindex $right 1] [expr {$y + 1.405}]
        lappend dummies [list $x $y]
    }
}

# Lay the tap bars of each gap, with a via onto every head of its polarity
#   a gap's bars sit over the taller column's heads, so that the shorter
#   column's dummies never meet a stub; the first gap carries its bars
#   between the columns on metal2 and metal3
set top_row 0
foreach segment $segments {set top_row [expr {max($top_row, [lindex $segment 1])}]}
set array_top [expr {($top_row + 0.5) * $row_pitch}]
set array_bottom [expr {-($top_row + 1.5) * $row_pitch}]
set bottom_rail [expr {$array_bottom - 1.0 - $rail_width}]
set bar_bottom [expr {$bottom_rail - 2.0}]
set taps {}

proc head_via {x1 x2 y} {
    via 1 [expr {$x1 + 0.06}] [expr {$y - 1.2}] [expr {$x2 - 0.06}] [expr {$y + 1.2}]
}

for {set gap 1} {$gap < [llength $segments]} {incr gap} {
    lassign [lindex $segments [expr {$gap - 1}]] left_length left_units
    lassign [lindex $segments $gap] right_length right_units
    set left_x [lindex $column_x [expr {$gap - 1}]]
    set right_x [lindex $column_x $gap]
    set left_head [lindex [head_spans $left_x $left_length] 1]
    set right_head [lindex [head_spans $right_x $right_length] 0]
    set left_rows [column_rows $left_units]
    set right_rows [column_rows $right_units]
    set units [expr {max($left_units, $right_units)}]
    set bar_top [expr {($units - 1) * $row_pitch + 1.3}]
    set bar_low [expr {-$units * $row_pitch - 1.3}]

    # bridge the facing heads of each shared row
    foreach row $right_rows {
        if {$row in $left_rows} {
            set y [expr {$row * $row_pitch}]
            rect m1 [expr {[lindex $left_head 1] - 0.5}] [expr {$y - 1.405}] \
                [expr {[lindex $right_head 0] + 0.5}] [expr {$y + 1.405}]
        }
    }

    if {$gap == 1} {
        set center [expr {([lindex $left_head 1] + [lindex $right_head 0]) / 2}]
        set bars [dict create \
            p [list [expr {$center - 0.25 - $first_bar}] [expr {$center - 0.25}]] \
            n [list [expr {$center + 0.25}] [expr {$center + 0.25 + $first_bar}]]]
        foreach row $right_rows {
            set y [expr {$row * $row_pitch}]
            lassign [dict get $bars [polarity $row]] x1 x2
            if {$row ni $left_rows} {
                rect m1 $x1 [expr {$y - 1.405}] [expr {[lindex $right_head 0] + 0.5}] [expr {$y + 1.405}]
            }
            head_via $x1 $x2 $y
        }

        # stack metal3 on both bars, with via2 on the rows of the other polarity
        foreach sign {p n} {
            lassign [dict get $bars $sign] x1 x2
            rect m3 $x1 $bar_low $x2 $bar_top
            foreach row $right_rows {
                if {[polarity $row] eq $sign} continue
                set y [expr {$row * $row_pitch}]
                via 2 [expr {$x1 + 0.06}] [expr {$y - 1.2}] [expr {$x2 - 0.06}] [expr {$y + 1.2}]
            }
        }
    } else {
        if {$right_units > $left_units} {
            error "column [expr {$gap + 1}] is taller than the column before it"
        }
        set center [expr {([lindex $left_head 0] + [lindex $left_head 1]) / 2}]
        set bars [head_bars $center]
        foreach row $left_rows {
            lassign [dict get $bars [polarity $row]] x1 x2
            head_via $x1 $x2 [expr {$row * $row_pitch}]
        }
    }

    # run both bars down past the bottom rail to the switch row
    foreach sign {p n} {
        lassign [dict get $bars $sign] x1 x2
        rect m2 $x1 $bar_bottom $x2 $bar_top
    }
    lappend taps [list $gap $center $bars]
}

# Join segment 1's inner heads into the centre, with one wide bar for both
# polarities of the code 0 switch
lassign [lindex $segments 0] length units
set center_head [lindex [head_spans [lindex $column_x 0] $length] 0]
lassign $center_head x1 x2
set center [expr {($x1 + $x2) / 2}]
set center_top [expr {($units - 1) * $row_pitch + 1.405}]
rect m1 $x1 [expr {-$units * $row_pitch - 1.405}] $x2 $center_top
foreach row [column_rows $units] {
    head_via $x1 $x2 [expr {$row * $row_pitch}]
}
set center_bar [list [expr {$center - 2.3}] [expr {$center + 2.3}]]
rect m2 [lindex $center_bar 0] $bar_bottom [lindex $center_bar 1] $center_top
set taps [linsert $taps 0 [list 0 $center [dict create p $center_bar n $center_bar]]]

# Take the outer heads of segment 33 to the top taps' bars
lassign [lindex $segments end] length units
set outer_head [lindex [head_spans [lindex $column_x end] $length] 1]
set center [expr {([lindex $outer_head 0] + [lindex $outer_head 1]) / 2}]
set bars [head_bars $center]
foreach row [column_rows $units] {
    lassign [dict get $bars [polarity $row]] x1 x2
    head_via $x1 $x2 [expr {$row * $row_pitch}]
}
set outer_top [expr {($units - 1) * $row_pitch + 1.3}]
foreach sign {p n} {
    lassign [dict get $bars $sign] x1 x2
    rect m2 $x1 $bar_bottom $x2 $outer_top
}
lappend taps [list 33 $center $bars]

# Tie every dummy to the vss rails above and below the array
set string_left [expr {[lindex $center_bar 0] - 1.0}]
set string_right [expr {[lindex $outer_head 1] + 2.0}]
set top_rail [expr {$array_top + 1.0}]
rect m1 $string_left $top_rail $string_right [expr {$top_rail + $rail_width}]
rect m1 $string_left $bottom_rail $string_right [expr {$bottom_rail + $rail_width}]
foreach dummy $dummies {
    lassign $dummy x y
    if {$y > 0} {
        rect m1 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$top_rail + $rail_width}]
    } else {
        rect m1 [expr {$x - 0.5}] $bottom_rail [expr {$x + 0.5}] $y
    }
}

# Place a tap switch under each tap's bars, and join the rails, the wells and
# the control buses across the spaces between them
puts "coeva_dac: switch row"
set switch_width [dict get $switch width]
set switch_pins [dict get $switch pins]
set switch_y [expr {$bar_bottom + 0.5 - [dict get $switch height]}]
set switch_x {}
foreach tap $taps {
    lassign $tap code center
    set x [on_grid [expr {$center - $switch_width / 2}]]
    if {[llength $switch_x] > 0 && $x - [lindex $switch_x end] < $switch_width} {
        error "the switch of tap $code overlaps the one before it"
    }
    box values ${x}um ${switch_y}um ${x}um ${switch_y}um
    getcell coeva_dac_switch child 0 0
    lappend switch_x $x
}
set row_left [lindex $switch_x 0]
set row_right [expr {[lindex $switch_x end] + $switch_width}]
foreach {layer net} {m1 vdd m1 vss m3 control_p m3 control_n} {
    lassign [dict get $switch_pins $net] x1 y1 x2 y2
    rect $layer $row_left [expr {$switch_y + $y1}] $row_right [expr {$switch_y + $y2}]
}
lassign [dict get $switch nwell] y1 y2
rect nwell $row_left [expr {$switch_y + $y1}] $row_right [expr {$switch_y + $y2}]

# Stand the replica left of the centre and the current sources right of the
# top taps, both over the switch row
puts "coeva_dac: replica and current sources"
set replica [dac_replica [expr {$string_left - 3.0 - 27.63}] $bottom_rail]
set sources [dac_current_sources [expr {$string_right + 7.0}] [expr {$bottom_rail + 3.0}]]
lassign [dict get $replica bbox] replica_left
lassign [dict get $sources bbox] sources_left sources_bottom sources_right
set channel_bias [expr {$string_right + 3.0}]
set channel_centre [expr {$string_right + 5.0}]
set vdd_x [expr {$sources_right + 3.0}]

# Feed the centre from the replica on metal2 and from PR on metal4 over the array
lassign [dict get $replica centre] layer x1 y1 x2 y2
rect m2 $x1 $y1 [lindex $center_bar 0] $y2
set route_y [expr {$top_rail + $rail_width / 2}]
lassign [dict get $sources centre] layer x1 y1 x2 y2
rect m2 [expr {$channel_centre - 0.5}] $y1 $x2 $y2
via 2 [expr {$channel_centre - 0.4}] [expr {$y1 + 0.1}] [expr {$channel_centre + 0.4}] [expr {$y2 - 0.1}]
via 3 [expr {$channel_centre - 0.4}] [expr {$y1 + 0.1}] [expr {$channel_centre + 0.4}] [expr {$y2 - 0.1}]
rect m4 [expr {$channel_centre - 0.5}] $y1 [expr {$channel_centre + 0.5}] [expr {$route_y + 0.5}]
set center_x [expr {([lindex $center_bar 0] + [lindex $center_bar 1]) / 2}]
rect m4 [expr {$center_x - 0.5}] [expr {$route_y - 0.5}] [expr {$channel_centre + 0.5}] [expr {$route_y + 0.5}]
rect m2 [lindex $center_bar 0] $center_top [lindex $center_bar 1] [expr {$route_y + 0.5}]
via 2 [expr {$center_x - 0.4}] [expr {$route_y - 0.4}] [expr {$center_x + 0.4}] [expr {$route_y + 0.4}]
via 3 [expr {$center_x - 0.4}] [expr {$route_y - 0.4}] [expr {$center_x + 0.4}] [expr {$route_y + 0.4}]

# Take the top taps to their source and sink, the plus bar over the minus one on metal3
lassign [lindex $taps end] code center bars
lassign [dict get $bars n] x1 x2
lassign [dict get $sources tap_n33] layer tx1 ty1 tx2 ty2
rect m2 $x1 $ty1 $tx2 $ty2
lassign [dict get $bars p] x1 x2
lassign [dict get $sources tap_p33] layer tx1 ty1 tx2 ty2
via 2 [expr {$x1 + 0.06}] [expr {$ty1 + 0.1}] [expr {$x2 - 0.06}] [expr {$ty2 - 0.1}]
rect m3 $x1 $ty1 $tx2 $ty2
via 2 [expr {$tx1 + 0.1}] [expr {$ty1 + 0.1}] [expr {$tx2 - 0.1}] [expr {$ty2 - 0.1}]

# Ring the DAC with substrate taps on vss
puts "coeva_dac: substrate ring"
set ring_left [expr {$replica_left - 2.0}]
set ring_right [expr {$vdd_x + 3.0}]
set ring_bottom [expr {$switch_y - 2.5}]
set ring_top [expr {$top_rail + $rail_width + 2.5}]
box values [on_grid $ring_left]um [on_grid $ring_bottom]um [on_grid $ring_right]um [on_grid $ring_top]um
sky130::subconn_guard_draw
ring_metal $ring_left $ring_bottom $ring_right $ring_top

# Strap the string's rails to the ring at both ends
foreach x [list $string_left [expr {$string_right - 1.0}]] {
    rect m1 $x $bottom_rail [expr {$x + 1.0}] $ring_top
}

# Tie the blocks and the switch row to the ring and to vdd
lassign [dict get $replica vss] layer x1 y1 x2 y2
rect m2 [expr {$ring_left - 0.5}] $y1 $x1 $y2
via 1 [expr {$ring_left - 0.4}] [expr {$y1 + 0.06}] [expr {$ring_left + 0.4}] [expr {$y2 - 0.06}]
lassign [dict get $sources vss] layer x1 y1 x2 y2
rect m2 $x2 $y1 [expr {$x2 + 1.3}] $y2
via 1 [expr {$x2 + 0.3}] [expr {$y1 + 0.06}] [expr {$x2 + 1.2}] [expr {$y2 - 0.06}]
rect m1 [expr {$x2 + 0.2}] $y1 [expr {$ring_right + 0.5}] $y2
lassign [dict get $switch_pins vss] x1 y1 x2 y2
rect m1 $ring_left [expr {$switch_y + $y1}] $ring_right [expr {$switch_y + $y2}]
lassign [dict get $switch_pins vdd] x1 y1 x2 y2
set vdd_rail [list [expr {$switch_y + $y1}] [expr {$switch_y + $y2}]]
rect m1 $row_right [lindex $vdd_rail 0] [expr {$vdd_x + 0.5}] [lindex $vdd_rail 1]
lassign [dict get $sources vdd] layer x1 y1 x2 y2
rect m2 $x2 $y1 [expr {$vdd_x + 0.5}] $y2
rect m2 [expr {$vdd_x - 0.5}] [lindex $vdd_rail 0] [expr {$vdd_x + 0.5}] $y2
via 1 [expr {$vdd_x - 0.4}] [expr {[lindex $vdd_rail 0] + 0.06}] [expr {$vdd_x + 0.4}] [expr {[lindex $vdd_rail 1] - 0.06}]

# Bring the selects and bias_track out through the bottom of the ring, and
# the control pair out to the left side
puts "coeva_dac: pins"
set pin_bottom [expr {$ring_bottom - 1.5}]
lassign [dict get $switch_pins select] x1 y1 x2 y2
set code 0
foreach x $switch_x {
    rect m2 [expr {$x + $x1}] $pin_bottom [expr {$x + $x2}] [expr {$switch_y + $y2}]
    pin select_$code m2 [expr {$x + $x1}] $pin_bottom [expr {$x + $x2}] [expr {$pin_bottom + 1.0}]
    incr code
}
lassign [dict get $sources bias_track] layer x1 y1 x2 y2
rect m2 [expr {$channel_bias - 0.5}] [expr {$y1 - 0.2}] $x2 [expr {$y2 + 0.2}]
via 2 [expr {$channel_bias - 0.4}] [expr {$y1 - 0.1}] [expr {$channel_bias + 0.4}] [expr {$y2 + 0.1}]
rect m3 [expr {$channel_bias - 0.5}] $pin_bottom [expr {$channel_bias + 0.5}] [expr {$y2 + 0.2}]
pin bias_track m3 [expr {$channel_bias - 0.5}] $pin_bottom [expr {$channel_bias + 0.5}] [expr {$pin_bottom + 1.0}]
foreach net {control_p control_n} {
    lassign [dict get $switch_pins $net] x1 y1 x2 y2
    rect m3 [expr {$ring_left - 1.5}] [expr {$switch_y + $y1}] $row_left [expr {$switch_y + $y2}]
    pin $net m3 [expr {$ring_left - 1.5}] [expr {$switch_y + $y1}] [expr {$ring_left - 0.5}] [expr {$switch_y + $y2}]
}
pin vdd m1 $row_left [lindex $vdd_rail 0] [expr {$row_left + 1.0}] [lindex $vdd_rail 1]
pin vss m1 [expr {$ring_left - 0.5}] $ring_bottom [expr {$ring_left + 0.5}] $ring_top

# Write the GDS
puts "coeva_dac: writing coeva_dac.gds"
gds write coeva_dac.gds
puts "coeva_dac: done"
quit -noprompt
