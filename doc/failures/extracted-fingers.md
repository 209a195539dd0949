# Extracted core simulated finger by finger

## Failure

The first run of the core bench on the extracted core at tt took 4 min 1 s, against 34 s for the mixer bench on the schematic, which would have put the sign-off run far beyond its 30 minute aim. The noise bench on the same netlist read a DSB noise figure of 5.71 dB at tt, 0.65 dB below the schematic's 6.36 dB.

## Cause

Magic extracts every finger as its own device, so the 58 devices of the core became 486 PSP instances.

The lower noise comes from the kit's gate resistance. A deck outside the project biased one sg13_hv_nmos of w 140u, l 0.45u, ng 14 and, beside it, fourteen instances of w 10u, ng 1 with the extracted junction areas, each at 7.22 mA through 200 ohm from 3.3 V, and ran .noise at 10.7 MHz with the per-device contributions printed (vectors onoise_n.xa.nsg13_hv_nmos_idid, _flicker, _igig and _rgate). The channel thermal, flicker and gate current terms of the 14-finger instance equal the fourteen single fingers added in power within 0.1 percent. The gate resistance term of the 14-finger instance is 3.26 nV/sqrt(Hz) at the drain, against 1.21 nV/sqrt(Hz) for the fourteen fingers, 8.6 dB more, and the drain's total noise is 1.74 dB higher. The kit's model gives one instance of ng fingers a larger gate resistance than ng single fingers in parallel, so the per-finger netlist drops most of the gate resistance noise of the pair and quad. The noise bench over the quad's switching states confirms the size on the core: at tt it reads 5.55 dB on the per-finger netlist and 6.21 dB on the merged one, with the same gain of 14.02 dB (``signoff sim signoff/ribmix.toml noise --corner tt`` with the core's ``extracted`` key pointed at each netlist in turn, before the whole IP was drawn). Which of the two gate resistances the silicon has was not measured here. The schematic and the merged netlist give every device as one instance with ng fingers, which is how the kit's subcircuit is meant to be used, and they read the higher noise.

## Fix

layout/merge_fingers.tcl joins fingers that share gate, bulk, length and both diffusion nets into one device with the summed width, the finger count as ng and the summed junction areas and perimeters. The merged netlist is named as the core's extraction in both configurations, and signoff's lvs and pex checks pass on it. The core bench then took 51 s at tt with a gain of 14.262 dB (14.260 dB finger by finger), and the noise bench read 6.37 dB (`signoff sim signoff/gilbert_core.toml core --corner tt` and `signoff sim signoff/ribmix.toml noise --corner tt`).
