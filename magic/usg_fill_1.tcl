# Filler, 1 site

draw::begin usg_fill_1 1 "CORE SPACER"

# Rails, wells and oxide
draw::row_layers
