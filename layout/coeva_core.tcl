# COEVA core layout

source [file join [file dirname [info script]] draw.tcl]

# Device sizes in um, as in the coeva_gm and coeva_quad schematics
set gm_width 200
set gm_length 0.6
set gm_fingers 20
set tail_width 600
set tail_length 1.5
set tail_fingers 60
set quad_width 72
set quad_length 0.7
set quad_fingers 12
set degeneration_width 2.85
set degeneration_length 2
set load_width 2.85
set load_length 5.5

# Unit order of each row, left to right, rows from the bottom up
set tail_rows {
    {T1 T2 T2 T1} {T2 T1 T1 T2}
    {T1 T2 T2 T1} {T2 T1 T1 T2}
    {T1 T2 T2 T1} {T2 T1 T1 T2}
}
set gm_row {M1 M2 M2 M1}
set quad_bottom {dummy M6 M5 M5 M6 dummy}
set quad_top {dummy M3 M4 M4 M3 dummy}
set load_row {dummy RL1 RL2 dummy}

# Spacings in um
set unit_gap 0.6
set row_gap 1.6
set block_gap 1.2
set gate_track 0.6
set gate_track_gap 0.4
set riser_width 0.6
set ring_clearance 1.2

# Keep the source and drain tracks narrow, because their overlap with the
# device columns loads c_p, c_n and the load nodes. At 0.5 um, metal2 still
# carries 1.4 mA, above the 0.8 mA peak in a quad source track.
set track_width 0.5

# Devices: model, total width, length, fingers, drain, gate, source
set dummy_count [llength [lsearch -all [concat $quad_top $quad_bottom] dummy]]
set devices [dict create \
    M1 [list nfet_01v8 $gm_width $gm_length $gm_fingers c_p in_p s_p] \
    M2 [list nfet_01v8 $gm_width $gm_length $gm_fingers c_n in_n s_n] \
    T1 [list nfet_01v8 $tail_width $tail_length $tail_fingers s_p bias_gm vss] \
    T2 [list nfet_01v8 $tail_width $tail_length $tail_fingers s_n bias_gm vss] \
    M3 [list nfet_01v8_lvt $quad_width $quad_length $quad_fingers load_n drive_p c_p] \
    M4 [list nfet_01v8_lvt $quad_width $quad_length $quad_fingers load_p drive_n c_p] \
    M5 [list nfet_01v8_lvt $quad_width $quad_length $quad_fingers load_p drive_p c_n] \
    M6 [list nfet_01v8_lvt $quad_width $quad_length $quad_fingers load_n drive_n c_n] \
    dummy [list nfet_01v8_lvt [expr {$dummy_count * $quad_width / $quad_fingers}] \
        $quad_length $dummy_count vss vss vss]]
set all_rows [concat $tail_rows [list $gm_row $quad_bottom $quad_top]]

set wires {}

# Drop a metal3 riser from the lowest metal2 wire of a net to its highest,
# or to y2, with a via to each wire of the net that it crosses
proc riser {net x {y2 ""}} {
    global wires riser_width
    set own [lsearch -all -inline -index 0 $wires $net]
    set y1 [lindex $own 0 3]
    if {$y2 eq ""} {set y2 [lindex $own end 5]}
    set x1 [expr {$x - $riser_width / 2}]
    set x2 [expr {$x + $riser_width / 2}]
    rect m3 $x1 $y1 $x2 $y2
    riser_vias $net $x1 $y1 $x2 $y2
}

# Count the units of each device, so each unit gets its share of fingers
set unit_count [dict create]
foreach row $all_rows {
    foreach name $row {dict incr unit_count $name}
}



# Lay gate tracks bottom up from y, full width, and return their spans
proc gate_tracks {nets y half_width} {
    global gate_track gate_track_gap
    set track_y [dict create]
    foreach net $nets {
        wire $net m2 -$half_width $y $half_width [expr {$y + $gate_track}]
        dict set track_y $net [list $y [expr {$y + $gate_track}]]
        set y [expr {$y + $gate_track + $gate_track_gap}]
    }
    return $track_y
}


# Start the cell
file mkdir build/layout
cd build/layout
load coeva_core
units internal
snap internal
set port_order {in_p in_n drive_p drive_n load_p load_n bias_gm vdd vss}
set dummy_straps {}

