# Timing constraints of loaded_nets, a hand-mapped design whose nets are loaded by real receivers
top = "loaded_nets"
netlist = "tests/cases/paths/loaded_nets.v"
input_transition_ns = 0.1
output_load_pf = 0.005
min_paths = 6
