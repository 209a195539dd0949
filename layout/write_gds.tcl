# ------------------------------------------------------------------------
# write_gds.tcl  Draws the Gilbert core and writes its GDS
# ------------------------------------------------------------------------
# Run from build/mag, so that the generated device cells stay there.

source [file join [file dirname [file normalize [info script]]] gilbert_core.tcl]
load gilbert_core
gds write ../gds/gilbert_core.gds
quit -noprompt
