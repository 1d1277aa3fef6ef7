# COEVA buffer layout

source [file join [file dirname [info script]] draw.tcl]

# Device sizes in um, as in the coeva_buffer schematic
set follower_width 20
set follower_length 0.18
set sink_width 50
set sink_length 0.5
set fingers 2

# Column pitch and diffusion offset from the cell origin, as the kit's generator
# draws them. The short follower gets 10 nm more pitch than its length plus
# contact spacing, and contacts on both ends, alternating finger by finger.
set follower_pitch 0.48
set sink_pitch 0.79
set sink_offset 0.155

# Spacings in um, the deep n-wells at their least spacing of 6.3 um
set tap_clearance 0.9
set gate_loop_x 1.1
set well_clearance 0.5
set well_overlap 1.03
set well_outside 0.4
set well_spacing 6.3
set sink_to_well 1.5
set bias_gap 1.0
set track_width 0.5
set riser_width 0.6
set ring_clearance 1.5

# List the column centres of a device, sources on the outer columns
proc columns {center pitch} {
    global fingers
    set first [expr {$center - $fingers * $pitch / 2}]
    set result {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend result [expr {$first + $column * $pitch}]
    }
    return $result
}

# Return half the diffusion width of a device
proc device_half {pitch} {
    global fingers
    return [expr {$fingers * $pitch / 2 + 0.145}]
}

