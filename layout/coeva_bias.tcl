# COEVA bias layout

source [file join [file dirname [info script]] draw.tcl]

# Devices: fingers in each unit, drain, gate, source
set devices [dict create \
    D0 {1 iref iref vss} \
    M0 {1 pmir iref vss} \
    DG {2 bias_gm bias_gm vss} \
    DB {1 bias_buffer bias_buffer vss} \
    MR {1 replica replica vss} \
    MX {4 track replica degen} \
    DC {3 bias_control bias_control vss} \
    P0 {1 pmir pmir vdd} \
    P1 {1 bias_gm pmir vdd} \
    P2 {1 replica pmir vdd} \
    P3 {1 bias_buffer pmir vdd} \
    PT {1 track track vdd} \
    PC {1 bias_control track vdd}]

# Rows from the bottom up: model, finger width, length, units, tracks, gate tracks
# DG and DC keep the length and nearly the finger width of the tails that they feed,
# and every device sits unrotated with its gate contacts on top, as the tails do in
# the core. DB keeps the sinks' length only, since its narrow finger is set by the schematic.
set rows {
    {nfet_01v8_lvt 10 1 {dummy DC dummy} {vss bias_control} {bias_control}}
    {nfet_01v8 9.25 1.5 {dummy DG dummy} {vss bias_gm} {bias_gm}}
    {nfet_01v8 4.1 0.5 {dummy DB dummy} {vss bias_buffer} {bias_buffer}}
    {nfet_01v8 4 1 {dummy D0 M0 dummy} {vss iref pmir} {iref}}
    {nfet_01v8_lvt 4.8 0.7 {dummy MX MR MX dummy} {vss degen track replica} {replica}}
}
set pmos_row {pfet_01v8 8 1 {dummy P1 P2 P0 P3 dummy PT PC dummy}
    {vdd pmir bias_gm replica bias_buffer track bias_control} {pmir track}}

# Risers in the channel right of the rows, left to right
set riser_nets {iref pmir replica track bias_gm bias_buffer bias_control}

# Tracking resistor
set resistor_width 2.85
set resistor_length 46

# Spacings in um
set unit_gap 0.6
set gate_track 0.6
set gate_track_gap 0.4
set riser_width 0.6
set riser_pitch 1.2
set ring_clearance 1.2
set track_width 0.5

set wires {}

