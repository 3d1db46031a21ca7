# Timing constraints of adder4_parity for the timed paths
top = "adder4_parity"
netlist = "build/paths/adder4_parity.v"
input_transition_ns = 0.1
output_load_pf = 0.005
min_paths = 8
