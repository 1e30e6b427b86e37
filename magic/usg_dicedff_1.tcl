# Hardened DICE flip-flop

draw::begin usg_dicedff_1 61 CORE {D CKA CKB QA QB QC}

# Block gap (Act.b) and the tie column width with its gaps
set gap 0.21
set endcap $draw::poly_endcap

# Diffusion heights
set nmos_bottom 0.70
set nmos_stack_top 1.70
set dice_n_top 1.20
set slave_n_top 1.00
set output_n_top 1.45
set pmos_top 6.90
set pmos_stack_bottom 4.90
set dice_p_bottom 6.40
set slave_p_bottom 5.90
set output_p_bottom 5.40

# Metal2 track heights; every X and Y track lies above the driver tracks so
# that in a split gate the NMOS contact always sits under the PMOS contact
set level(CKA) 1.12
set level(CKB) 1.54
set level(D) 2.00
set level(invert_x0) 2.42
set level(invert_x2) 2.84
set level(X0) 3.26
set level(X1) 3.68
set level(X2) 4.10
set level(X3) 4.52
set level(slave_Y1) 3.26
set level(slave_Y3) 3.68
set level(slave_Y0) 4.10
set level(slave_Y2) 4.52
set level(stack_Y1) 5.25
set level(stack_Y2) 5.67
set level(stack_Y3) 6.09
set level(stack_Y0) 6.51
set jog_low 2.00
set jog_high(master) 5.10
set jog_high(slave) 5.40
set pin_low [row::track_y 1]
set pin_output [row::track_y 11]

# Record a terminal of a net at a point, joined later by its track
proc terminal {net x} {
    global terminals
    lappend terminals($net) $x
}

# Paint a shared gate from the NMOS to the PMOS diffusion
proc shared_gate {x length n_bottom p_top} {
    global endcap
    draw::gate $x $length [expr {$n_bottom - $endcap}] [expr {$p_top + $endcap}]
}

# Paint a gate split in the band, each part ending in its contact
proc split_gate {x n_length p_length n_bottom n_contact p_contact p_top} {
    global endcap
    draw::gate $x $n_length [expr {$n_bottom - $endcap}] [expr {$n_contact + 0.15}]
    draw::gate_contact $x $n_contact
    draw::gate $x $p_length [expr {$p_contact - 0.15}] [expr {$p_top + $endcap}]
    draw::gate_contact $x $p_contact
}

# Tie a supply column to both rails
proc supply_column {x n_top p_bottom} {
    draw::strap $x 0 $n_top
    draw::strap $x $p_bottom $row::height
}

# Draw one DICE latch as two groups of two nodes with a substrate tie between.
# Each node's NMOS and PMOS drains share a column joined by a strap, and each
# gate is split in the band. One part of each gate reaches its node on a
# Metal2 track, the other jogs in Metal1 to the strap beside it, which breaks
# the cycle that four tracked gates would make.
#   nodes     the four nodes in drawing order
#   gates     per gate: {nmos_net pmos_net} in drawing order
#   jogs      per gate: which part jogs, n or p
proc dice_latch {name x0 length p_length n_top p_bottom nodes gates jogs track_prefix} {
    global nmos_bottom pmos_top gap level jog_low jog_high node_strap
    set tokens [list c $length c $length c]

    # Two groups and the tie column between them
    set groups {}
    set left $x0
    foreach half {0 1} {
        set positions [draw::chain n $left $nmos_bottom $n_top $tokens]
        draw::chain p $left $p_bottom $pmos_top $tokens
        lappend groups $positions
        set right [draw::chain_end $left $tokens]
        if {$half == 0} {
            set tie [draw::grid [expr {$right + $gap + 0.15}]]
            draw::substrate_tie $tie 0.40 1.20
            set left [draw::grid [expr {$tie + 0.15 + $gap}]]
        }
    }

    # Node straps, supply columns and gates
    set index 0
    foreach positions $groups {
        lassign $positions first gate_a middle gate_b last
        set node_first [lindex $nodes [expr {2 * $index}]]
        set node_last [lindex $nodes [expr {2 * $index + 1}]]
        foreach node [list $node_first $node_last] x [list $first $last] {
            draw::strap $x $nmos_bottom $pmos_top
            draw::net_label $node $x $jog_low
            terminal $track_prefix$node $x
            set node_strap($node) $x
        }
        supply_column $middle $n_top $p_bottom

        foreach gate_x [list $gate_a $gate_b] strap_x [list $last $first] gate_index [list [expr {2 * $index}] [expr {2 * $index + 1}]] {
            lassign [lindex $gates $gate_index] n_net p_net
            set jog [lindex $jogs $gate_index]
            if {$jog eq "n"} {
                set n_y $jog_low
                set p_y $level($track_prefix$p_net)
                terminal $track_prefix$p_net $gate_x
            } else {
                set n_y $level($track_prefix$n_net)
                set p_y $jog_high($name)
                terminal $track_prefix$n_net $gate_x
            }
            split_gate $gate_x $length $p_length $nmos_bottom $n_y $p_y $pmos_top
            draw::wire $gate_x [expr {$jog eq "n" ? $n_y : $p_y}] $strap_x [expr {$jog eq "n" ? $n_y : $p_y}]
        }
        incr index
    }
    return [draw::chain_end $left $tokens]
}