# Drop a metal3 riser over the span of a net's metal2 wires, with a via to each
proc riser {net x} {
    global wires riser_width
    set own [lsearch -all -inline -index 0 $wires $net]
    set y1 [tcl::mathfunc::min {*}[lmap item $own {lindex $item 3}]]
    set y2 [tcl::mathfunc::max {*}[lmap item $own {lindex $item 5}]]
    set x1 [expr {$x - $riser_width / 2}]
    set x2 [expr {$x + $riser_width / 2}]
    rect m3 $x1 $y1 $x2 $y2
    riser_vias $net $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Measure a row's units as {name fingers half}
proc row_units {row} {
    global devices unit_gap
    lassign $row model finger_width length names
    set pitch [expr {$length + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set units {}
    set width [expr {-$unit_gap}]
    foreach name $names {
        set fingers [expr {$name eq "dummy" ? 1 : [lindex [dict get $devices $name] 0]}]
        set half [expr {$fingers * $pitch / 2 + 0.145}]
        lappend units [list $name $fingers $half]
        set width [expr {$width + 2 * $half + $unit_gap}]
    }
    return [list $units $width $pitch]
}

# Place one row, gate contacts on top, with full-width metal2 tracks over it for
# its sources and drains and above it for its gates
#   returns the top of its gate tracks
proc mos_row {row y supply} {
    global devices unit_gap track_left track_right track_width gate_track gate_track_gap
    lassign $row model finger_width length names tracks gates
    lassign [row_units $row] units width pitch
    set center_y [expr {$y + $finger_width / 2.0}]
    set pad_y [expr {$center_y + $finger_width / 2.0 + [dict get $sky130::ruleset gate_to_polycont]}]
    set edge [expr {$pad_y + 0.115}]

    # lay the source and drain tracks
    set slot [expr {($finger_width - 0.2) / [llength $tracks]}]
    set half [expr {min($slot / 2 - 0.2, $track_width / 2)}]
    set track_y [dict create]
    set index 0
    foreach net $tracks {
        set middle [expr {$y + 0.1 + ($index + 0.5) * $slot}]
        wire $net m2 $track_left [expr {$middle - $half}] $track_right [expr {$middle + $half}]
        dict set track_y $net [list [expr {$middle - $half}] [expr {$middle + $half}]]
        incr index
    }

    # lay the gate tracks
    set gate_y [dict create]
    set bottom [expr {$edge + 0.35}]
    foreach net $gates {
        set top [expr {$bottom + $gate_track}]
        wire $net m2 $track_left $bottom $track_right $top
        dict set gate_y $net [list $bottom $top]
        set bottom [expr {$top + $gate_track_gap}]
    }
    set gates_top $top

    # place the units and strap them
    set x [expr {-$width / 2}]
    foreach unit $units {
        lassign $unit name fingers unit_half
        set center_x [on_grid [expr {$x + $unit_half}]]
        set x [expr {$x + 2 * $unit_half + $unit_gap}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $finger_width l $length nf $fingers guard 0 topc 1 botc 0]
        box values ${center_x}um [on_grid $center_y]um ${center_x}um [on_grid $center_y]um
        getcell $cell child 0 0

        set first [expr {$center_x - $fingers * $pitch / 2}]
        set last [expr {$first + $fingers * $pitch}]
        set pad_half [expr {$length / 2 - 0.02}]
        rect m1 [expr {$first + $pitch / 2 - $pad_half}] [expr {$pad_y - 0.115}] \
            [expr {$last - $pitch / 2 + $pad_half}] $edge

        # short a dummy to the supply track
        if {$name eq "dummy"} {
            rect m1 [expr {$first - 0.115}] $y [expr {$last + 0.115}] $edge
            lassign [dict get $track_y $supply] bottom top
            via 1 [expr {$center_x - 0.19}] [expr {$bottom + 0.06}] \
                [expr {$center_x + 0.19}] [expr {$top - 0.06}]
            continue
        }

        # strap sources on even columns and drains on odd ones
        lassign [dict get $devices $name] fingers drain gate source
        for {set column 0} {$column <= $fingers} {incr column} {
            set net [expr {$column % 2 == 0 ? $source : $drain}]
            set column_x [expr {$first + $column * $pitch}]
            lassign [dict get $track_y $net] bottom top
            via 1 [expr {$column_x - 0.13}] [expr {$bottom + 0.06}] \
                [expr {$column_x + 0.13}] [expr {$top - 0.06}]
        }

        # run the gate stub up to its track
        lassign [dict get $gate_y $gate] bottom top
        rect m1 [expr {$center_x - 0.25}] [expr {$edge - 0.2}] [expr {$center_x + 0.25}] $top
        via 1 [expr {$center_x - 0.19}] [expr {$bottom + 0.06}] \
            [expr {$center_x + 0.19}] [expr {$top - 0.06}]
    }
    return $gates_top
}

# Lay a substrate tap strip from the resistor column to the right side of the ring
proc right_tap_strip {y} {
    global strip_left ring_right
    rect li $strip_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
    rect psc [expr {$strip_left + 0.3}] [expr {$y - 0.085}] \
        [expr {$ring_right - 0.5}] [expr {$y + 0.085}]
    rect psd $strip_left [expr {$y - 0.2}] $ring_right [expr {$y + 0.2}]
}

# Start the cell
file mkdir build/layout
cd build/layout
load coeva_bias
units internal
snap internal
set port_order {iref bias_gm bias_control bias_buffer bias_track vdd vss}

# Size the cell from the widest row, with the resistor on the left and the risers on the right
set row_half 0
foreach row [concat $rows [list $pmos_row]] {
    set row_half [expr {max($row_half, [lindex [row_units $row] 1] / 2)}]
}
set well_half [expr {$row_half + 1.2}]
set riser_left [expr {$well_half + 1.0}]
set ring_right [expr {$riser_left + [llength $riser_nets] * $riser_pitch + $ring_clearance}]
set resistor_x [expr {-$well_half - 1.0 - $resistor_width / 2 - 0.6}]
set strip_left [expr {$resistor_x + $resistor_width / 2 + 1.2}]
set ring_left [expr {$resistor_x - $resistor_width / 2 - 0.6 - $ring_clearance}]
set track_left $ring_left
set track_right $ring_right
set ring_bottom [expr {-$ring_clearance - 0.3}]

# Place the nfet rows with a tap strip above each
puts "coeva_bias: nfet rows"
set y 0
foreach row $rows {
    set top [mos_row $row $y vss]
    right_tap_strip [expr {$top + 0.6}]
    set y [expr {$top + 1.5}]
}

# Place the pfet mirror in its own n-well, ringed by n-taps on vdd
puts "coeva_bias: pfet mirror"
set well_bottom [expr {$y + 0.6}]
set top [mos_row $pmos_row [expr {$well_bottom + 1.2}] vdd]
set well_top [expr {$top + 0.8}]
box values [on_grid -$well_half]um [on_grid $well_bottom]um [on_grid $well_half]um [on_grid $well_top]um
sky130::nwell_draw
ring_metal -$well_half $well_bottom $well_half $well_top
foreach item [lsearch -all -inline -index 0 $wires vdd] {
    lassign $item net layer x1 y1 x2 y2
    foreach x [list -$well_half $well_half] {
        via 1 [expr {$x - 0.35}] [expr {$y1 + 0.06}] [expr {$x + 0.35}] [expr {$y2 - 0.06}]
    }
}
pin vdd m1 [expr {-$well_half - 0.5}] $well_bottom [expr {-$well_half + 0.5}] $well_top
set ring_top [expr {$well_top + 0.8 + $ring_clearance}]

# Place the tracking resistor in the left column, its top head under the degen track
puts "coeva_bias: tracking resistor"
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    w $resistor_width l $resistor_length guard 0]
set head_y [expr {($resistor_length - 0.16) / 2 + 1.08}]
lassign [lindex [lsearch -all -inline -index 0 $wires degen] 0] net layer x1 degen_bottom x2 degen_top
set top_head [expr {($degen_bottom + $degen_top) / 2}]
set resistor_y [expr {$top_head - $head_y}]
set bottom_head [expr {$resistor_y - $head_y}]
box values [on_grid $resistor_x]um [on_grid $resistor_y]um [on_grid $resistor_x]um [on_grid $resistor_y]um
getcell $resistor child 0 0
via 1 [expr {$resistor_x - 1.2}] [expr {$degen_bottom + 0.06}] [expr {$resistor_x + 1.2}] [expr {$degen_top - 0.06}]
rect m1 [expr {$ring_left - 0.5}] [expr {$bottom_head - 0.7}] $resistor_x [expr {$bottom_head + 0.7}]
set ring_bottom [expr {min($ring_bottom, $bottom_head - 1.08 - $ring_clearance - 0.3)}]

# Drop the risers and label the outputs on them
# The track net leaves the cell as bias_track, the gate of PT for the DAC's mirrors.
puts "coeva_bias: risers"
set x [expr {$riser_left + $riser_pitch / 2}]
foreach net $riser_nets {
    lassign [riser $net $x] x1 y1 x2 y2
    set port [expr {$net eq "track" ? "bias_track" : $net}]
    if {$port in $port_order} {
        pin $port m3 $x1 $y1 $x2 [expr {$y1 + 1}]
    }
    set x [expr {$x + $riser_pitch}]
}

# Ring the cell with substrate taps on vss
puts "coeva_bias: substrate ring"
box values [on_grid $ring_left]um [on_grid $ring_bottom]um [on_grid $ring_right]um [on_grid $ring_top]um
sky130::subconn_guard_draw
ring_metal $ring_left $ring_bottom $ring_right $ring_top
foreach item [lsearch -all -inline -index 0 $wires vss] {
    lassign $item net layer x1 y1 x2 y2
    foreach x [list $ring_left $ring_right] {
        via 1 [expr {$x - 0.35}] [expr {$y1 + 0.06}] [expr {$x + 0.35}] [expr {$y2 - 0.06}]
    }
}
pin vss m1 [expr {$ring_left - 0.5}] $ring_bottom [expr {$ring_left + 0.5}] $ring_top

# Write the GDS
puts "coeva_bias: writing coeva_bias.gds"
gds write coeva_bias.gds
puts "coeva_bias: done"
quit -noprompt
