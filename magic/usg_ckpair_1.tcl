# Clock pair

draw::begin usg_ckpair_1 17 CORE {CK CKA CKB}

# Diffusion bands and routing tracks between them
set nmos_bottom 0.90
set nmos_top 2.40
set pmos_bottom 4.44
set pmos_top 6.94
set output_track [row::track_y 6]
set input_track [row::track_y 8]

# Keep the drain diffusions of the two inverters 2.0 um apart or more, so
# that one strike cannot reach both clock lines.
set starts [list $row::side_margin 4.385]
set outputs {CKA CKB}

# Four fingers per inverter, sources outside, drains on columns 1 and 3
set poly_span [list [expr {$nmos_bottom - $draw::poly_endcap}] [expr {$pmos_top + $draw::poly_endcap}]]
set gates [lrepeat 4 $poly_span]
set ncuts [list [expr {$nmos_bottom + 0.07}] [expr {$nmos_top - 0.07}]]
set pcuts [list [expr {$pmos_bottom + 0.07}] [expr {$pmos_top - 0.07}]]
foreach x0 $starts output $outputs {

    # Transistors
    draw::strip n $x0 $nmos_bottom $nmos_top [lrepeat 5 $ncuts] $gates
    draw::strip p $x0 $pmos_bottom $pmos_top [lrepeat 5 $pcuts] {}

    # Source straps
    foreach i {0 2 4} {
        set x [draw::column_x $x0 $i]
        draw::rect metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] $nmos_top
        draw::rect metal1 [expr {$x - 0.08}] $pmos_bottom [expr {$x + 0.08}] $row::height
    }

    # Drains joined across the gap, with the output pin on the joint
    set left [draw::column_x $x0 1]
    set right [draw::column_x $x0 3]
    foreach x [list $left $right] {
        draw::rect metal1 [expr {$x - 0.08}] $nmos_bottom [expr {$x + 0.08}] $pmos_top
    }
    draw::pin $output [expr {$left - 0.12}] [expr {$output_track - 0.12}] \
        [expr {$right + 0.12}] [expr {$output_track + 0.12}] output
}

# Gates of both inverters on one poly bar
set first [draw::gate_x [lindex $starts 0] 0]
set last [draw::gate_x [lindex $starts 1] 3]
draw::poly_wire $first $input_track $last $input_track 0.30

# Input CK between the inverters
set middle [draw::grid [expr {([row::track_x 7] + [row::track_x 8]) / 2.0}]]
draw::poly_cut $middle $input_track
draw::pin CK [expr {[row::track_x 7] - 0.15}] [expr {$input_track - 0.12}] \
    [expr {[row::track_x 8] + 0.15}] [expr {$input_track + 0.12}] input

# Rails, wells and oxide
draw::row_layers
