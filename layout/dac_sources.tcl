# COEVA DAC current sources and centre replica

# Devices: model, total width, length, fingers, drain, gate, source
set dac_source_devices [dict create \
    PS1 {pfet_01v8 8 1 1 tap_p33 bias_track vdd} \
    PS2 {pfet_01v8 8 1 1 tap_p33 bias_track vdd} \
    PK1 {pfet_01v8 8 1 1 sink bias_track vdd} \
    PK2 {pfet_01v8 8 1 1 sink bias_track vdd} \
    PR {pfet_01v8 8 1 1 centre bias_track vdd} \
    DN {nfet_01v8 16 1 2 sink sink vss} \
    MN {nfet_01v8 16 1 2 tap_n33 sink vss} \
    MR {nfet_01v8_lvt 60 1 6 centre centre replica_source}]

# Unit order of each transistor row, left to right
set dac_pfet_row {dummy PS1 PK1 PR PK2 PS2 dummy}
set dac_mirror_row {dummy DN MN MN DN dummy}
set dac_replica_row {dummy MR dummy}

# Replica resistor stripes, left to right: name, length, bottom head net, top head net
set dac_stripe_width 2.85
set dac_stripes {
    {dummy 85 vss vss}
    {RM 85 vss replica_tail}
    {RR4 24 replica_tail replica_3}
    {RR3 24 replica_2 replica_3}
    {RR2 24 replica_2 replica_1}
    {RR1 24 replica_source replica_1}
    {dummy 24 vss vss}
}

# Spacings in um
set dac_unit_gap 0.6
set dac_track_width 1.0
set dac_gate_track 0.6
set dac_row_clearance 1.5
set dac_well_clearance 1.2
set dac_stripe_gap 0.48
set dac_riser_width 0.6
# The n-well keeps 1.3 um inside the box, so any well of the caller may abut it.
set dac_well_margin 1.3
set dac_edge_margin 0.4

# Save or restore the globals that mos_row, wire and tie_to_ring share with the caller
proc dac_save_globals {} {
    set saved {}
    foreach name {devices unit_count unit_gap track_width dummy_straps wires ring_half} {
        if {[info exists ::$name]} {
            lappend saved $name 1 [set ::$name]
        } else {
            lappend saved $name 0 {}
        }
    }
    return $saved
}

proc dac_restore_globals {saved} {
    foreach {name present value} $saved {
        if {$present} {
            set ::$name $value
        } else {
            unset -nocomplain ::$name
        }
    }
}

# Set the row globals for one row of units
proc dac_row_setup {row dummy_model dummy_width} {
    global devices unit_count dac_source_devices
    set devices $dac_source_devices
    set unit_count [dict create]
    foreach name $row {dict incr unit_count $name}
    set dummies [dict get $unit_count dummy]
    dict set devices dummy [list $dummy_model [expr {$dummies * $dummy_width}] 1 $dummies vss vss vss]
}

# Outer edges of a placed row, as {left right}
proc dac_row_span {placed} {
    set first [lindex $placed 0]
    set last [lindex $placed end]
    return [list [expr {[lindex $first 1] - [lindex $first 5]}] [expr {[lindex $last 1] + [lindex $last 5]}]]
}

# Span of a net's track in a list of wires, as {left bottom right top}
proc dac_track {net row_wires} {
    set item [lindex [lsearch -all -inline -index 0 $row_wires $net] 0]
    return [lrange $item 2 end]
}

# Strap a net's track to both sides of a ring with via1
proc dac_track_to_ring {net ring_x} {
    global wires
    lassign [dac_track $net $wires] left bottom right top
    rect m2 -$ring_x $bottom $ring_x $top
    foreach x [list -$ring_x $ring_x] {
        via 1 [expr {$x - 0.35}] [expr {$bottom + 0.06}] [expr {$x + 0.35}] [expr {$top - 0.06}]
    }
}

# Lay a metal2 rail over one side of a ring, with via1 along it
proc dac_rail {y ring_left ring_right left right} {
    rect m2 $left [expr {$y - 0.5}] $right [expr {$y + 0.5}]
    via 1 [expr {$ring_left + 0.5}] [expr {$y - 0.35}] [expr {$ring_right - 0.5}] [expr {$y + 0.35}]
    return [list m2 $left [expr {$y - 0.5}] $right [expr {$y + 0.5}]]
}

# Centre of a resistor head from the middle of its body
proc dac_head_y {length} {
    return [expr {($length - 0.16) / 2 + 1.08}]
}

