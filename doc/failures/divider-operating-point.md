# Operating point stalled at the divider's symmetric state

## Failure

The first trim runs of RIBMIX-IQ failed at tt in one of two mismatch samples, at the fourth transient of the session, with "Transient op failed, timestep too small" (`signoff sim signoff/ribmix_iq.toml trim_iq --corner tt --samples 2 -j 1`). The operating point also failed from a fresh start at -20 C with the I code at -3 and the Q code at +1: gmin stepping, source stepping and the transient fallback all failed, after 124 s.

## Cause

With the LO pins at DC, both clock pairs of the divider's latches are balanced, and the ring has a symmetric DC state beside its two latched ones. Newton stalled near it. Which runs failed depended on the previous run's final state, which ngspice takes as its next starting point, and on the temperature.

## Fix

Every bench of the variant but the divider's start-up bench includes bench/nodeset_iq.spice, a node set that starts Newton from one latched state of the ring. The operating point is still solved, since a node set is only a starting guess. The -20 C case converged in 5.9 s with it, and the same trim command then passed both samples with 10 transients each. The divider bench keeps no node set, because it must start from the operating point that the circuit finds by itself, and its operating points converged at every corner and crossing that it was run at.
