# Roll-off capacitor fault stopped the pair's macro

## Failure

In the clean-clone CI run of commit e913930, the planted roll-off capacitor fault of signoff/ribmix.toml was no catch once more, because its build failed. `make -B layout` in the fault's copy now also draws the pair's macro, whose extraction did not match its schematic: vdd was shorted to vss, rfp and ifin through the substrate. signoff/ribmix.toml ended SIGNOFF FAIL on that item alone.

## Cause

The fault makes the Gilbert core 66 um taller. layout/ribmix_iq.tcl placed the IF buffers, the outer VDD straps and the LO axis at fixed heights, which the single macro had stopped doing after the same fault (design failure note "Roll-off capacitor fault shorted the macro"), so the taller cores ran into the IF buffers.

## Fix

The pair's top cell measures the core's height before it places anything, and sets the IF buffers 3.88 um above the cores, the outer edges 64 um above the IF buffers and the LO axis halfway, as the single macro does. With the core as drawn the macro's extraction is the same netlist as before, byte for byte. In a copy with the fault applied, `make layout` then drew and matched every cell, both macros included.
