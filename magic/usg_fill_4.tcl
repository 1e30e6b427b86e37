# Filler, 4 sites

draw::begin usg_fill_4 4 "CORE SPACER"

# Rails, wells and oxide
draw::row_layers
