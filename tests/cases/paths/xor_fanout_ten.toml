# Timing constraints of xor_fanout_ten, a hand-mapped nor3_1 into ten xor2_1 by B
top = "xor_fanout_ten"
netlist = "tests/cases/paths/xor_fanout_ten.v"
input_transition_ns = 0.1
output_load_pf = 0.005
min_paths = 2
