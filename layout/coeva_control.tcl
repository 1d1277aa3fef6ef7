# COEVA control interface layout

source [file join [file dirname [info script]] draw.tcl]

# Device sizes in um, as in the coeva_control schematic
set pair_width 240
set pair_length 1
set pair_fingers 24
set tail_width 240
set tail_length 1
set tail_fingers 24
set resistor_width 2.85
set degeneration_length 24
set load_length 45.3
set shunt_length 47.2

# Unit order of each transistor row, left to right
set tail_row {T T T T}
set pair_bottom {dummy M7 M8 M8 M7 dummy}
set pair_top {dummy M8 M7 M7 M8 dummy}

# Resistor rows bottom up: name, length, left head net, right head net
set degeneration_rows [list \
    [list dummy $degeneration_length vss vss] \
    [list RE2A $degeneration_length re2_mid e_n] \
    [list RE2B $degeneration_length re2_mid e_n] \
    [list RE2C $degeneration_length re2_mid tail] \
    [list RE2D $degeneration_length re2_mid tail] \
    [list RE1D $degeneration_length tail re1_mid] \
    [list RE1C $degeneration_length tail re1_mid] \
    [list RE1B $degeneration_length e_p re1_mid] \
    [list RE1A $degeneration_length e_p re1_mid] \
    [list dummy $degeneration_length vss vss]]
set load_rows [list \
    [list dummy $load_length vss vss] \
    [list RC2D $load_length rc2_mid drive_p] \
    [list RC2C $load_length rc2_mid drive_p] \
    [list RC2B $load_length rc2_mid vdd] \
    [list RC2A $load_length rc2_mid vdd] \
    [list RS $shunt_length drive_n drive_p] \
    [list RC1A $load_length vdd rc1_mid] \
    [list RC1B $load_length vdd rc1_mid] \
    [list RC1C $load_length drive_n rc1_mid] \
    [list RC1D $load_length drive_n rc1_mid] \
    [list dummy $load_length vss vss]]

# Spacings in um
set unit_gap 0.6
set block_gap 2.4
set gate_track 0.6
set gate_track_gap 0.4
set track_width 0.5
set riser_width 0.6
set resistor_pitch [expr {$resistor_width + 0.48}]

# Riser columns in um from the axis
# drive_x lies where the load heads and the longer shunt's heads overlap.
set drive_x 24.125
set source_x 13.0
set tail_x 15.7
set vdd_x 27.0
set ring_half 29.2

# Devices: model, total width, length, fingers, drain, gate, source
set devices [dict create \
    M7 [list nfet_01v8_lvt $pair_width $pair_length $pair_fingers drive_n control_p e_p] \
    M8 [list nfet_01v8_lvt $pair_width $pair_length $pair_fingers drive_p control_n e_n] \
    T [list nfet_01v8_lvt $tail_width $tail_length $tail_fingers tail bias_control vss] \
    dummy [list nfet_01v8_lvt [expr {4 * $pair_width / $pair_fingers}] $pair_length 4 vss vss vss]]

set wires {}

# Run a metal3 riser from y1 to y2, with a via to each metal2 wire of its net
# that it crosses
proc riser {net x y1 y2} {
    global riser_width
    set x1 [expr {$x - $riser_width / 2}]
    set x2 [expr {$x + $riser_width / 2}]
    rect m3 $x1 $y1 $x2 $y2
    riser_vias $net $x1 $y1 $x2 $y2
}

# Span of the metal2 wires of a net, as {bottom top}
proc net_span {net} {
    global wires
    set own [lsearch -all -inline -index 0 $wires $net]
    set bottom [lindex [lsort -real -index 3 $own] 0 3]
    set top [lindex [lsort -real -index 5 $own] end 5]
    return [list $bottom $top]
}

# Join the head pads of a net, which sit in one column, with a metal2 bar
proc join_heads {net} {
    global wires
    set pads [lsort -real -index 3 [lsearch -all -inline -index 0 $wires $net]]
    lassign [lindex $pads 0] name layer x1 bottom x2
    wire $net m2 $x1 $bottom $x2 [lindex $pads end 5]
}

# Count the units of each device, so each unit gets its share of fingers
set unit_count [dict create]
foreach row [list $tail_row $pair_bottom $pair_top] {
    foreach name $row {dict incr unit_count $name}
}



