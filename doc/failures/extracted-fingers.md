# Extracted core simulated finger by finger

## Failure

The first run of the core bench on the extracted core at tt took 4 min 1 s, against 34 s for the mixer bench on the schematic, which would have put the sign-off run far beyond its 30 minute aim. The noise bench on the same netlist read a DSB noise figure of 5.71 dB at tt, 0.65 dB below the schematic's 6.36 dB.

## Cause

Magic extracts every finger as its own device, so the 58 devices of the core became 486 PSP instances. The noise estimate is not extensive in the finger split, and the per-finger netlist reads lower than the same devices given as one instance with ng fingers, which is how the kit's subcircuit is meant to be used.

## Fix

layout/merge_fingers.tcl joins fingers that share gate, bulk, length and both diffusion nets into one device with the summed width, the finger count as ng and the summed junction areas and perimeters. The merged netlist is named as the core's extraction in both configurations, and signoff's lvs and pex checks pass on it. The core bench then took 51 s at tt with a gain of 14.262 dB (14.260 dB finger by finger), and the noise bench read 6.37 dB (`signoff sim signoff/gilbert_core.toml core --corner tt` and `signoff sim signoff/ribmix.toml noise --corner tt`).
