# Steps shared by the Magic extraction passes
#
# The pass scripts set ::pass to their name and source this file.

# Stop with a message and a non-zero exit
proc fail {message} {
    puts stderr "$::pass: $message"
    exit 1
}

# Read the parameters
proc read_parameters {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
}

# Check the technology file
proc check_tech {expected} {
    set loaded [file normalize [tech filename]]
    if {$loaded ne [file normalize $expected]} {
        fail "Magic loaded $loaded, expected $expected"
    }
    puts "technology file $loaded"
    return $loaded
}

# Load the layout
# Magic creates an empty cell, bounded by 0 0 1 1, when it can't read the file.
proc load_layout {layout} {
    if {![file isfile $layout]} {
        fail "layout $layout is missing"
    }
    # Turn off file locking, because a kit layout that another Magic holds opens read-only as an empty cell.
    if {[catch {locking disable} message]} {
        fail "cannot turn off file locking: $message"
    }
    if {[catch {load $layout} message]} {
        fail "cannot load $layout: $message"
    }
    set cell [file rootname [file tail $layout]]
    if {[cellname list self] ne $cell} {
        fail "loaded cell [cellname list self], expected $cell"
    }
    select top cell
    if {[select bbox] eq "0 0 1 1"} {
        fail "layout $layout is empty or could not be read"
    }
}

# Extract devices and capacitance and write the netlist
proc extract_netlist {netlist} {
    extract path [pwd]
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    if {[catch {extract all} message]} {
        fail "extract failed: $message"
    }
    ext2spice lvs
    ext2spice cthresh 0
    if {[catch {ext2spice -o $netlist} message]} {
        fail "ext2spice failed: $message"
    }
    if {![file isfile $netlist]} {
        fail "ext2spice wrote no $netlist"
    }
    puts "netlist $netlist"
}
