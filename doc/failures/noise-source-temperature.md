# Noise source at the corner temperature

## Failure

The noise factor refers the added noise to a 200 ohm source at 290 K, but the two 100 ohm source resistors of the noise deck made their noise at the corner temperature. The estimate read high at 85 C and low at -20 C.

## Cause

ngspice evaluates resistor noise at the circuit temperature plus the instance's dtemp. An instance temp of 16.85 C was tried on a test deck and left the noise at 85 C partly unchanged (1.323 nV/sqrt(Hz) instead of 1.266 nV/sqrt(Hz) for 100 ohm), while dtemp gave exactly 1.2655 nV/sqrt(Hz).

## Fix

The noise deck reads the corner temperature from the source resistor itself and offsets both resistors to 16.85 C with dtemp before the noise analyses. At ss the estimate moved from 7.65 dB to 7.42 dB on the schematic (`signoff sim signoff/ribmix.toml noise --corner ss --schematic`).