# Draw the pfet sources over the sink mirror, about x = 0 from y = 0
proc dac_draw_sources {} {
    global unit_gap track_width dummy_straps wires ring_half dac_source_devices
    global dac_pfet_row dac_mirror_row dac_unit_gap dac_track_width dac_gate_track
    global dac_row_clearance dac_well_clearance dac_riser_width dac_well_margin dac_edge_margin
    set unit_gap $dac_unit_gap
    set track_width $dac_track_width
    set wires {}
    set pad_edge [expr {[dict get $sky130::ruleset gate_to_polycont] + 0.115}]

    # place the sink mirror, gates up
    puts "dac_current_sources: sink mirror"
    dac_row_setup $dac_mirror_row nfet_01v8 8
    set dummy_straps {}
    set ring_bottom 0.9
    set mirror_y [expr {$ring_bottom + $dac_row_clearance}]
    lassign [mos_row $dac_mirror_row $mirror_y top {vss tap_n33 sink}] edge mirror_placed
    set gate_bottom [expr {$edge + 0.35}]
    set gate_top [expr {$gate_bottom + $dac_gate_track}]
    gate_stubs $mirror_placed $edge top [dict create sink [list $gate_bottom $gate_top]]
    lassign [dac_row_span $mirror_placed] row_left row_right
    set ring_half [expr {max(-$row_left, $row_right) + $dac_well_clearance}]
    set ring_top [expr {$gate_top + 1.0}]

    # ring the mirror with substrate taps, and tie its dummies and sources there
    box values [on_grid -$ring_half]um [on_grid $ring_bottom]um [on_grid $ring_half]um [on_grid $ring_top]um
    sky130::subconn_guard_draw
    ring_metal -$ring_half $ring_bottom $ring_half $ring_top
    tie_to_ring
    set mirror_ring $ring_half
    set mirror_wires $wires

    # place the pfet row in its n-well, gates down toward the mirror
    puts "dac_current_sources: pfet row"
    dac_row_setup $dac_pfet_row pfet_01v8 8
    set dummy_straps {}
    set wires {}
    set well_bottom [expr {$ring_top + 1.6}]
    set bias_bottom [expr {$well_bottom + 1.0}]
    set bias_top [expr {$bias_bottom + $dac_gate_track}]
    set pfet_y [expr {$bias_top + 0.35 + $pad_edge}]
    lassign [mos_row $dac_pfet_row $pfet_y bottom {vdd tap_p33 centre sink}] edge placed
    gate_stubs $placed $edge bottom [dict create bias_track [list $bias_bottom $bias_top]]
    lassign [dac_row_span $placed] row_left row_right
    set well_half [expr {max(-$row_left, $row_right) + $dac_well_clearance}]
    lassign [dict get $dac_source_devices PS1] model width length fingers
    set well_top [expr {$pfet_y + $width / $fingers + $dac_well_clearance + 0.2}]
    box values [on_grid -$well_half]um [on_grid $well_bottom]um [on_grid $well_half]um [on_grid $well_top]um
    sky130::nwell_draw
    ring_metal -$well_half $well_bottom $well_half $well_top

    # tie the pfet dummies and sources to the well ring
    strap_dummies $well_half
    dac_track_to_ring vdd $well_half
    set pfet_wires $wires
    set wires [concat $mirror_wires $pfet_wires]

    # size the box, with the sink riser right of both rings
    set sink_x [expr {max($well_half, $mirror_ring) + 0.5 + 0.5 + $dac_riser_width / 2}]
    set box_left [on_grid [expr {-$well_half - 0.265 - $dac_well_margin}]]
    set box_right [on_grid [expr {max($sink_x + $dac_riser_width / 2 + $dac_edge_margin, \
        $well_half + 0.265 + $dac_well_margin)}]]
    set box_top [on_grid [expr {$well_top + 0.265 + $dac_well_margin}]]

    # join the pfet drains, the mirror's gates and DN's drain on the sink riser
    puts "dac_current_sources: wiring"
    set riser_left [expr {$sink_x - $dac_riser_width / 2}]
    set riser_right [expr {$sink_x + $dac_riser_width / 2}]
    lassign [dac_track sink $mirror_wires] left mirror_bottom right top
    rect m2 $right $mirror_bottom $riser_right $top
    lassign [dac_track sink $pfet_wires] left bottom right pfet_top
    rect m2 $right $bottom $riser_right $pfet_top
    rect m2 [expr {[lindex $mirror_placed 1 1] - 0.25}] $gate_bottom $riser_right $gate_top
    rect m2 $riser_left $mirror_bottom $riser_right $pfet_top

    # take the string ends, the centre and the bias gate line out to the left edge
    set terminals [dict create]
    foreach net {tap_p33 centre tap_n33} {
        lassign [dac_track $net $wires] left bottom right top
        rect m2 $box_left $bottom $left $top
        dict set terminals $net [list m2 $box_left $bottom [expr {$box_left + 1}] $top]
    }
    rect m2 $box_left $bias_bottom [expr {[lindex $placed end-1 1] + 0.25}] $bias_top
    dict set terminals bias_track [list m2 $box_left $bias_bottom [expr {$box_left + 1}] $bias_top]

    # lay the supply rails over the outer ring sides
    dict set terminals vdd [dac_rail $well_top -$well_half $well_half $box_left $box_right]
    dict set terminals vss [dac_rail $ring_bottom -$mirror_ring $mirror_ring $box_left $box_right]

    dict set terminals bbox [list $box_left 0 $box_right $box_top]
    return $terminals
}

