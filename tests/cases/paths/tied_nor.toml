# Timing constraints of tied_nor, for the unit test of a path through tied pins
top = "tied_nor"
netlist = "tests/cases/paths/tied_nor.v"
input_transition_ns = 0.1
output_load_pf = 0.005
min_paths = 1
