# Start-up source setting the transient's time step

## Failure

The first quadrature runs of RIBMIX-IQ took 425 core-seconds each on the extracted blocks at tt (`signoff sim signoff/ribmix_iq.toml quadrature --corner tt`, 15 runs, 106 core-minutes). At that cost the variant's 52 quadrature runs alone would take about 46 minutes on 8 cores.

## Cause

The divider's start-up source was a trrandom current held for 0.1 ns. Every new value is a breakpoint, so the transient took a step at least every 0.1 ns over the whole 2.18 us, wherever the circuit itself would allow longer steps. On the same deck cut to 0.6 us, the run took 116 s with the source, 40 s with no source and 124 s with a 0.2 ns step limit in place of 0.1 ns, so the step limit was not what set the cost.

## Fix

The source is held for 1 ns at 0.23 uA RMS, which keeps its density at 10 pA/rtHz, the latch's own noise current at tt (divider bench, latch_noise_pa 9.63). The variant's configuration was also set to solve with KLU. The 0.6 us deck took 46 s with the 1 ns hold and 33.5 s with KLU added. A whole quadrature run now takes 133 core-seconds (`signoff sim signoff/ribmix_iq.toml quadrature --corner tt --samples 0 -j 4`, 7 runs, 15.5 core-minutes). At tt, rf_mhz 19, the conversion gains moved from 13.8818 and 13.8815 dB to 13.8812 and 13.8811 dB, the gate swing from 1.2499 to 1.2494 V and the edge from 1.1031 to 1.1040 ns. The nominal image rejection read 88.66 dB before and 85.36 dB after, and with the 1 ns hold it read 85.36 dB with either solver, so KLU changed no printed digit. KLU was taken out again afterwards, because the operating points of the trim sessions failed to converge more often under it (design failure note "Operating point stalled at the divider's symmetric state"), so the variant's transients take the 1 ns hold and 0.25 ns steps on ngspice's sparse solver.
