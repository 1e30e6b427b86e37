# Row template and drawing helpers

source [file join $root magic row.tcl]
source [file join $root magic draw.tcl]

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

# Return the points of a grid that the pieces leave uncovered or cover in a hole
proc coverage_faults {outer holes pieces step} {
    lassign $outer x1 y1 x2 y2
    set faults 0
    for {set x [expr {$x1 + $step / 2.0}]} {$x < $x2} {set x [expr {$x + $step}]} {
        for {set y [expr {$y1 + $step / 2.0}]} {$y < $y2} {set y [expr {$y + $step}]} {
            set in_hole 0
            foreach hole $holes {
                lassign $hole a b c d
                if {$x > $a && $x < $c && $y > $b && $y < $d} {set in_hole 1}
            }
            set covered 0
            foreach piece $pieces {
                lassign $piece a b c d
                if {$x > $a && $x < $c && $y > $b && $y < $d} {set covered 1}
            }
            if {$covered == $in_hole} {incr faults}
        }
    }
    return $faults
}

# Return the pieces that overlap no other piece by a positive area
proc loose_pieces {pieces} {
    set loose 0
    foreach piece $pieces {
        lassign $piece a b c d
        set joined 0
        foreach other $pieces {
            if {$other eq $piece} continue
            lassign $other e f g h
            if {min($c, $g) > max($a, $e) && min($d, $h) > max($b, $f)} {set joined 1}
        }
        if {!$joined} {incr loose}
    }
    return $loose
}

# One hole, covered band and joined pieces
test draw.band_one_hole {
    set outer {0 3.78 4 7.56}
    set holes {{1 5.5 1.5 6.5}}
    set pieces [draw::band_pieces $outer $holes]
    list [coverage_faults $outer $holes $pieces 0.05] [loose_pieces $pieces]
} {0 0}

# Two holes given right to left
test draw.band_two_holes {
    set outer {0 3.78 10 7.56}
    set holes {{7 6.17 7.36 6.93} {2 6.17 2.36 6.93}}
    set pieces [draw::band_pieces $outer $holes]
    list [coverage_faults $outer $holes $pieces 0.05] [loose_pieces $pieces]
} {0 0}

# Hole reaching the top of the band
test draw.band_hole_at_top {
    set outer {0 3.78 4 7.56}
    set holes {{1 6.5 1.5 7.56}}
    set pieces [draw::band_pieces $outer $holes]
    list [coverage_faults $outer $holes $pieces 0.05] [loose_pieces $pieces]
} {0 0}

# No hole leaves the box whole
test draw.band_no_hole {draw::band_pieces {0 0 4 4} {}} {{0 0 4 4}}

# Hole on the side of the box
test_error draw.band_hole_outside {draw::band_pieces {0 0 4 4} {{0 1 1 2}}} {hole * is not inside *}

# Overlapping holes
test_error draw.band_holes_overlap {
    draw::band_pieces {0 0 10 4} {{2 1 4 2} {3 1 5 2}}
} {hole * overlaps the one before it}

# Chain positions of a stack with shared nodes
test draw.chain_positions {
    draw::chain_positions 0.105 {c 0.45 n 0.45 c}
} {0.255 0.670 1.020 1.370 1.785}

# Chain that starts with a gate
test_error draw.chain_start {draw::chain_positions 0 {0.45 c}} {chain must start and end with a contact*}

# Chain with two gates and no node between
test_error draw.chain_gates {draw::chain_positions 0 {c 0.45 0.45 c}} {two gates without a node*}

# Strip with the wrong number of gates
test_error draw.strip_gates {
    draw::strip n 0 1 2 {{1 2} {1 2} {1 2}} {{0 3}}
} {strip in *: 1 gates for 3 columns}
