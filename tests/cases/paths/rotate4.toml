# Timing constraints of rotate4 for the timed paths
top = "rotate4"
netlist = "build/paths/rotate4.v"
input_transition_ns = 0.04
output_load_pf = 0.015
min_paths = 8
