# Every path of a mapped design to each output, by edge

# read and link the design
read_liberty $env(PATHS_LIBERTY)
read_verilog $env(PATHS_NETLIST)
link_design $env(PATHS_TOP)

# drive every input with one straight ramp and load every output, some outputs with loads of their own
# No driving cell is set, so that ngspice can apply the very ramp of the characterization decks.
set_cmd_units -time ns -capacitance pF
create_clock -name virtual_clock -period 5
set_input_transition $env(PATHS_INPUT_TRANSITION) [all_inputs]
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_load $env(PATHS_OUTPUT_LOAD) [all_outputs]
if {$env(PATHS_PORT_LOADS) ne "none"} {
    foreach {port load} $env(PATHS_PORT_LOADS) {
        set_load $load [get_ports $port]
    }
}

# report every rising and every falling path to each output, longest first, outputs in name order
set outputs {}
foreach port [all_outputs] {
    lappend outputs [get_full_name $port]
}
sta::redirect_file_begin $env(PATHS_REPORT)
foreach output [lsort $outputs] {
    foreach edge {-rise_to -fall_to} {
        report_checks -path_delay max $edge [get_ports $output] -group_path_count $env(PATHS_PATH_COUNT) \
            -endpoint_path_count $env(PATHS_PATH_COUNT) -fields {slew cap input_pins fanout} -digits 6
    }
}
sta::redirect_file_end
