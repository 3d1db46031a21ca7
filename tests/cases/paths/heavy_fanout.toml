# Timing constraints of heavy_fanout, a hand-mapped chain of inv_4 each driving 40 inv_4
top = "heavy_fanout"
netlist = "tests/cases/paths/heavy_fanout.v"
input_transition_ns = 0.1
output_load_pf = 0.005
min_paths = 2