# Draw MR under the replica resistors, about MR's axis from y = 0
proc dac_draw_replica {} {
    global unit_gap track_width dummy_straps wires
    global dac_replica_row dac_stripes dac_stripe_width dac_stripe_gap dac_unit_gap
    global dac_track_width dac_gate_track dac_row_clearance dac_riser_width dac_edge_margin
    set unit_gap $dac_unit_gap
    set track_width $dac_track_width
    set wires {}
    set dummy_straps {}
    set pad_edge [expr {[dict get $sky130::ruleset gate_to_polycont] + 0.115}]

    # place MR with its gate line below
    puts "dac_replica: MR"
    dac_row_setup $dac_replica_row nfet_01v8_lvt 10
    set ring_bottom 0.9
    set gate_bottom [expr {$ring_bottom + 1.0}]
    set gate_top [expr {$gate_bottom + $dac_gate_track}]
    set row_y [expr {$gate_top + 0.35 + $pad_edge}]
    lassign [mos_row $dac_replica_row $row_y bottom {centre replica_source}] edge placed
    gate_stubs $placed $edge bottom [dict create centre [list $gate_bottom $gate_top]]
    lassign [dac_row_span $placed] row_left row_right

    # tie the dummies down to the bottom of the ring
    foreach strap $dummy_straps {
        lassign $strap left right
        rect m1 $left [expr {$ring_bottom + 0.4}] $right [expr {$edge + 0.1}]
    }

    # place the stripes, the fifth from the left over MR's axis, their tops level
    puts "dac_replica: resistors"
    set pitch [expr {$dac_stripe_width + $dac_stripe_gap}]
    set longest [tcl::mathfunc::max {*}[lmap stripe $dac_stripes {lindex $stripe 1}]]
    set top_head [expr {$ring_bottom + $dac_row_clearance + 2 * ([dac_head_y $longest] + 1.08)}]
    set heads [dict create]
    set index 0
    foreach stripe $dac_stripes {
        lassign $stripe name length bottom_net top_net
        set x [expr {($index - 4) * $pitch}]
        set head_y [dac_head_y $length]
        set center_y [expr {$top_head - $head_y - 1.08}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
            w $dac_stripe_width l $length guard 0]
        box values [on_grid $x]um [on_grid $center_y]um [on_grid $x]um [on_grid $center_y]um
        getcell $cell child 0 0
        foreach net [list $bottom_net $top_net] y [list [expr {$center_y - $head_y}] [expr {$center_y + $head_y}]] {
            dict lappend heads $net [list $name $x $y]
        }
        incr index
    }
    set stripe_left [expr {-4 * $pitch - $dac_stripe_width / 2}]
    set stripe_right [expr {($index - 5) * $pitch + $dac_stripe_width / 2}]
    set ring_left [expr {$stripe_left - $dac_row_clearance}]
    set ring_right [expr {$stripe_right + $dac_row_clearance}]
    set ring_top [expr {$top_head + $dac_row_clearance}]
    set box_left [on_grid [expr {$ring_left - 0.5 - $dac_edge_margin}]]
    set box_right [on_grid [expr {$ring_right + 0.5 + $dac_edge_margin}]]
    set box_top [on_grid [expr {$ring_top + 0.5 + $dac_edge_margin}]]

    # bridge the heads of neighbouring stripes that share a net
    foreach net {replica_1 replica_2 replica_3} {
        lassign [lsort -real -index 1 [dict get $heads $net]] first second
        rect m1 [lindex $first 1] [expr {[lindex $first 2] - 1.0}] \
            [lindex $second 1] [expr {[lindex $first 2] + 1.0}]
    }

    # tie the dummy heads to the ring sides and RM's lower head to the ring bottom
    foreach head [dict get $heads vss] {
        lassign $head name x y
        if {$name eq "RM"} {
            rect m1 [expr {$x - 1.4}] [expr {$ring_bottom + 0.4}] [expr {$x + 1.4}] [expr {$y + 1.0}]
        } elseif {$x < 0} {
            rect m1 $ring_left [expr {$y - 1.0}] $x [expr {$y + 1.0}]
        } else {
            rect m1 $x [expr {$y - 1.0}] $ring_right [expr {$y + 1.0}]
        }
    }

    # join RR4's lower head to RM's upper head in the gap between them
    puts "dac_replica: wiring"
    lassign [lsort -real -index 1 [dict get $heads replica_tail]] upper lower
    set gap_x [expr {([lindex $upper 1] + [lindex $lower 1]) / 2}]
    foreach head [list $upper $lower] {
        lassign $head name x y
        via 1 [expr {$x - 1.0}] [expr {$y - 0.7}] [expr {$x + 1.0}] [expr {$y + 0.7}]
        rect m2 [expr {min($x, $gap_x)}] [expr {$y - 0.76}] [expr {max($x, $gap_x)}] [expr {$y + 0.76}]
    }
    rect m2 [expr {$gap_x - $dac_riser_width / 2}] [expr {[lindex $lower 2] - 0.76}] \
        [expr {$gap_x + $dac_riser_width / 2}] [expr {[lindex $upper 2] + 0.76}]

    # close MR's diode at its right, beside the row
    set diode_x [expr {$row_right + 0.5 + $dac_riser_width / 2}]
    lassign [dac_track centre $wires] left bottom right top
    rect m2 $right $bottom [expr {$diode_x + $dac_riser_width / 2}] $top
    rect m2 [expr {$diode_x - $dac_riser_width / 2}] $gate_bottom [expr {$diode_x + $dac_riser_width / 2}] $top

    # run replica_source up from MR to RR1's lower head
    set source_x [expr {$diode_x + $dac_riser_width + 0.6}]
    lassign [lindex [dict get $heads replica_source] 0] name head_x head_y
    lassign [dac_track replica_source $wires] left bottom right top
    rect m2 $right $bottom [expr {$source_x + $dac_riser_width / 2}] $top
    rect m2 [expr {$source_x - $dac_riser_width / 2}] $bottom \
        [expr {$source_x + $dac_riser_width / 2}] [expr {$head_y + 0.76}]
    via 1 [expr {$head_x - 1.0}] [expr {$head_y - 0.7}] [expr {$head_x + 1.0}] [expr {$head_y + 0.7}]
    rect m2 [expr {$head_x - 1.06}] [expr {$head_y - 0.76}] \
        [expr {$source_x + $dac_riser_width / 2}] [expr {$head_y + 0.76}]

    # ring the block with substrate taps on vss
    box values [on_grid $ring_left]um [on_grid $ring_bottom]um [on_grid $ring_right]um [on_grid $ring_top]um
    sky130::subconn_guard_draw
    ring_metal $ring_left $ring_bottom $ring_right $ring_top

    # take the centre out to the right edge, and lay the vss rail
    set first_stub [expr {[lindex $placed 1 1] - 0.25}]
    rect m2 $first_stub $gate_bottom $box_right $gate_top
    set terminals [dict create]
    dict set terminals centre [list m2 [expr {$box_right - 1}] $gate_bottom $box_right $gate_top]
    dict set terminals vss [dac_rail $ring_bottom $ring_left $ring_right $box_left $box_right]
    dict set terminals bbox [list $box_left 0 $box_right $box_top]
    return $terminals
}

