# A failed drawing hidden by the previous GDS

## Failure

The first clean-clone CI run of the drawn macro stopped in ``make layout`` after 13 s: layout/extblock.py found no build/gds/if_buffer.gds. In the working tree the same make had passed, and the IF buffer's GDS had compared equal to the one before a change of its script.

## Cause

A loop of the IF buffer's script reused the name right for a rail, which overwrote the cell's right edge, so the script stopped with a Tcl error before it wrote the GDS. Magic exits 0 when its script fails, and the make rule removed only the Magic folder, so in the working tree the GDS of the previous drawing stayed in place and passed for the new one.

## Fix

The loop's variables are named left_rail and right_rail. The make rule removes the target GDS before Magic runs and fails when Magic's log holds a line that starts with Error. ``make layout`` from an empty build folder then drew every cell, and the Gilbert core and the IF buffer were equal to their drawings before the change (KLayout's LayoutDiff).
