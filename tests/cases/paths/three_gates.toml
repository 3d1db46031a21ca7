# Timing constraints of three_gates, for the unit tests of the timed paths
top = "three_gates"
netlist = "tests/cases/paths/three_gates.v"
input_transition_ns = 0.1
output_load_pf = 0.005
min_paths = 2
