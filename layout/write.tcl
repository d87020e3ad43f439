# Draw the core and write its GDS

source [file join [file dirname [info script]] amalock_core.tcl]
load amalock_core
gds write amalock_core.gds
quit -noprompt
