# Row template and drawing helpers

source [file join $root magic row.tcl]
source [file join $root magic draw.tcl]

# Return the summed area of a list of boxes
proc area {boxes} {
    set total 0.0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set total [expr {$total + ($x2 - $x1) * ($y2 - $y1)}]
    }
    return [format %.4f $total]
}

# Row height is 18 Metal1 tracks
test row.height {expr {$row::height == 18 * $row::metal1_pitch}} 1

# Metal1 and Metal2 tracks
test row.track_y {format %.2f [row::track_y 8]} 3.57
test row.track_x {format %.2f [row::track_x 11]} 5.52

# Diffusion bands keep 0.62 um from the well edge (NW.c1, NW.d1)
test row.nmos_band {format %.2f [expr {$row::nwell_bottom - $row::ndiff_top}]} 0.62
test row.pmos_band {format %.2f [expr {$row::pdiff_bottom - $row::nwell_bottom}]} 0.62
test row.pmos_top {format %.2f [expr {$row::height - $row::pdiff_top}]} 0.62

# Contacted gate pitch from Gat.a3, Cnt.f and Cnt.a
test draw.gate_pitch {
    format %.2f [expr {$row::nmos_length + 2 * $draw::gate_to_cut + $draw::cut}]
} [format %.2f $draw::gate_pitch]

# Column and gate positions
test draw.column_x {draw::column_x 0.105 2} 1.915
test draw.gate_x {draw::gate_x 0.105 0} 0.670

# Grid snapping, both ways
test draw.grid_down {draw::grid 1.0124} 1.010
test draw.grid_up {draw::grid 1.0126} 1.015

# Hole in the middle leaves four pieces
test draw.hole_middle {
    set pieces [draw::subtract_boxes {0 0 4 4} {{1 1 2 2}}]
    list [llength $pieces] [area $pieces]
} {4 15.0000}

# Hole on an edge leaves three pieces
test draw.hole_edge {
    set pieces [draw::subtract_boxes {0 0 4 4} {{0 1 1 2}}]
    list [llength $pieces] [area $pieces]
} {3 15.0000}

# Hole outside leaves the box whole
test draw.hole_outside {draw::subtract_boxes {0 0 4 4} {{5 5 6 6}}} {{0 0 4 4}}

# Hole just touching the box leaves it whole
test draw.hole_touching {draw::subtract_boxes {0 0 4 4} {{4 0 5 4}}} {{0 0 4 4}}

# Strip with the wrong number of gates
test_error draw.strip_gates {
    draw::strip n 0 1 2 {{1 2} {1 2} {1 2}} {{0 3}}
} {strip in *: 1 gates for 3 columns}