# Size the cell from the tail rows, which are the widest
set pitch_extra [expr {2 * [dict get $sky130::ruleset gate_to_diffcont]}]
set tail_units [llength [lindex $tail_rows 0]]
set tail_unit_fingers [expr {$tail_fingers / [dict get $unit_count T1]}]
set tail_half [expr {($tail_units * ($tail_unit_fingers * ($tail_length + $pitch_extra) + 0.29) \
    + ($tail_units - 1) * $unit_gap) / 2}]
set bias_x [expr {-$tail_half - 1.4}]
set ring_half [expr {$tail_half + 1.9 + $ring_clearance}]
set cell_half [expr {$ring_half + 0.6}]

# Place the tail rows
puts "coeva_core: tail rows"
set y 0
set tail_strips {}
foreach row $tail_rows {
    lassign [mos_row $row $y top {vss s_p s_n}] edge placed
    rect m1 $bias_x [expr {$edge - 0.23}] [lindex $placed end 1] $edge
    lappend tail_strips $edge
    tap_strip [expr {$edge + $row_gap / 2}]
    set y [expr {$edge + $row_gap}]
}
rect m1 [expr {$bias_x - 0.5}] [expr {[lindex $tail_strips 0] - 0.23}] \
    [expr {$bias_x + 0.5}] [lindex $tail_strips end]
pin bias_gm m1 [expr {$bias_x - 0.5}] [expr {[lindex $tail_strips 0] - 0.23}] \
    [expr {$bias_x + 0.5}] [lindex $tail_strips end]

# Place the degeneration resistor across the axis, heads toward the sources
puts "coeva_core: degeneration resistor"
set degeneration [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    w $degeneration_width l $degeneration_length guard 0]
set y [expr {$y + $block_gap / 2 + $degeneration_width / 2}]
box values 0um [on_grid $y]um 0um [on_grid $y]um
getcell $degeneration 90 child 0 0
set head_x [expr {($degeneration_length - 0.16) / 2 + 1.08}]
foreach net {s_p s_n} x [list -$head_x $head_x] {
    via 1 [expr {$x - 0.7}] [expr {$y - 1.0}] [expr {$x + 0.7}] [expr {$y + 1.0}]
    wire $net m2 [expr {$x - 0.76}] [expr {$y - 1.06}] [expr {$x + 0.76}] [expr {$y + 1.06}]
}
set y [expr {$y + $degeneration_width / 2 + $block_gap}]

# Place the gm pair over its input tracks
puts "coeva_core: gm pair"
set input_tracks [gate_tracks {in_n in_p} $y $cell_half]
set y [expr {$y + 2 * $gate_track + $gate_track_gap + 0.35 + 0.44}]
lassign [mos_row $gm_row $y bottom {s_p s_n c_n c_p}] edge placed
gate_stubs $placed $edge bottom $input_tracks
lassign [dict get $input_tracks in_p] bottom top
pin in_p m2 -$cell_half $bottom [expr {-$cell_half + 1}] $top
lassign [dict get $input_tracks in_n] bottom top
pin in_n m2 [expr {$cell_half - 1}] $bottom $cell_half $top
set y [expr {$y + double($gm_width) / $gm_fingers}]
tap_strip [expr {$y + $row_gap / 2}]
set y [expr {$y + $row_gap}]

# Place the quad rows about the drive channel
puts "coeva_core: quad"
set quad_finger_width [expr {double($quad_width) / $quad_fingers}]
lassign [mos_row $quad_bottom $y top {load_p c_n load_n}] edge bottom_placed
set drive_tracks [gate_tracks {drive_n drive_p} [expr {$edge + 0.35}] $cell_half]
gate_stubs $bottom_placed $edge top $drive_tracks -0.5
set y [expr {$edge + 0.35 + 2 * $gate_track + $gate_track_gap + 0.35 + 0.44}]
lassign [mos_row $quad_top $y bottom {load_p c_p load_n}] edge top_placed
gate_stubs $top_placed $edge bottom $drive_tracks 0.5
lassign [dict get $drive_tracks drive_p] bottom top
pin drive_p m2 -$cell_half $bottom [expr {-$cell_half + 1}] $top
lassign [dict get $drive_tracks drive_n] bottom top
pin drive_n m2 [expr {$cell_half - 1}] $bottom $cell_half $top
set y [expr {$y + $quad_finger_width}]
tap_strip [expr {$y + $row_gap / 2}]
set y [expr {$y + $row_gap / 2 + $block_gap}]

