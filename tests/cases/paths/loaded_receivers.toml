# Timing constraints of loaded_receivers: every output, the receivers' too, carries 0.1 pF
top = "loaded_receivers"
netlist = "tests/cases/paths/loaded_receivers.v"
input_transition_ns = 0.1
output_load_pf = 0.1
min_paths = 2
