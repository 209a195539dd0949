# Bias mirror copies read high

## Failure

The trim DAC block simulation found the DAC reference current at 12.3 to 13.5 uA instead of 11 uA, which put the LSB at 2.67 mV at the load node at ff and the DAC current at 36 to 41 uA, over the 35 uA budget. The cascode-bias and common-mode replica legs share the same PMOS mirror and carried the same error.

## Cause

The NMOS copy of IREF that feeds the PMOS mirror (w 20u, l 1u) ran with its drain at the PMOS gate, 2.0 to 2.7 V, while the reference diode sits at 0.72 to 0.82 V. Channel-length modulation at l 1u made it sink 22.3 to 24.4 uA instead of 20 uA.

## Fix

The copy is cascoded by a device whose gate is the IREF pin, lifted 1 V above VBN by a 50 kohm rppd in series with the reference diode. The copy's drain now sits at 0.72 to 0.89 V, near the diode's own Vds, and the legs carry 11.0 to 11.3 uA (DAC reference) and 10.0 to 10.3 uA (cascode bias) over the four corners, read from `@n.xb.xudiode.nsg13_hv_nmos[ids]` in an operating-point run of the bias block alone at each corner. The cascode takes its gate from the pin rather than from a node of the mirror, so the block has no self-biased loop and needs no start-up circuit.
