# Tap cell

draw::begin usg_tap_1 3 "CORE WELLTAP"

# Tie diffusions in the middle of the cell
set left 0.57
set right 0.87
set middle [expr {($left + $right) / 2.0}]

# Substrate tie to VSS
draw::rect hvpsd $left 0.40 $right 1.40
draw::cut_column hvpsc $middle 0.47 1.33
draw::wire $middle 0 $middle 1.38 0.26

# NWell tie to VDD
draw::rect hvnsd $left 5.90 $right 6.90
draw::cut_column hvnsc $middle 5.97 6.83
draw::wire $middle 5.92 $middle $row::height 0.26

# Rails, wells and a pSD hole over the NWell tie (pSD.d1, Cnt.g1)
draw::row_layers [list [list [expr {$left - 0.03}] 5.87 [expr {$right + 0.03}] 6.93]]