# Master latch: X0 and X2 hold the data, Xi rises through X(i-1) and falls through X(i+1)
set x [dice_latch master $row::side_margin 0.45 0.45 $dice_n_top $dice_p_bottom \
    {X0 X1 X2 X3} {{X1 X3} {X2 X0} {X3 X1} {X0 X2}} {n p n p} ""]

# Inverters for the lines of X0 and X2
set left [draw::grid [expr {$x + $gap}]]
set tokens {c 0.45 c 0.45 c}
lassign [draw::chain n $left $nmos_bottom $nmos_stack_top $tokens] invert_x0 gate_0 supply gate_1 invert_x2
draw::chain p $left $pmos_stack_bottom $pmos_top $tokens
supply_column $supply $nmos_stack_top $pmos_stack_bottom
foreach net {invert_x0 invert_x2} {
    draw::strap [set $net] $nmos_bottom $pmos_top
    terminal $net [set $net]
}
foreach gate_x [list $gate_0 $gate_1] {
    shared_gate $gate_x 0.45 $nmos_bottom $pmos_top
    draw::gate_contact $gate_x $level(D)
    terminal D $gate_x
}
set data_pin $gate_0
set x [draw::chain_end $left $tokens]

# Write stacks: master NMOS driver, CKA, CKB into X, slave PMOS driver,
# CKA, CKB into Y, in mirrored pairs that share the supply column
set tokens {c 0.45 n 0.45 n 0.45 c 0.45 n 0.45 n 0.45 c}
set pairs {{{X0 invert_x0 Y1} {X1 D Y2}} {{X2 invert_x2 Y3} {X3 D Y0}}}
array unset clock_pins
foreach pair $pairs {
    set left [draw::grid [expr {$x + $gap}]]
    set positions [draw::chain n $left $nmos_bottom $nmos_stack_top $tokens]
    draw::chain p $left $pmos_stack_bottom $pmos_top $tokens
    lassign $positions end_a ckb_a n1 cka_a n2 driver_a supply driver_b n3 cka_b n4 ckb_b end_b
    supply_column $supply $nmos_stack_top $pmos_stack_bottom

    foreach stack $pair end [list $end_a $end_b] driver [list $driver_a $driver_b] \
        cka [list $cka_a $cka_b] ckb [list $ckb_a $ckb_b] {
        lassign $stack master line slave

        # Node ends: X below with a strap up to its track, Y above on its track
        draw::strap $end $nmos_bottom $level($master)
        terminal $master $end
        terminal stack_$slave $end

        # Driver gate: line driver below, slave driver from the same X above
        split_gate $driver 0.45 0.45 $nmos_bottom $level($line) $level($master) $pmos_top
        terminal $line $driver
        terminal $master $driver

        # Clock gates, each run down to its track under the NMOS
        foreach clock {CKA CKB} gate_x [list $cka $ckb] {
            shared_gate $gate_x 0.45 $nmos_bottom $pmos_top
            draw::gate_contact $gate_x $level(D)
            draw::wire $gate_x $level(D) $gate_x $level($clock) 0.26
            terminal $clock $gate_x
            lappend clock_pins($clock) $gate_x
        }
    }
    set x [draw::chain_end $left $tokens]
}

