# Pair's divider in its symmetric state during the model fit

## Failure

The first run of the model_iq bench (`signoff sim signoff/ribmix_iq.toml model_iq --corner tt --samples 0 -j 1 --schematic`) stopped in the fit with "0.0 lies outside the sweep". In the DC sweep of the RF input, with the LO pins held at 0.3 V, the load voltage of both cores was 0.3 uV whatever the RF, and both quads' gate voltages were below 1 pV. Neither quad was switched, so the pair's gain and cubic term could not be fitted. Holding the LO pins at -0.3 V, where the slave tracks the master as the latched state of bench/nodeset_iq.spice does, gave the same result.

## Cause

With the LO pins at DC one latch of the divider tracks and the other holds, and the ring's symmetric state, with both latches at their middle, solves the operating point as well as the two latched states. Newton converged to the symmetric state even from the latched node set, and a second `op` in the same session found the same solution to the last digit, so no earlier solution carries a latched state into a DC analysis.

## Fix

During the fit's DC and AC runs the divider's start sources of bench/fixture_iq.spice carry 20 uA of DC each, which tips both latches into one state, and the RF sweep fails when a quad's gate voltage is below 0.1 V. At tt an operating point with 3 uA left the latches near their middle (quad gates at 19 mV), 10 uA latched them (quad gates at -0.6205 V), and 30 uA moved the gates by a further 0.17 mV, because the drivers limit. The quadrature run, which gives the quad gates' swing and edge, runs with no DC in the start sources.

The bench first also swept the LO pins to fit the LO buffer's limiting width from the divider's clock, and that sweep turns the master over as the clock crosses zero. Run after the tip it took 8 minutes of a 9-minute run at tt, with dynamic gmin stepping at 9 points. Run before the tip it took 2 s at tt, but at tt mismatch sample 1 it was still running after 6 minutes when it was stopped (`signoff sim signoff/ribmix_iq.toml model_iq --corner tt --samples 2 -j 2 --schematic`). The sweep is gone. The LO pins' resistance and common mode are read at the held point of the RF sweep, and the limiting width keeps the single mixer's value at tt, since it shapes only the clock's edge that I and Q share (from 4.2 to 13.4 mV it moved the model's gain by 0.003 dB at tt). The same command then ran the nominal circuit and both samples, each in 75 to 80 s.
