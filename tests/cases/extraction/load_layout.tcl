# Load one layout in Magic and say which cell it holds
#
# Run this script as
#   magic -dnull -noconsole -rcfile MAGICRC load_layout.tcl
# with IRIS_LAYOUT, the .mag file to load, in the environment.

load $::env(IRIS_LAYOUT)
puts "loaded [cellname list self]"
quit -noprompt
