# Map a design with one Liberty library
#
# Run as yosys -c sta/map.tcl with IRIS_LIBERTY, IRIS_DESIGN, IRIS_TOP,
# IRIS_MAPPED and IRIS_JSON set. pincap check map reads the log and both outputs.

# Read the library's cells as black boxes
yosys read_liberty -lib $::env(IRIS_LIBERTY)

# Synthesise the design
yosys read_verilog $::env(IRIS_DESIGN)
yosys synth -top $::env(IRIS_TOP)

# Map with the library's cells
yosys abc -liberty $::env(IRIS_LIBERTY)
yosys opt_clean

# Report the cells and area
yosys stat -liberty $::env(IRIS_LIBERTY)

# Write the mapped netlist
yosys write_verilog -noattr $::env(IRIS_MAPPED)
yosys write_json $::env(IRIS_JSON)
