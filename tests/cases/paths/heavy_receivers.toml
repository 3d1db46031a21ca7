# Timing constraints of loaded_receivers with every inv_4 receiver's output on 0.4 pF, towards inv_4's
# max_capacitance, and y, driven by nor3_1, on 5 fF
top = "loaded_receivers"
netlist = "tests/cases/paths/loaded_receivers.v"
input_transition_ns = 0.1
output_load_pf = 0.4
min_paths = 2

[port_loads_pf]
y = 0.005
