# Map a design with one Liberty library
#
# Run as yosys -c sta/map.tcl with IRIS_LIBERTY, IRIS_DESIGN, IRIS_TOP,
# IRIS_MAPPED, IRIS_JSON and IRIS_DONT_USE set. pincap check map reads the log
# and both outputs.

# Read the library's cells as black boxes
yosys read_liberty -lib $::env(IRIS_LIBERTY)

# Synthesise the design
yosys read_verilog $::env(IRIS_DESIGN)
yosys synth -top $::env(IRIS_TOP)

# Map with the library's cells
# Keep ABC off the cells of IRIS_DONT_USE, the library's multi-output cells, because
# ABC maps with single-output cells only and warns of the others.
set dont_use {}
foreach cell $::env(IRIS_DONT_USE) {
    lappend dont_use -dont_use $cell
}
yosys abc -liberty $::env(IRIS_LIBERTY) {*}$dont_use
yosys opt_clean

# Report the cells and area
yosys stat -liberty $::env(IRIS_LIBERTY)

# Write the mapped netlist
yosys write_verilog -noattr $::env(IRIS_MAPPED)
yosys write_json $::env(IRIS_JSON)
