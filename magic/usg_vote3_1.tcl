# Majority voter

draw::begin usg_vote3_1 12 CORE {A B C Y}

# Column and gate positions
set x0 $row::side_margin
for {set i 0} {$i < 7} {incr i} {set column($i) [draw::column_x $x0 $i]}
for {set i 0} {$i < 6} {incr i} {set gate($i) [draw::gate_x $x0 $i]}

# Diffusion bands and routing tracks between them
set nmos_bottom 1.00
set nmos_top 2.00
set pmos_bottom 4.45
set pmos_top 6.45
set inner_low [row::track_y 5]
set input_b [row::track_y 6]
set input_a [row::track_y 7]
set input_c [row::track_y 8]
set inner_high [row::track_y 9]

# Gates B A C A B and the output inverter, each shared by both halves
set poly_span [list [expr {$nmos_bottom - $draw::poly_endcap}] [expr {$pmos_top + $draw::poly_endcap}]]
set gates [lrepeat 6 $poly_span]

# NMOS columns: pull_down_c VSS pull_down_c minority pull_down_ab VSS Y
set cuts [list [expr {$nmos_bottom + 0.07}] [expr {$nmos_top - 0.07}]]
draw::strip n $x0 $nmos_bottom $nmos_top [list $cuts $cuts $cuts $cuts {} $cuts $cuts] $gates

# PMOS columns: pull_up_c VDD pull_up_c minority pull_up_ab VDD Y
set cuts [list [expr {$pmos_bottom + 0.07}] [expr {$pmos_top - 0.07}]]
draw::strip p $x0 $pmos_bottom $pmos_top [list $cuts $cuts $cuts $cuts {} $cuts $cuts] {}

# Supply straps
foreach i {1 5} {
    draw::rect metal1 [expr {$column($i) - 0.08}] 0 [expr {$column($i) + 0.08}] $nmos_top
    draw::rect metal1 [expr {$column($i) - 0.08}] $pmos_bottom [expr {$column($i) + 0.08}] $row::height
}

# Series nodes pull_down_c and pull_up_c, jumped over the supply column
draw::wire $column(0) $nmos_top $column(0) $inner_low
draw::wire $column(2) $nmos_top $column(2) $inner_low
draw::wire $column(0) $inner_low $column(2) $inner_low
draw::wire $column(0) $pmos_bottom $column(0) $inner_high
draw::wire $column(2) $pmos_bottom $column(2) $inner_high
draw::wire $column(0) $inner_high $column(2) $inner_high

# Minority node from both halves into the inverter gate
draw::wire $column(3) $nmos_top $column(3) $inner_low
draw::wire $column(3) $inner_low $gate(5) $inner_low
draw::poly_cut $gate(5) $inner_low
draw::wire $column(3) $pmos_bottom $column(3) $inner_high
draw::wire $column(3) $inner_high $gate(5) $inner_high
draw::poly_cut $gate(5) $inner_high
draw::net_label minority $column(3) $inner_low

# Input A on gates 1 and 3
draw::poly_cut $gate(1) $input_a
draw::poly_cut $gate(3) $input_a
draw::pin A [expr {$gate(1) - 0.12}] [expr {$input_a - 0.12}] [expr {$gate(3) + 0.12}] [expr {$input_a + 0.12}] input

# Input B on gates 0 and 4
draw::poly_cut $gate(0) $input_b
draw::poly_cut $gate(4) $input_b
draw::pin B [expr {$gate(0) - 0.12}] [expr {$input_b - 0.12}] [expr {$gate(4) + 0.12}] [expr {$input_b + 0.12}] input

# Input C on gate 2, stretched over a Metal2 track
draw::poly_cut $gate(2) $input_c
draw::pin C [expr {$gate(2) - 0.13}] [expr {$input_c - 0.12}] [expr {[row::track_x 5] + 0.16}] [expr {$input_c + 0.12}] input

# Output Y, with a pad over a Metal2 track
draw::rect metal1 [expr {$column(6) - 0.08}] $nmos_bottom [expr {$column(6) + 0.08}] $pmos_top
draw::pin Y [expr {$column(6) - 0.08}] [expr {$input_a - 0.17}] [expr {[row::track_x 11] + 0.14}] [expr {$input_a + 0.17}] output

# Rails, wells and oxide
draw::row_layers
