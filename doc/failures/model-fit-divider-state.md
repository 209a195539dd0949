# Pair's divider in its symmetric state during the model fit

## Failure

The first run of the model_iq bench (`signoff sim signoff/ribmix_iq.toml model_iq --corner tt --samples 0 -j 1 --schematic`) stopped in the fit with "0.0 lies outside the sweep". In the DC sweep of the RF input, with the LO pins held at 0.3 V, the load voltage of both cores was 0.3 uV whatever the RF, and both quads' gate voltages were below 1 pV. Neither quad was switched, so the pair's gain and cubic term could not be fitted. Holding the LO pins at -0.3 V, where the slave tracks the master as the latched state of bench/nodeset_iq.spice does, gave the same result.

## Cause

With the LO pins at DC one latch of the divider tracks and the other holds, and the ring's symmetric state, with both latches at their middle, solves the operating point as well as the two latched states. Newton converged to the symmetric state even from the latched node set, and a second `op` in the same session found the same solution to the last digit, so no earlier solution carries a latched state into a DC analysis.

## Fix

During the fit's DC and AC runs the divider's start sources of bench/fixture_iq.spice carry 20 uA of DC each, which tips both latches into one state, and the RF sweep fails when a quad's gate voltage is below 0.1 V. At tt an operating point with 3 uA left the latches near their middle (quad gates at 19 mV), 10 uA latched them (quad gates at -0.6205 V), and 30 uA moved the gates by a further 0.17 mV, because the drivers limit. The quadrature run, which gives the quad gates' swing and edge, runs with no DC in the start sources.

The LO sweep first ran after the tip and took 8 minutes of the 9-minute run, with dynamic gmin stepping at 9 points as the master turned over. It now runs before the tip, and a run at one corner takes 75 to 85 s on the schematic.
