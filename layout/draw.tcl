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
