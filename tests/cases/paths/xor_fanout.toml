# Timing constraints of xor_fanout, a hand-mapped nor3_1 into nine xor2_1 by B
top = "xor_fanout"
netlist = "tests/cases/paths/xor_fanout.v"
input_transition_ns = 0.1
output_load_pf = 0.005
min_paths = 2
