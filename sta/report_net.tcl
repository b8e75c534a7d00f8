# Report the pin capacitance on one net of a mapped netlist
#
# Run as sta -no_init -no_splash -exit sta/report_net.tcl with IRIS_LIBERTY,
# IRIS_MAPPED, IRIS_TOP and IRIS_NET set.

read_liberty $::env(IRIS_LIBERTY)
read_verilog $::env(IRIS_MAPPED)
link_design $::env(IRIS_TOP)
report_net -digits 6 $::env(IRIS_NET)
