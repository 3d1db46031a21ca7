# Timing constraints of seg7_decoder for the timed paths
top = "seg7_decoder"
netlist = "build/paths/seg7_decoder.v"
input_transition_ns = 0.4
output_load_pf = 0.002
min_paths = 8
