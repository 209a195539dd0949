# IF node short of capacitance

## Failure

The plan budgeted the IF follower's input at 0.65 pF a side as part of the capacitance that sets the IF pole near 30 MHz. The IF buffer block simulation measured 0.24 to 0.25 pF a side, so with the planned 1.6 pF roll-off capacitor the pole would sit well above 30 MHz and pass more LO and RF leakage.

## Cause

The follower (w 400u, l 0.45u) presents mainly its gate-drain overlap and a gate-source capacitance reduced by the follower's own gain of 0.75, not its full gate capacitance.

## Fix

The roll-off cap_cmim in the load grew from 33 um to 37 um square (1.6 pF to 2.05 pF a side), later drawn as four 18.5 um units a side. The noise bench now measures the pole on the whole circuit with the LO held at its peak, and read 32.0 MHz at tt on the extracted core (`signoff sim signoff/ribmix.toml noise --corner tt`).
