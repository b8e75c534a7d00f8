# Device extraction of one cell
#
# Run this script in an empty scratch folder as
#   magic -dnull -noconsole -T TECH -rcfile MAGICRC magic_device.tcl
# with these variables in the environment.
#   IRIS_LAYOUT   the .mag file to extract
#   IRIS_TECH     the tech copy without wiring capacitance, loaded with -T
#   IRIS_KIT_TECH the kit's own tech file, which must not be loaded
#   IRIS_NETLIST  the SPICE file to write

set pass magic_device
source [file join [file dirname [file normalize [info script]]] magic_common.tcl]

read_parameters {IRIS_LAYOUT IRIS_TECH IRIS_KIT_TECH IRIS_NETLIST}
# Check that the copy, not the kit's file, is loaded
# The kit's startup file asks for the kit's tech file, but Magic keeps the one given with -T.
set loaded [check_tech $::env(IRIS_TECH)]
if {$loaded eq [file normalize $::env(IRIS_KIT_TECH)]} {
    fail "Magic loaded the kit's own tech file $loaded"
}
load_layout $::env(IRIS_LAYOUT)
# Extract devices and the capacitance the copy still has
extract_netlist $::env(IRIS_NETLIST)
quit -noprompt
