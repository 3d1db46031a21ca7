# Timing constraints of loaded_receivers: every receiver's output carries 0.1 pF, and y, driven by nor3_1, 5 fF
top = "loaded_receivers"
netlist = "tests/cases/paths/loaded_receivers.v"
input_transition_ns = 0.1
output_load_pf = 0.1
min_paths = 2

[port_loads_pf]
y = 0.005
