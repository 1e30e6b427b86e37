# Filler, 2 sites

draw::begin usg_fill_2 2 "CORE SPACER"

# Rails, wells and oxide
draw::row_layers
