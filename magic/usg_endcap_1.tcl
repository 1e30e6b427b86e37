# End cell

# Give the row end room for NW.c1, NW.d1 and TGO.a around a neighbour whose
# diffusion lies only 0.105 um inside its side, so two sites of 0.48 um.
draw::begin usg_endcap_1 2 "ENDCAP PRE"

# Rails, wells and oxide
draw::row_layers