# Place resistor rows, bodies horizontal, and pad their heads on metal2
#   dummies get both heads strapped to the ring on metal1
#   returns the top of the block
proc resistor_rows {rows y} {
    global resistor_width resistor_pitch ring_half
    foreach row $rows {
        lassign $row name length left right
        set center_y [expr {$y + $resistor_width / 2}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
            w $resistor_width l $length guard 0]
        box values 0um [on_grid $center_y]um 0um [on_grid $center_y]um
        getcell $cell 90 child 0 0
        set head_x [expr {($length - 0.16) / 2 + 1.08}]
        foreach net [list $left $right] x [list -$head_x $head_x] {
            if {$net eq "vss"} {
                set outer [expr {$x < 0 ? -$ring_half : $ring_half}]
                rect m1 [expr {min($x, $outer)}] [expr {$center_y - 0.9}] \
                    [expr {max($x, $outer)}] [expr {$center_y + 0.9}]
                continue
            }
            via 1 [expr {$x - 0.7}] [expr {$center_y - 1.0}] [expr {$x + 0.7}] [expr {$center_y + 1.0}]
            wire $net m2 [expr {$x - 0.76}] [expr {$center_y - 1.06}] \
                [expr {$x + 0.76}] [expr {$center_y + 1.06}]
        }
        set y [expr {$y + $resistor_pitch}]
    }
    return [expr {$y - 0.48}]
}

# Start the cell
file mkdir build/layout
cd build/layout
load coeva_control
units internal
snap internal
set port_order {control_p control_n drive_p drive_n bias_control vdd vss}
set dummy_straps {}

# Place the degeneration resistors, interdigitated between end dummies
puts "coeva_control: degeneration"
set degeneration_y 0
set y [resistor_rows $degeneration_rows $degeneration_y]

# Take the tail heads out to the riser column of their side, and join each
# degeneration resistor's middle heads
foreach pad [lsearch -all -inline -index 0 $wires tail] {
    lassign $pad name layer x1 y1 x2 y2
    set center_x [expr {($x1 + $x2) / 2}]
    set center_y [expr {($y1 + $y2) / 2}]
    if {$center_x < 0} {
        wire tail m2 [expr {-$tail_x - 0.4}] [expr {$center_y - 0.5}] $center_x [expr {$center_y + 0.5}]
    } else {
        wire tail m2 $center_x [expr {$center_y - 0.5}] [expr {$tail_x + 0.4}] [expr {$center_y + 0.5}]
    }
}
join_heads re1_mid
join_heads re2_mid
tap_strip [expr {$y + $block_gap / 2}]
set y [expr {$y + $block_gap + 0.4}]

# Place the tail row, gates toward the degeneration
puts "coeva_control: tail"
lassign [mos_row $tail_row $y bottom {tail vss}] edge placed
set tail_left [expr {[lindex $placed 0 1] - [lindex $placed 0 5]}]
set bias_x [expr {$tail_left - 1.4}]
rect m1 [expr {$bias_x - 0.5}] $edge [lindex $placed end 1] [expr {$edge + 0.23}]
rect m1 [expr {$bias_x - 0.5}] $edge [expr {$bias_x + 0.5}] [expr {$y + 4}]
set bias_pin [list [expr {$bias_x - 0.5}] $edge [expr {$bias_x + 0.5}] [expr {$y + 4}]]
set y [expr {$y + double($tail_width) / $tail_fingers}]
tap_strip [expr {$y + $block_gap / 2}]
set y [expr {$y + $block_gap}]

# Place the pair rows about the gate channel, in common centroid
puts "coeva_control: pair"
lassign [mos_row $pair_bottom $y top {e_n e_p drive_n drive_p}] edge bottom_placed bottom_tracks
set channel_y [expr {$edge + 0.35}]
set gate_y [dict create]
foreach net {control_n control_p} {
    wire $net m2 -$ring_half $channel_y $ring_half [expr {$channel_y + $gate_track}]
    dict set gate_y $net [list $channel_y [expr {$channel_y + $gate_track}]]
    set channel_y [expr {$channel_y + $gate_track + $gate_track_gap}]
}
gate_stubs $bottom_placed $edge top $gate_y -0.5
set y [expr {$channel_y - $gate_track_gap + 0.35 + 0.44}]
lassign [mos_row $pair_top $y bottom {drive_n drive_p e_n e_p}] edge top_placed top_tracks
gate_stubs $top_placed $edge bottom $gate_y 0.5
set y [expr {$y + double($pair_width) / $pair_fingers}]

# Extend each row's drive tracks out to their riser columns, mirrored
foreach track_y [list $bottom_tracks $top_tracks] {
    lassign [dict get $track_y drive_n] bottom top
    wire drive_n m2 [expr {-$drive_x - 0.4}] $bottom -$source_x $top
    lassign [dict get $track_y drive_p] bottom top
    wire drive_p m2 $source_x $bottom [expr {$drive_x + 0.4}] $top
}
tap_strip [expr {$y + $block_gap / 2}]
set y [expr {$y + $block_gap}]

