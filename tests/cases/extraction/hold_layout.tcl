# Hold one layout open in Magic
#
# Run this script as
#   magic -dnull -noconsole -rcfile MAGICRC hold_layout.tcl
# with IRIS_LAYOUT, the .mag file to hold, and IRIS_RELEASE, a file whose creation
# ends the hold, in the environment. It prints "holding CELL" once the layout is
# loaded, and waits at most 3000 polls of 100 ms.

load $::env(IRIS_LAYOUT)
puts "holding [cellname list self]"
flush stdout
for {set poll 0} {$poll < 3000 && ![file exists $::env(IRIS_RELEASE)]} {incr poll} {
    after 100
}
quit -noprompt
