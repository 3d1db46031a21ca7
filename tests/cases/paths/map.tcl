# Mapping of adder4_parity onto a written library

yosys -import
set here [file dirname [info script]]
set liberty $env(PATHS_LIBERTY)
set mapping $env(PATHS_MAPPING)
set netlist $env(PATHS_NETLIST)

# read the cells and the design
read_liberty -lib $liberty
read_verilog $here/adder4_parity.v

# synthesize to generic gates
# Skip the ABC run inside synth, because its fixed script warns on a combinational design.
synth -top adder4_parity -noabc

# map onto the library with its constant-tied views
# This is the default script without scorr and dretime, which only act on registers and warn without them.
abc -liberty $mapping -script {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}

# expand the views into library cells
techmap -map $here/views_map.v
opt_clean

# check that only library cells are left
select -assert-none {t:$*}
check -assert

# write the netlist
stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
