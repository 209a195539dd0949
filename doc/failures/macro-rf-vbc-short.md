# RF lines shorted to the core's vbc strap

## Failure

The first extraction of the macro failed its match with the ports rfp and rfn shorted (``make build/extracted/ribmix_merged.spice``).

## Cause

The RF lines ran on Metal3 from the channel to the core's left edge at y 81 to 85 um. The core carries its vbc strap on Metal3 2 to 3.5 um left of its own origin, from 38 to 61.5 um in the core's coordinates, which is 68 to 91.5 um in the macro's, so both RF lines crossed it and were joined to vbc and to each other.

## Fix

The RF lines run on Metal2 under the vbc strap and rise to their Metal4 risers through a via stack in the channel. The macro then matched its schematic and passed the kit's DRC and the LEF check (``signoff run signoff/ribmix_macro.toml --only drc,lvs,lef``).
