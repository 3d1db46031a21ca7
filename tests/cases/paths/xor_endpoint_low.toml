# Timing constraints of xor_endpoint_low, a hand-mapped nor3_1 whose output y ends the path and loads nine
# xor2_1 B pins with A low
top = "xor_endpoint_low"
netlist = "tests/cases/paths/xor_endpoint_low.v"
input_transition_ns = 0.1
output_load_pf = 0
min_paths = 2
