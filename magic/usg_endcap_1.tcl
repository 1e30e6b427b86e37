# End cell

draw::begin usg_endcap_1 3 "ENDCAP PRE"

# Ties of both wells, 0.65 um from the outer side for NW.e1. The
# row's ends then lie within reach of a tie (LU.a, LU.b) wherever tapcell
# starts the taps of a row.
set middle 0.80
draw::substrate_tie $middle 0.40 1.40
set hole [draw::nwell_tie $middle]

# Rails, wells, oxide and a pSD hole over the NWell tie
draw::row_layers [list $hole]
