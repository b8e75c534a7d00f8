# Full extraction of one cell
#
# Run this script in an empty scratch folder as
#   magic -dnull -noconsole -T TECH -rcfile MAGICRC magic_full.tcl
# with these variables in the environment.
#   IRIS_LAYOUT   the .mag file to extract
#   IRIS_TECH     the technology file that Magic must have loaded
#   IRIS_NETLIST  the SPICE file to write

set pass magic_full
source [file join [file dirname [file normalize [info script]]] magic_common.tcl]

read_parameters {IRIS_LAYOUT IRIS_TECH IRIS_NETLIST}
check_tech $::env(IRIS_TECH)
load_layout $::env(IRIS_LAYOUT)
extract_netlist $::env(IRIS_NETLIST)
quit -noprompt
