# Read the written sample, then the kit's tt Liberty
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
read_liberty [file join $root lib iris_pincap__tt.lib]
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
source [file join [file dirname [info script]] report.tcl]
