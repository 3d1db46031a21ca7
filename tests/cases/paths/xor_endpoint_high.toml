# Timing constraints of xor_endpoint_high, a hand-mapped nor3_1 whose output y ends the path and loads nine
# xor2_1 B pins with A high, each xor2_1 output on 76.9 fF, under xor2_1's max_capacitance of 76.9143 fF
top = "xor_endpoint_high"
netlist = "tests/cases/paths/xor_endpoint_high.v"
input_transition_ns = 0.1
output_load_pf = 0.0769
min_paths = 2

[port_loads_pf]
y = 0
