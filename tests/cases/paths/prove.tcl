# Equivalence of the mapped adder4_parity with its RTL

yosys -import
set here [file dirname [info script]]

# read the RTL as gold
# Call proc and rename through yosys, because Tcl's own commands of those names win after yosys -import.
read_verilog $here/adder4_parity.v
hierarchy -top adder4_parity
yosys proc
yosys rename adder4_parity gold

# read the cell models and the mapped netlist as gate
# The Liberty file is read without -lib, so every cell becomes a module built from its function.
read_liberty $env(PATHS_LIBERTY)
read_verilog $env(PATHS_NETLIST)
yosys rename adder4_parity gate

# prove every output equal for every input
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-inputs miter
