# Project xschem setup

# Stop early without a kit
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "xschemrc: PDK_ROOT is not set"
}

# Pin PDK to the kit before sourcing its xschemrc.
# The kit builds its paths from PDK, so a value left over from another setup breaks them.
set env(PDK) ihp-sg13g2

# Load the kit setup and symbols
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Wrap the top schematic in a subcircuit
set top_is_subckt 1
