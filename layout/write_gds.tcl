# ------------------------------------------------------------------------
# write_gds.tcl  Draws one cell and writes its GDS and LEF
# ------------------------------------------------------------------------
# Run from build/mag/CELL with CELL in the environment, so that the
# generated device cells of each drawing stay in their own folder. The
# LEF is written here, from the drawn cell, because only there are the
# labels made by port make the only pins.

set cell $::env(CELL)
source [file join [file dirname [file normalize [info script]]] $cell.tcl]
load $cell
gds write ../../gds/$cell.gds
lef write ../../lef/$cell.lef -hide
quit -noprompt
