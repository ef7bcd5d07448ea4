# ------------------------------------------------------------------
# xschemrc: axlift schematic settings over the PDK's own
# ------------------------------------------------------------------

# PDK settings and device symbols
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# axlift cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
