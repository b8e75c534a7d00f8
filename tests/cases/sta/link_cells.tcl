# Link a design of library cells and report each instance
#
# Run as sta -no_init -no_splash -exit link_cells.tcl with IRIS_LIBERTY,
# IRIS_DESIGN and IRIS_TOP set.

read_liberty $::env(IRIS_LIBERTY)
read_verilog $::env(IRIS_DESIGN)

# Refuse black boxes, because link_design otherwise only warns of a missing cell and links it empty.
if {![link_design -no_black_boxes $::env(IRIS_TOP)]} {
  puts "Error: $::env(IRIS_TOP) did not link against $::env(IRIS_LIBERTY)"
  exit 1
}

# Report each instance's cell and library
foreach instance [get_cells *] {
  report_instance [get_full_name $instance]
}