# Place the loads and the shunt between end dummies
puts "coeva_control: loads"
set load_y $y
set load_top [resistor_rows $load_rows $load_y]

# Take the vdd heads out to the vdd rails, and join each load's middle heads
foreach pad [lsearch -all -inline -index 0 $wires vdd] {
    lassign $pad name layer x1 y1 x2 y2
    set center_y [expr {($y1 + $y2) / 2}]
    if {$x1 < 0} {
        wire vdd m2 [expr {-$vdd_x - 0.3}] [expr {$center_y - 0.5}] $x1 [expr {$center_y + 0.5}]
    } else {
        wire vdd m2 $x2 [expr {$center_y - 0.5}] [expr {$vdd_x + 0.3}] [expr {$center_y + 0.5}]
    }
}
join_heads rc1_mid
join_heads rc2_mid

# Strap the rails over the block
# Both rails run the same span, so that each passes three drive heads of its side
set rail_bottom [expr {$load_y + $resistor_pitch + $resistor_width / 2 - 0.5}]
set strap_y [expr {$load_top + 0.8}]
wire vdd m2 [expr {-$vdd_x - 0.3}] $rail_bottom [expr {-$vdd_x + 0.3}] [expr {$strap_y + 1.2}]
wire vdd m2 [expr {$vdd_x - 0.3}] $rail_bottom [expr {$vdd_x + 0.3}] [expr {$strap_y + 1.2}]
wire vdd m2 [expr {-$vdd_x - 0.3}] $strap_y [expr {$vdd_x + 0.3}] [expr {$strap_y + 1.2}]
set cell_top [expr {$strap_y + 1.2 + 1.0}]

# Drop the risers; each pair of them runs the same span, so the two sides
# see the same metal and cross the same tracks
puts "coeva_control: risers"
set drive_bottom [expr {min([lindex [net_span drive_n] 0], [lindex [net_span drive_p] 0])}]
set drive_top [expr {max([lindex [net_span drive_n] 1], [lindex [net_span drive_p] 1])}]
riser drive_n -$drive_x $drive_bottom $drive_top
riser drive_p $drive_x $drive_bottom $drive_top
set source_bottom [expr {min([lindex [net_span e_p] 0], [lindex [net_span e_n] 0])}]
set source_top [expr {max([lindex [net_span e_p] 1], [lindex [net_span e_n] 1])}]
riser e_p -$source_x $source_bottom $source_top
riser e_n $source_x $source_bottom $source_top
set tail_bottom [lindex [net_span tail] 0]
set tail_top [lindex [net_span tail] 1]
riser tail -$tail_x $tail_bottom $tail_top
riser tail $tail_x $tail_bottom $tail_top

# Ring the cell with substrate taps on vss
puts "coeva_control: substrate ring"
set ring_bottom [expr {$degeneration_y - 1.5}]
set ring_top $cell_top
box values [on_grid -$ring_half]um [on_grid $ring_bottom]um [on_grid $ring_half]um [on_grid $ring_top]um
sky130::subconn_guard_draw
ring_metal -$ring_half $ring_bottom $ring_half $ring_top

# Tie the pair dummies and the tail sources to the ring
tie_to_ring

# Label the ports in order
lassign [dict get $gate_y control_p] bottom top
pin control_p m2 -$ring_half $bottom [expr {-$ring_half + 1}] $top
lassign [dict get $gate_y control_n] bottom top
pin control_n m2 [expr {$ring_half - 1}] $bottom $ring_half $top
pin drive_p m3 [expr {$drive_x - $riser_width / 2}] [expr {$drive_top - 1}] \
    [expr {$drive_x + $riser_width / 2}] $drive_top
pin drive_n m3 [expr {-$drive_x - $riser_width / 2}] [expr {$drive_top - 1}] \
    [expr {-$drive_x + $riser_width / 2}] $drive_top
pin bias_control m1 {*}$bias_pin
pin vdd m2 [expr {-$vdd_x - 0.3}] $strap_y [expr {$vdd_x + 0.3}] [expr {$strap_y + 1.2}]
pin vss m1 [expr {-$ring_half - 0.5}] $ring_bottom [expr {-$ring_half + 0.5}] $ring_top

# Write the GDS
puts "coeva_control: writing coeva_control.gds"
gds write coeva_control.gds
puts "coeva_control: done"
quit -noprompt
