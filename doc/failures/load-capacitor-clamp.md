# Load capacitors larger than the generator draws

## Failure

The load's roll-off capacitors were single cap_cmim plates of 37 um a side (2.05 pF). The kit's Magic generator clamps each side to 30 um without a warning, so a drawn 37 um plate comes out at 1.35 pF and the layout can never match the schematic.

## Cause

The schematic was sized before any device was drawn, and the generator's limit (lmax and wmax of 30 um in its defaults) is not reported when a request exceeds it.

## Fix

Each side is now four 18.5 um units in parallel, the same area as one 37 um plate, listed as such in spice/load.spice and drawn as eight units in one row (A B B A A B B A) on one Metal5 plate. The drawn core matches its schematic (`signoff run signoff/gilbert_core.toml --only lock,drc,lvs,pex`, all passed). The IF pole read 34.2 MHz on the schematic and 32.0 MHz on the extracted core at tt, with conversion gains of 14.32 and 14.26 dB (`signoff sim signoff/ribmix.toml noise --corner tt --schematic`, then the same run without `--schematic`).
