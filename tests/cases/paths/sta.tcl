# Worst path of the mapped adder4_parity

# read and link the netlist
read_liberty $env(PATHS_LIBERTY)
read_verilog $env(PATHS_NETLIST)
link_design adder4_parity

# constrain every port to a virtual clock
set_cmd_units -time ns -capacitance pF
create_clock -name virtual_clock -period 5
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [all_inputs]
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]

# load every output like two small gate inputs
set_load 0.005 [all_outputs]

# report the worst setup path
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 4