# Paint a box on the half on side (-1 or 1), x measured outward from the axis
proc side_rect {side layer x1 y1 x2 y2} {
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# Drop a via the same way
proc side_via {side level x1 y1 x2 y2} {
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    via $level [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# Place a transistor with its diffusion from y up, mirrored on the right half
proc place_device {side x y width length top bottom offset} {
    global fingers
    set finger_width [expr {double($width) / $fingers}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $finger_width l $length nf $fingers guard 0 topc $top botc $bottom]
    set center_x [on_grid [expr {$side * $x}]]
    set center_y [on_grid [expr {$y + $finger_width / 2 - $offset}]]
    box values ${center_x}um ${center_y}um ${center_x}um ${center_y}um
    if {$side > 0} {
        getcell $cell h child 0 0
    } else {
        getcell $cell child 0 0
    }
}

# Join a device's gate pads with a metal1 strip
proc gate_strip {side x pitch length pad_y} {
    set pad_half [expr {$length / 2 - 0.02}]
    set column_x [columns $x $pitch]
    set left [expr {[lindex $column_x 0] + $pitch / 2 - $pad_half}]
    set right [expr {[lindex $column_x end] - $pitch / 2 + $pad_half}]
    side_rect $side m1 $left [expr {$pad_y - 0.115}] $right [expr {$pad_y + 0.115}]
}

# Lay a metal2 track from x1 to x2 and via it to the device columns of its net
#   role names the columns that join it: source (outer) or drain (inner)
proc track {side x pitch role x1 x2 y} {
    global track_width
    set bottom [expr {$y - $track_width / 2}]
    set top [expr {$y + $track_width / 2}]
    side_rect $side m2 $x1 $bottom $x2 $top
    set index 0
    foreach column_x [columns $x $pitch] {
        set own [expr {$index % 2 == 0 ? "source" : "drain"}]
        incr index
        if {$own ne $role} continue
        side_via $side 1 [expr {$column_x - 0.13}] [expr {$bottom + 0.06}] \
            [expr {$column_x + 0.13}] [expr {$top - 0.06}]
    }
}

# Start the cell
file mkdir build/layout
cd build/layout
load coeva_buffer
units internal
snap internal
set port_order {load_p load_n out_p out_n bias_buffer vdd vss}

# Size the isolated wells from the follower outward
set follower_finger [expr {double($follower_width) / $fingers}]
set sink_finger [expr {double($sink_width) / $fingers}]
set body_half [expr {[device_half $follower_pitch] + $tap_clearance + 0.085}]
set well_inset [expr {$well_overlap + $well_clearance + 0.085}]
set well_half [expr {$body_half + $well_inset}]
set device_x [on_grid [expr {$well_half + $well_spacing / 2 + 0.05}]]

# Stack the rows from the bias track up
set bias_y [expr {-$bias_gap - $track_width / 2}]
set sink_y 0
set well_bottom [expr {$sink_y + $sink_finger + $sink_to_well + $well_outside}]
set body_bottom [expr {$well_bottom + $well_inset}]
set follower_y [expr {$body_bottom + 0.085 + $tap_clearance}]
set body_top [expr {$follower_y + $follower_finger + $tap_clearance + 0.085}]
set well_top [expr {$body_top + $well_inset}]
set ring_half [expr {$device_x + $well_half + $well_outside + $ring_clearance}]
set ring_bottom [expr {$bias_y - $track_width / 2 - 0.8}]
set ring_top [expr {$well_top + $well_outside + $ring_clearance}]
set cell_half [expr {$ring_half + 0.6}]
set cell_top [expr {$ring_top + 0.6}]

# Track heights over the devices
set sink_ground_y [expr {$sink_y + 1.0}]
set sink_output_y [expr {$sink_y + $sink_finger - 1.0}]
set follower_output_y [expr {$follower_y + 1.0}]
set follower_supply_y [expr {$follower_y + $follower_finger - 1.0}]

# Gate pad rows
set pad_offset [dict get $sky130::ruleset gate_to_polycont]
set sink_pad_y [expr {$sink_y - $pad_offset}]
set low_pad_y [expr {$follower_y - $pad_offset}]
set high_pad_y [expr {$follower_y + $follower_finger + $pad_offset}]

foreach side {-1 1} suffix {p n} {
    set x $device_x
    set center [expr {$side * $x}]

    # Place the sink and tie its gate down to the bias track
    puts "coeva_buffer: sink $suffix"
    place_device $side $x $sink_y $sink_width $sink_length 0 1 $sink_offset
    gate_strip $side $x $sink_pitch $sink_length $sink_pad_y
    side_rect $side m1 [expr {$x - 0.25}] [expr {$bias_y - $track_width / 2}] \
        [expr {$x + 0.25}] [expr {$sink_pad_y + 0.085}]
    side_via $side 1 [expr {$x - 0.19}] [expr {$bias_y - $track_width / 2 + 0.06}] \
        [expr {$x + 0.19}] [expr {$bias_y + $track_width / 2 - 0.06}]
    set sink_half [device_half $sink_pitch]
    track $side $x $sink_pitch drain [expr {$x - $sink_half}] [expr {$x + $sink_half}] $sink_output_y

    # Sink the sources into the ground track, which runs to both ring sides
    track $side $x $sink_pitch source 0 $ring_half $sink_ground_y

    # Isolate the follower in its own p-well over deep n-well, n-well ring on vdd
    puts "coeva_buffer: follower $suffix"
    box values [on_grid [expr {$center - $well_half}]]um [on_grid $well_bottom]um \
        [on_grid [expr {$center + $well_half}]]um [on_grid $well_top]um
    sky130::deep_nwell_draw
    ring_metal [expr {$center - $well_half - 0.03}] [expr {$well_bottom - 0.03}] \
        [expr {$center + $well_half + 0.03}] [expr {$well_top + 0.03}] \
        {left right bottom top} 0.6

    # Ring the follower with p-taps, which carry its body
    box values [on_grid [expr {$center - $body_half}]]um [on_grid $body_bottom]um \
        [on_grid [expr {$center + $body_half}]]um [on_grid $body_top]um
    sky130::subconn_guard_draw
    ring_metal [expr {$center - $body_half}] $body_bottom \
        [expr {$center + $body_half}] $body_top {left right} 0.6

    # Place the follower and loop its outer bottom pad round to its inner top pad
    place_device $side $x $follower_y $follower_width $follower_length 1 1 0
    set loop_x [expr {$x + $gate_loop_x}]
    side_rect $side m1 [expr {$x + 0.095}] [expr {$low_pad_y - 0.115}] \
        $loop_x [expr {$low_pad_y + 0.115}]
    side_rect $side m1 [expr {$loop_x - 0.23}] [expr {$low_pad_y - 0.115}] \
        $loop_x [expr {$high_pad_y + 0.115}]
    side_rect $side m1 [expr {$x - 0.385}] [expr {$high_pad_y - 0.115}] \
        $loop_x [expr {$high_pad_y + 0.115}]

    # Strap the follower's source to its body ring, and its drain to vdd
    track $side $x $follower_pitch source [expr {$x - $body_half - 0.3}] \
        [expr {$x + $body_half + 0.3}] $follower_output_y
    foreach edge [list [expr {$x - $body_half}] [expr {$x + $body_half}]] {
        side_via $side 1 [expr {$edge - 0.19}] [expr {$follower_output_y - 0.19}] \
            [expr {$edge + 0.19}] [expr {$follower_output_y + 0.19}]
    }
    set well_edge [expr {$well_half + 0.03}]
    track $side $x $follower_pitch drain [expr {$x - $well_edge - 0.3}] \
        [expr {$x + $well_edge + 0.3}] $follower_supply_y
    foreach edge [list [expr {$x - $well_edge}] [expr {$x + $well_edge}]] {
        side_via $side 1 [expr {$edge - 0.19}] [expr {$follower_supply_y - 0.19}] \
            [expr {$edge + 0.19}] [expr {$follower_supply_y + 0.19}]
    }

    # Run the load input up from the inner top pad to the top edge. The via
    # sits above the pad row, clear of the column ends.
    set input_x [expr {$x - 0.24}]
    set input_y [expr {$high_pad_y + 0.2}]
    side_via $side 1 [expr {$input_x - 0.13}] [expr {$input_y - 0.13}] \
        [expr {$input_x + 0.13}] [expr {$input_y + 0.13}]
    side_rect $side m2 [expr {$input_x - 0.25}] [expr {$input_y - 0.19}] \
        [expr {$input_x + 0.25}] $cell_top
    set input_center [expr {$side * $input_x}]
    pin load_$suffix m2 [expr {$input_center - 0.25}] [expr {$cell_top - 1}] \
        [expr {$input_center + 0.25}] $cell_top

    # Join follower source and sink drain with one metal3 riser
    set riser_bottom [expr {$sink_output_y - $track_width / 2}]
    set riser_top [expr {$follower_output_y + $track_width / 2}]
    side_rect $side m3 [expr {$x - $riser_width / 2}] $riser_bottom \
        [expr {$x + $riser_width / 2}] $riser_top
    foreach y [list $sink_output_y $follower_output_y] {
        side_via $side 2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    pin out_$suffix m3 [expr {$center - $riser_width / 2}] $riser_bottom \
        [expr {$center + $riser_width / 2}] $riser_top
}

# Join the supplies across the axis
puts "coeva_buffer: bias and supply"
rect m2 -$cell_half [expr {$bias_y - $track_width / 2}] $cell_half [expr {$bias_y + $track_width / 2}]
pin bias_buffer m2 -$cell_half [expr {$bias_y - $track_width / 2}] \
    [expr {-$cell_half + 1}] [expr {$bias_y + $track_width / 2}]
set supply_half [expr {$device_x + $well_half + 0.33}]
rect m2 -$supply_half [expr {$follower_supply_y - $track_width / 2}] \
    $supply_half [expr {$follower_supply_y + $track_width / 2}]
pin vdd m2 -$supply_half [expr {$follower_supply_y - $track_width / 2}] \
    $supply_half [expr {$follower_supply_y + $track_width / 2}]

# Ring the cell with substrate taps on vss
puts "coeva_buffer: substrate ring"
box values [on_grid -$ring_half]um [on_grid $ring_bottom]um [on_grid $ring_half]um [on_grid $ring_top]um
sky130::subconn_guard_draw
ring_metal -$ring_half $ring_bottom $ring_half $ring_top {left right bottom top} 1.0
foreach x [list -$ring_half $ring_half] {
    via 1 [expr {$x - 0.35}] [expr {$sink_ground_y - $track_width / 2 + 0.06}] \
        [expr {$x + 0.35}] [expr {$sink_ground_y + $track_width / 2 - 0.06}]
}
pin vss m1 [expr {-$ring_half - 0.5}] $ring_bottom [expr {-$ring_half + 0.5}] $ring_top

# Write the GDS
puts "coeva_buffer: writing coeva_buffer.gds"
gds write coeva_buffer.gds
puts "coeva_buffer: done"
quit -noprompt
