# Prove a mapped netlist against its RTL
#
# Run as yosys -c sta/prove.tcl with IRIS_DESIGN, IRIS_TOP, IRIS_MAPPED and
# IRIS_MODELS set. read_liberty without -lib gives each cell of IRIS_MODELS its
# function as a model. IRIS_MODEL_OPTIONS may add -ignore_miss_func for a
# library with cells that have no function, such as the kit's clock gates.

set top $::env(IRIS_TOP)
set options [expr {[info exists ::env(IRIS_MODEL_OPTIONS)] ? $::env(IRIS_MODEL_OPTIONS) : ""}]

# Read the RTL as gold
yosys read_verilog $::env(IRIS_DESIGN)
yosys proc
yosys rename $top gold

# Read the cell models and the mapped netlist as gate
yosys read_liberty {*}$options $::env(IRIS_MODELS)
yosys read_verilog $::env(IRIS_MAPPED)
yosys rename $top gate
yosys flatten gate

# Prove every output equal
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_status -assert