# Slave latch: Yi rises through Y(i+1) and falls through Y(i-1). Its long,
# narrow NMOS devices let the write stacks win, and its wider PMOS devices
# keep Y0 and Y2 up when a strike on Y1 or Y3 swings far past the rails.
set left [draw::grid [expr {$x + $gap}]]
set x [dice_latch slave $left 0.90 0.45 $slave_n_top $slave_p_bottom \
    {Y0 Y1 Y2 Y3} {{Y3 Y1} {Y0 Y2} {Y1 Y3} {Y2 Y0}} {p n p n} slave_]

# Join each Y from its stack track to its slave track on the slave strap
foreach node {Y0 Y1 Y2 Y3} {
    terminal stack_$node $node_strap($node)
}

# Outputs: C-elements on Y1 and Y3, two sharing a supply column and one alone
set outputs {}
set left [draw::grid [expr {$x + $gap}]]
set tokens {c 0.45 n 0.45 c 0.45 n 0.45 c}
lassign [draw::chain n $left $nmos_bottom $output_n_top $tokens] qa g1 n1 g2 supply g3 n2 g4 qb
draw::chain p $left $output_p_bottom $pmos_top $tokens
supply_column $supply $output_n_top $output_p_bottom
foreach gate_x [list $g1 $g2 $g3 $g4] net {Y3 Y1 Y1 Y3} {
    shared_gate $gate_x 0.45 $nmos_bottom $pmos_top
    draw::gate_contact $gate_x $level(slave_$net)
    terminal slave_$net $gate_x
}
set x [draw::chain_end $left $tokens]
set left [draw::grid [expr {$x + $gap}]]
set tokens {c 0.45 n 0.45 c}
lassign [draw::chain n $left $nmos_bottom $output_n_top $tokens] qc g5 n5 g6 supply
draw::chain p $left $output_p_bottom $pmos_top $tokens
supply_column $supply $output_n_top $output_p_bottom
foreach gate_x [list $g5 $g6] net {Y3 Y1} {
    shared_gate $gate_x 0.45 $nmos_bottom $pmos_top
    draw::gate_contact $gate_x $level(slave_$net)
    terminal slave_$net $gate_x
}

# Output straps with a pin on a free Metal1 track
foreach pin {QA QB QC} strap_x [list $qa $qb $qc] side {-1 -1 1} {
    draw::strap $strap_x $nmos_bottom $pmos_top
    set grid_x [expr {$row::metal2_offset + $row::metal2_pitch * ($side < 0 ? floor(($strap_x - $row::metal2_offset) / $row::metal2_pitch) : ceil(($strap_x - $row::metal2_offset) / $row::metal2_pitch))}]
    draw::pin $pin [expr {min($strap_x, $grid_x) - 0.12}] [expr {$pin_output - 0.12}] \
        [expr {max($strap_x, $grid_x) + 0.12}] [expr {$pin_output + 0.12}] output
}

# Tracks with a via at each terminal
foreach net [array names terminals] {
    set xs [lsort -real -unique $terminals($net)]
    draw::track [lindex $xs 0] [lindex $xs end] $level($net)
    foreach terminal_x $xs {
        draw::via $terminal_x $level($net) 1
    }
}

# Pins D, CKA and CKB, each a gate run down to a free Metal1 track and
# widened over the nearest Metal2 track
foreach pin {D CKA CKB} gate_x [list $data_pin [lindex $clock_pins(CKA) 0] [lindex $clock_pins(CKB) 1]] \
    from [list $level(D) $level(CKA) $level(CKB)] {
    draw::wire $gate_x $from $gate_x $pin_low 0.26
    set grid_x [expr {$row::metal2_offset + $row::metal2_pitch * round(($gate_x - $row::metal2_offset) / $row::metal2_pitch)}]
    draw::pin $pin [expr {min($gate_x, $grid_x) - 0.13}] [expr {$pin_low - 0.12}] \
        [expr {max($gate_x, $grid_x) + 0.13}] [expr {$pin_low + 0.12}] input
}

# Rails, wells and oxide. The NWell ties come from the row's tap cells,
# because a pSD hole needs a mask hint of several rectangles, which Magic
# 8.3.629 writes incompletely in this cell.
draw::row_layers
puts "usg_dicedff_1: devices end at [format %.3f $x] um"
