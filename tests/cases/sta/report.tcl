# Linked cells, pin loads and one path of two_cells

# Link the design
read_verilog [file join [file dirname [info script]] two_cells.v]
link_design two_cells

# Name each instance's library
foreach name {buffer mux} {
  puts "linked $name [get_full_name [get_lib_cells -of_objects [get_cells $name]]]"
}

# Report each net's pin loads in pF
foreach net {a n1 s} {
  report_net -digits 6 $net
}

# Time one path
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
report_checks -from a -to y -fields {cap slew} -digits 4