# Place the loads with a dummy at each end
puts "coeva_core: loads"
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    w $load_width l $load_length nx [llength $load_row] guard 0]
set head_y [expr {($load_length - 0.16) / 2 + 1.08}]
set load_y [expr {$y + $head_y + 1.08}]
box values 0um [on_grid $load_y]um 0um [on_grid $load_y]um
getcell $load_cell child 0 0
set load_pitch [expr {$load_width + 0.48}]
set index 0
foreach name $load_row {
    set x [expr {($index - ([llength $load_row] - 1) / 2.0) * $load_pitch}]
    incr index
    if {$name eq "dummy"} {
        set outer [expr {$x < 0 ? -$ring_half : $ring_half}]
        foreach head_center [list [expr {$load_y - $head_y}] [expr {$load_y + $head_y}]] {
            rect m1 [expr {min($x, $outer)}] [expr {$head_center - 0.9}] \
                [expr {max($x, $outer)}] [expr {$head_center + 0.9}]
        }
        continue
    }
    set net [expr {$name eq "RL1" ? "load_p" : "load_n"}]
    set bottom_head [expr {$load_y - $head_y}]
    via 1 [expr {$x - 1.2}] [expr {$bottom_head - 0.7}] [expr {$x + 1.2}] [expr {$bottom_head + 0.7}]
    wire $net m2 [expr {$x - 1.26}] [expr {$bottom_head - 0.76}] \
        [expr {$x + 1.26}] [expr {$bottom_head + 0.76}]
    set top_head [expr {$load_y + $head_y}]
    via 1 [expr {$x - 1.2}] [expr {$top_head - 0.7}] [expr {$x + 1.2}] [expr {$top_head + 0.7}]
    lappend load_x $x
}
set top_head [expr {$load_y + $head_y}]
wire vdd m2 -$cell_half [expr {$top_head - 0.76}] $cell_half [expr {$top_head + 0.76}]
pin vdd m2 -$cell_half [expr {$top_head - 0.76}] $cell_half [expr {$top_head + 0.76}]
set cell_top [expr {$load_y + $head_y + 1.08 + $ring_clearance}]

# Drop the risers, which via to their own tracks and heads
puts "coeva_core: risers"
set load_high [expr {$load_y - $head_y + 0.76}]
riser load_p [lindex $load_x 0]
riser load_n [lindex $load_x 1]
foreach net {load_p load_n} x $load_x {
    pin $net m3 [expr {$x - $riser_width / 2}] [expr {$load_high - 1}] \
        [expr {$x + $riser_width / 2}] $load_high
}

# Run the quad source risers in the gaps between inner and outer quad units,
# clear of the drain columns, and run the c_n riser as high as the c_p riser,
# so that c_p and c_n carry the same metal and cross the same tracks
set c_x [expr {abs([lindex $top_placed 1 1] + [lindex $top_placed 1 5] \
    + [lindex $top_placed 2 1] - [lindex $top_placed 2 5]) / 2}]
set c_top [lindex [lsearch -all -inline -index 0 $wires c_p] end 5]
riser c_p -$c_x
riser c_n $c_x $c_top
riser s_p -$head_x
riser s_n $head_x

# Ring the core with substrate taps on vss
puts "coeva_core: substrate ring"
set ring_bottom [expr {-$ring_clearance - 0.3}]
set ring_top [expr {$cell_top + 0.3}]
box values [on_grid -$ring_half]um [on_grid $ring_bottom]um [on_grid $ring_half]um [on_grid $ring_top]um
sky130::subconn_guard_draw
ring_metal -$ring_half $ring_bottom $ring_half $ring_top
pin vss m1 [expr {-$ring_half - 0.5}] $ring_bottom [expr {-$ring_half + 0.5}] $ring_top

# Tie the quad dummies and the tail sources to the ring
tie_to_ring

# Write the GDS
puts "coeva_core: writing coeva_core.gds"
gds write coeva_core.gds
puts "coeva_core: done"
quit -noprompt
