# Roll-off capacitor fault shorted the macro

## Failure

In the first clean-clone CI run of the macro, the planted roll-off capacitor fault of signoff/ribmix.toml was no catch, because its build failed: the patched macro did not match its schematic, with vdd, vss and ifn shorted through the substrate.

## Cause

The fault draws each capacitor position of the load as a column of four units, which makes the Gilbert core 66 um taller. The top cell placed the IF buffer and every strap above the core at fixed coordinates, 3.9 um above the core's top as drawn, so the taller core ran into the IF buffer. The Metal4 line of loadn also began on the via stack at the top of the core's outn strap, which the taller load moves up.

## Fix

layout/ribmix.tcl reads the core's top edge after placing it and places the IF buffer, the straps and pins above the core, and the VDD strap from that edge. loadn rises from the bottom of the core's outn strap, which the core's height does not move. The macro then matched its schematic and passed the kit's DRC, the LEF check and the own rule script (``signoff run signoff/ribmix_macro.toml --only drc,lvs,lef``, ``make rules``). In a copy with the fault applied, ``make -B layout`` matched too, and ``signoff sim signoff/ribmix.toml mixer model --corner ss --samples 0`` gave a conversion gain of 8.53 dB against the 10 dB of row function, with the model's fitted cd at 10.12 pF and its gain 8.43 dB.
