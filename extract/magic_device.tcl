# Device extraction of one cell
#
# Run this script in an empty scratch folder as
#   magic -dnull -noconsole -T TECH -rcfile MAGICRC magic_device.tcl
# with these variables in the environment.
#   IRIS_LAYOUT   the .mag file to extract
#   IRIS_TECH     the tech copy without wiring capacitance, loaded with -T
#   IRIS_KIT_TECH the kit's own tech file, which must not be loaded
#   IRIS_NETLIST  the SPICE file to write

# Stop with a message and a non-zero exit
proc fail {message} {
    puts stderr "magic_device: $message"
    exit 1
}

# Read the parameters
foreach name {IRIS_LAYOUT IRIS_TECH IRIS_KIT_TECH IRIS_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set layout $::env(IRIS_LAYOUT)
set netlist $::env(IRIS_NETLIST)
if {![file isfile $layout]} {
    fail "layout $layout is missing"
}

# Check that the copy, not the kit's file, is loaded
# The kit's startup file asks for the kit's tech file, but Magic keeps the one given with -T.
set loaded [file normalize [tech filename]]
if {$loaded eq [file normalize $::env(IRIS_KIT_TECH)]} {
    fail "Magic loaded the kit's own tech file $loaded"
}
if {$loaded ne [file normalize $::env(IRIS_TECH)]} {
    fail "Magic loaded $loaded, expected $::env(IRIS_TECH)"
}
puts "technology file $loaded"

# Load the layout
if {[catch {load $layout} message]} {
    fail "cannot load $layout: $message"
}
set cell [file rootname [file tail $layout]]
if {[cellname list self] ne $cell} {
    fail "loaded cell [cellname list self], expected $cell"
}
# Refuse an empty cell
# Magic creates an empty cell, bounded by 0 0 1 1, when it can't read the file.
select top cell
if {[select bbox] eq "0 0 1 1"} {
    fail "layout $layout is empty or could not be read"
}

# Extract devices and the capacitance the copy still has
extract path [pwd]
extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
extract no length
if {[catch {extract all} message]} {
    fail "extract failed: $message"
}

# Write the netlist
ext2spice lvs
ext2spice cthresh 0
if {[catch {ext2spice -o $netlist} message]} {
    fail "ext2spice failed: $message"
}
if {![file isfile $netlist]} {
    fail "ext2spice wrote no $netlist"
}
puts "netlist $netlist"
quit -noprompt
