# COEVA DAC tap switch

source [file join [file dirname [info script]] draw.tcl]

# Make one device of the switch and place it by its diffusion
#   x is the centre of the diffusion, y its bottom edge
proc switch_device {model width length fingers side x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w [expr {double($width) / $fingers}] l $length nf $fingers guard 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]

    # measure the diffusion in the device's own frame
    set saved_units [units]
    units microns
    load $cell
    select top cell
    select clear
    select area [expr {[string index $model 0] eq "p" ? "pdiff" : "ndiff"}]
    lassign [select bbox] left bottom right
    select clear
    units {*}$saved_units
    load coeva_dac_switch

    set origin_x [expr {$x - ($left + $right) / 2}]
    set origin_y [expr {$y - $bottom}]
    box values [on_grid $origin_x]um [on_grid $origin_y]um [on_grid $origin_x]um [on_grid $origin_y]um
    getcell $cell child 0 0
}

# Mirror a span across the cell's centre line for the right half
proc half_span {side width x1 x2} {
    if {$side eq "left"} {
        return [list $x1 $x2]
    }
    return [list [expr {$width - $x2}] [expr {$width - $x1}]]
}

# Draw coeva_dac_switch and return its size and pin boxes in um
# The cell is left loaded as the edit cell, so the caller must load its own
# cell again. Units and snap are set to internal while drawing, because under
# a lambda snap the generators draw other shapes and sky130::mcon_draw draws
# no contacts.
proc dac_switch_cell {} {
    set saved_units [units]
    set saved_snap [snap]
    units internal
    snap internal

    set width 6.6
    set middle [expr {$width / 2}]
    set height 10.3
    set left_x 1.55
    set right_x [expr {$width - $left_x}]
    set nfet_y 2.8
    set pfet_y 6.6
    set control_tracks {control_p {4.4 5.4} control_n {5.8 6.8}}
    set vss_rail {0.3 1.5}
    set vdd_rail [list [expr {$height - 1.5}] [expr {$height - 0.3}]]
    set select_bar {1.8 2.3}
    set select_b_bar [list [expr {$pfet_y - 1.15}] [expr {$pfet_y - 0.65}]]

    load coeva_dac_switch

    # place the transmission gates and the select inverter
    puts "coeva_dac_switch: devices"
    switch_device nfet_01v8 4 0.15 2 bottom $left_x $nfet_y
    switch_device nfet_01v8 4 0.15 2 bottom $right_x $nfet_y
    switch_device pfet_01v8_lvt 4 0.35 2 bottom $left_x $pfet_y
    switch_device pfet_01v8_lvt 4 0.35 2 bottom $right_x $pfet_y
    switch_device nfet_01v8 1 0.15 1 top $middle $nfet_y
    switch_device pfet_01v8 2 0.15 1 bottom $middle $pfet_y

    # draw the rails with their substrate and well taps
    puts "coeva_dac_switch: rails and taps"
    rect nwell 0 [expr {$pfet_y - 1.0}] $width [expr {$height - 0.3}]
    foreach {rail diffusion contact} [list $vss_rail psd psc $vdd_rail nsd nsc] {
        lassign $rail bottom top
        set center [expr {($bottom + $top) / 2}]
        rect $diffusion 0.4 [expr {$center - 0.21}] [expr {$width - 0.4}] [expr {$center + 0.21}]
        rect $contact 0.5 [expr {$center - 0.085}] [expr {$width - 0.5}] [expr {$center + 0.085}]
        rect li 0.4 [expr {$center - 0.085}] [expr {$width - 0.4}] [expr {$center + 0.085}]
        box values 0.6um [on_grid [expr {$center - 0.085}]]um \
            [on_grid [expr {$width - 0.6}]]um [on_grid [expr {$center + 0.085}]]um
        sky130::mcon_draw
        rect m1 0 $bottom $width $top
    }

    # route the tap and control nets and the gates of each half
    # The control net takes the shared middle diffusion of both devices, so that
    # each of the 33 switches left open loads its bus with half the junction.
    puts "coeva_dac_switch: gates"
    foreach side {left right} center [list $left_x $right_x] {
        lassign [half_span $side $width 0.2 0.6] x1 x2
        rect m2 $x1 [expr {$nfet_y + 0.3}] $x2 [expr {$pfet_y + 1.7}]
        lassign [half_span $side $width 0.9 1.3] x1 x2
        rect m2 $x1 [expr {$nfet_y + 1.2}] $x2 [expr {$pfet_y + 0.8}]
        set control_x [expr {($x1 + $x2) / 2}]

        foreach y [list $nfet_y $pfet_y] pitch {0.48 0.64} tap_offset {0.3 1.2} control_offset {1.2 0.3} {
            set tap_bottom [expr {$y + $tap_offset}]
            set control_bottom [expr {$y + $control_offset}]
            lassign [half_span $side $width 0.2 [expr {$left_x + $pitch + 0.19}]] x1 x2
            rect m2 $x1 $tap_bottom $x2 [expr {$tap_bottom + 0.5}]
            lassign [half_span $side $width 0.9 [expr {$left_x + 0.19}]] x1 x2
            rect m2 $x1 $control_bottom $x2 [expr {$control_bottom + 0.5}]
            foreach column [list [expr {$center - $pitch}] [expr {$center + $pitch}]] {
                via 1 [expr {$column - 0.13}] [expr {$tap_bottom + 0.06}] \
                    [expr {$column + 0.13}] [expr {$tap_bottom + 0.44}]
            }
            via 1 [expr {$center - 0.13}] [expr {$control_bottom + 0.06}] \
                [expr {$center + 0.13}] [expr {$control_bottom + 0.44}]
        }

        # drop the control net onto its bus
        set net [expr {$side eq "left" ? "control_p" : "control_n"}]
        lassign [dict get $control_tracks $net] bottom top
        via 2 [expr {$control_x - 0.14}] [expr {$bottom + 0.1}] \
            [expr {$control_x + 0.14}] [expr {$top - 0.1}]

        # bring the tap net up to its pin
        set pin_x1 [expr {$side eq "left" ? $middle - 2.3 : $middle + 0.4}]
        rect m2 $pin_x1 [expr {$pfet_y + 1.2}] [expr {$pin_x1 + 1.9}] $height

        # tie the two nfet fingers on poly, since the generator staggers their contacts
        set pad_x [expr {$center - 0.24}]
        rect poly [expr {$center - 0.405}] [expr {$nfet_y - 0.44}] \
            [expr {$center + 0.315}] [expr {$nfet_y - 0.11}]
        rect m1 [expr {$pad_x - 0.19}] [lindex $select_bar 0] \
            [expr {$pad_x + 0.19}] [expr {$nfet_y - 0.16}]
        via 1 [expr {$pad_x - 0.13}] [expr {[lindex $select_bar 0] + 0.06}] \
            [expr {$pad_x + 0.13}] [expr {[lindex $select_bar 1] - 0.06}]

        # grow the unused top pad of the other finger to the minimum metal1 area
        rect m1 [expr {$center + 0.095}] [expr {$nfet_y + 2.16}] \
            [expr {$center + 0.385}] [expr {$nfet_y + 2.46}]

        # strap the pfet gate pads and drop them to the select_b bar
        set pad_x [expr {$side eq "left" ? $center + 0.32 : $center - 0.32}]
        rect m1 [expr {$center - 0.475}] [expr {$pfet_y - 0.435}] \
            [expr {$center + 0.475}] [expr {$pfet_y - 0.205}]
        rect m1 [expr {$pad_x - 0.115}] [lindex $select_b_bar 0] \
            [expr {$pad_x + 0.115}] [expr {$pfet_y - 0.205}]
        via 1 [expr {$pad_x - 0.13}] [expr {[lindex $select_b_bar 0] + 0.06}] \
            [expr {$pad_x + 0.13}] [expr {[lindex $select_b_bar 1] - 0.06}]
    }

    # run the gate bars between the two halves
    rect m2 [expr {$left_x - 0.24 - 0.19}] [lindex $select_bar 0] \
        [expr {$right_x - 0.24 + 0.19}] [lindex $select_bar 1]
    rect m2 [expr {$left_x + 0.32 - 0.19}] [lindex $select_b_bar 0] \
        [expr {$right_x - 0.32 + 0.19}] [lindex $select_b_bar 1]

    # wire the inverter
    puts "coeva_dac_switch: inverter"
    set source_x [expr {$middle - 0.22}]
    set drain_x [expr {$middle + 0.22}]
    set select_b_x [expr {$middle + 0.6}]
    rect m1 [expr {$source_x - 0.115}] [expr {[lindex $vss_rail 1] - 0.1}] \
        [expr {$source_x + 0.115}] [expr {$nfet_y + 0.1}]
    rect m1 [expr {$source_x - 0.115}] [expr {$pfet_y + 1.9}] \
        [expr {$source_x + 0.115}] [expr {[lindex $vdd_rail 0] + 0.1}]
    rect m1 [expr {$drain_x - 0.115}] [expr {$nfet_y + 0.05}] \
        [expr {$select_b_x + 0.1}] [expr {$nfet_y + 0.35}]
    rect m1 [expr {$drain_x - 0.115}] $pfet_y [expr {$select_b_x + 0.1}] [expr {$pfet_y + 0.3}]
    rect m1 [expr {$select_b_x - 0.1}] [expr {$nfet_y + 0.05}] \
        [expr {$select_b_x + 0.1}] [expr {$pfet_y + 0.3}]
    via 1 [expr {$select_b_x - 0.13}] [expr {[lindex $select_b_bar 0] + 0.06}] \
        [expr {$select_b_x + 0.13}] [expr {[lindex $select_b_bar 1] - 0.06}]

    # join the two inverter gates and bring select up to them
    rect m1 [expr {$middle - 0.115}] [expr {$nfet_y + 1.16}] \
        [expr {$middle + 0.115}] [expr {$pfet_y - 0.205}]
    set select_via [expr {$nfet_y + 1.7}]
    via 1 [expr {$middle - 0.13}] $select_via [expr {$middle + 0.13}] [expr {$select_via + 0.26}]
    rect m2 [expr {$middle - 0.3}] 0 [expr {$middle + 0.3}] [expr {$select_via + 0.32}]

    # lay the control buses across the cell
    foreach {net track} $control_tracks {
        rect m3 0 [lindex $track 0] $width [lindex $track 1]
    }

    set pins [dict create \
        tap_p [list [expr {$middle - 2.3}] [expr {$height - 1.0}] [expr {$middle - 0.4}] $height] \
        tap_n [list [expr {$middle + 0.4}] [expr {$height - 1.0}] [expr {$middle + 2.3}] $height] \
        select [list [expr {$middle - 0.3}] 0 [expr {$middle + 0.3}] 1.0] \
        vdd [list 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]] \
        vss [list 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]]]
    foreach {net track} $control_tracks {
        dict set pins $net [list 0 [lindex $track 0] $width [lindex $track 1]]
    }
    dict for {net box} $pins {
        dict set pins $net [lmap value $box {on_grid $value}]
    }
    units {*}$saved_units
    snap $saved_snap
    set nwell [list [expr {$pfet_y - 1.0}] [expr {$height - 0.3}]]
    return [dict create width $width height $height pins $pins nwell $nwell]
}
