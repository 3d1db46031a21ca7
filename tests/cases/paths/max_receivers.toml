# Timing constraints of loaded_receivers with every inv_4 receiver's output on 0.56 pF, just under inv_4's
# max_capacitance of 0.563 pF, and y, driven by nor3_1, on 5 fF
top = "loaded_receivers"
netlist = "tests/cases/paths/loaded_receivers.v"
input_transition_ns = 0.1
output_load_pf = 0.56
min_paths = 2

[port_loads_pf]
y = 0.005
