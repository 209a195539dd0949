# Seeded start-up source not repeating within a session

## Failure

The plan took the divider's trrandom start-up source to repeat within one ngspice session, so that the trim's code-0 read at the start and at the end of a session would see the same start-up. On a one-source deck with `.option seed=1`, two transients in one session gave -0.8206 uA and -0.5937 uA for the source's first value. A new ngspice process repeated -0.8206 uA.

## Cause

As the two reads show, ngspice 45 does not restart the source's sequence at each transient of a session, while a new process starts it again. Separate sign-off runs therefore repeat, and the transients of one session do not.

## Fix

The trim and DAC benches of the variant now set each code by alterparam and reset (design failure note "Operating point stalled at the divider's symmetric state"), and the reset parses the circuit again, which restarts the source's sequence with the same seed. Every transient of a trim session therefore starts the divider with the same noise, and the trim bench prints the difference of its two code-0 reads of each output, repeat_i_uv and repeat_q_uv. They were 0.04 to 1.27 uV in two tt samples before the change (`signoff sim signoff/ribmix_iq.toml trim_iq --corner tt --samples 2 -j 2`), inside the trim's own 10 uV repeat check, and exactly 0 in all 8 samples at ff after it (`signoff sim signoff/ribmix_iq.toml trim_iq --corner ff -j 5`).
