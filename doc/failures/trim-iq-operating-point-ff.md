# Pair's trim operating point failing at ff

## Failure

In the clean-clone CI run of commit 306a79c, the first transient of the pair's trim session for ff mismatch sample 8 stopped with "Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point each ended with NaN on the bias block's nodes, so the rows offset_trimmed_i, offset_trimmed_q, offset_held_i and offset_held_q had no value for that sample and signoff/ribmix_iq.toml ended SIGNOFF FAIL. The quadrature bench of the same sample converged by dynamic gmin stepping. The same session in the same run's ff sample 1 needed ngspice's transient operating point in 9 of its 10 transients, and it succeeded there.

## Cause

The operating point of the pair at ff with the trim pins at code 0 and the RF off lies close to where ngspice's stepping methods fail, and this sample's mismatch draw tipped it. The netlists changed in this version (the LO buffer's stage 1 at 0.9 um, the larger reference diode, the 0.5 mA drivers), and the earlier CI runs, with the previous netlists, converged on every trim sample. A deck of the failed sample's header, netlist, fixture and node set with one transient at code 0 reproduced the failure with and without the reset that the session issues, and with the configuration's options set again after the reset, more iterations (itl1, itl6) or more gmin and source steps.

## Fix

The trim session sets gmin to 1e-10 S after each reset (bench/trim_iq.tcl), beside the configuration's 10 Gohm shunt on every node. With it the reproducing deck converged through the transient operating point. 0.1 nA a volt is about 1e-4 of the DAC's 1.1 uA unit.

`signoff sim signoff/ribmix_iq.toml trim_iq --corner ff --samples 8 -j 8` then ran all 8 ff samples. Samples 1 to 7 chose the same I and Q codes as in the failed CI run, samples 2 to 6 printed the same figures to the last digit, and the largest difference of any offset figure was 0.0024 mV (sample 1, raw_offset_i_mv). Sample 8 trimmed to codes -5 (I) and +2 (Q), with trimmed offsets of 0.199 and 0.322 mV. Its sessions, and those of sample 1, still need the transient operating point (8 and 9 of 10 transients).
