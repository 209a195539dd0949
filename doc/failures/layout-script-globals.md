# Block scripts sharing Tcl globals

## Failure

Drawn in one Magic session, the switching quad's script stopped with `can't set "x": variable is array` when it was sourced after the load's script.

## Cause

The load's script kept its coordinates in a global array named x. The quad's script sets its geometry inside `namespace eval`, where an unqualified `set` writes an existing global of the same name instead of a namespace variable.

## Fix

The load and the transconductor draw inside procedures, so their names stay local, and layout/gilbert_core.tcl sources the quad and DAC scripts first. The assembled core then matched its schematic with zero DRC errors.
