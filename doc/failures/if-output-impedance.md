# IF output impedance not a single pole

## Failure

The first model fit read the IF followers' output resistance with the same single-pole fit as the load nodes, over 1 to 100 MHz at the IF pins. The fit failed, because the differential impedance at the IF pins did not fall with frequency as a resistor in parallel with a capacitor does.

## Cause

A source follower's output impedance rises with frequency once its gate-source capacitance starts to bypass the gate, so it looks inductive above a few MHz. With the IF amplifier's 1 kohm and 2 pF in parallel, the pins show neither a flat resistance nor one pole.

## Fix

The model bench reads the impedance at the IF pins at 1 MHz only, where it is resistive, and takes the followers' output resistance from it with the 1 kohm load removed. The model's followers have no output pole of their own. Their high-frequency behaviour reaches the model only through the 2 pF of the IF load, and the model still agrees with the transistors within 0.5 dB at 19 MHz RF (row model_agreement).
