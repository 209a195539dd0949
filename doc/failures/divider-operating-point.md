# Operating point stalled at the divider's symmetric state

## Failure

The first trim runs of RIBMIX-IQ failed at tt in one of two mismatch samples, at the fourth transient of the session, with "Transient op failed, timestep too small" (`signoff sim signoff/ribmix_iq.toml trim_iq --corner tt --samples 2 -j 1`). The operating point also failed from a fresh start at -20 C with the I code at -3 and the Q code at +1: gmin stepping, source stepping and the transient fallback all failed, after 124 s.

## Cause

With the LO pins at DC, both clock pairs of the divider's latches are balanced, and the ring has a symmetric DC state beside its two latched ones. Newton stalled near it. Which runs failed depended on the previous run's final state, which ngspice takes as its next starting point, and on the temperature.

With the node set described below, 3 of 8 samples at ff still failed (`signoff sim signoff/ribmix_iq.toml trim_iq --corner ff`). In those sessions ngspice warned of a singular matrix at the IREF node, whose only DC path was the bias block's 50 kohm rppd, and the KLU solver that the variant then used failed where ngspice's sparse solver recovered: on one failing case (ff, sample 1, I code -16, Q code +16) the operating point needed source stepping under KLU, and converged in dynamic gmin stepping in 1.8 s under the sparse solver with a 100 Mohm output resistance on the IREF source.

## Fix

Every bench of the variant but the divider's start-up bench includes bench/nodeset_iq.spice, a node set that starts Newton from one latched state of the ring. The operating point is still solved, since a node set is only a starting guess. The -20 C case converged in 5.9 s with it. The IREF source of the variant's fixture has a 100 Mohm output resistance, which a chip's reference also has, and the variant's configuration no longer sets KLU.

With these, the reset before each trim run and the sparse solver, 1 of 8 samples at ff still failed, at a code of 8 on both outputs, and a standalone operating point at that code failed with node sets on every bias, load, LO and IF net, with 100 gmin and source steps, and without the node set, while code 0 of the same sample converged in 3.4 s. The trim pins of the variant's fixture are therefore step sources whose levels are parameters: each transient solves its operating point at code 0, and the pins step to the code at 1 ns. The trim and DAC benches set the levels by alterparam and reset, which keeps the mismatch draw. At tt, with I at +16 and Q at -16, the offset read 24.1727 mV with the operating point solved at the code and 24.1519 mV with the step, and 24.1643 mV when averaged from 0.467 to 0.602 us, so the step costs 21 uV (0.014 LSB) of settling in the trim's window. The step sources alone did not remove every failure: at ff, sample 4, the operating point of the 85 C hold run, at code 0, failed in every stepping method. With ngspice's rshunt option at 10 Gohm, a shunt from every node to ground that draws 0.36 nA at 3.6 V against the DAC's 1.1 uA unit, that operating point converged in dynamic gmin stepping in 2.05 s, and the code-8 case above in source stepping in 4.6 s. The variant's configuration sets it for every bench. The divider bench keeps no node set, because it must start from the operating point that the circuit finds by itself, and its operating points converged at every corner and crossing that it was run at.
