# Seeded start-up source not repeating within a session

## Failure

The plan took the divider's trrandom start-up source to repeat within one ngspice session, so that the trim's code-0 read at the start and at the end of a session would see the same start-up. On a one-source deck with `.option seed=1`, two transients in one session gave -0.8206 uA and -0.5937 uA for the source's first value. A new ngspice process repeated -0.8206 uA.

## Cause

As the two reads show, ngspice 45 does not restart the source's sequence at each transient of a session, while a new process starts it again. Separate sign-off runs therefore repeat, and the transients of one session do not.

## Fix

None is needed for the trim. The offset averaged over 4 LO periods after 0.2 us does not depend on how the divider started, and the trim bench prints the difference of its two code-0 reads of each output, repeat_i_uv and repeat_q_uv. In the two tt samples of `signoff sim signoff/ribmix_iq.toml trim_iq --corner tt --samples 2 -j 2` they were 0.04 to 1.27 uV, inside the trim's own 10 uV repeat check. The datasheet says that the source repeats across runs and not within a session.