# Draw a block in a work cell, then flatten it into the caller's cell with
# its box's lower-left corner at (x0, y0)
#   mos_row and tie_to_ring work about x = 0, so the block can't be drawn in place
proc dac_place {draw x0 y0} {
    set caller [cellname list window]
    set before [cellname list allcells]
    set work ${draw}_work
    if {[lsearch -exact $before $work] >= 0} {
        error "$work already exists"
    }
    cellname create $work
    load $work
    set saved [dac_save_globals]
    set local [$draw]
    dac_restore_globals $saved
    load $caller

    # flatten the work cell in place and drop the cells it leaves behind
    # The kit's device cells go flat too, so the caller's cell gets no subcells.
    lassign [dict get $local bbox] left bottom
    set dx [on_grid [expr {$x0 - $left}]]
    set dy [on_grid [expr {$y0 - $bottom}]]
    box values ${dx}um ${dy}um ${dx}um ${dy}um
    set instance [getcell $work child 0 0]
    flatten -doinplace $instance
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} {
            cellname delete $cell
        }
    }

    # shift the box and the terminals into the caller's coordinates
    set result [dict create]
    dict for {key value} $local {
        if {$key eq "bbox"} {
            lassign $value x1 y1 x2 y2
            set layer {}
        } else {
            lassign $value layer x1 y1 x2 y2
        }
        set shifted [list [on_grid [expr {$x1 + $dx}]] [on_grid [expr {$y1 + $dy}]] \
            [on_grid [expr {$x2 + $dx}]] [on_grid [expr {$y2 + $dy}]]]
        dict set result $key [expr {$layer eq {} ? $shifted : [linsert $shifted 0 $layer]}]
    }
    return $result
}

proc dac_current_sources {x0 y0} {
    return [dac_place dac_draw_sources $x0 $y0]
}

proc dac_replica {x0 y0} {
    return [dac_place dac_draw_replica $x0 $y0]
}
