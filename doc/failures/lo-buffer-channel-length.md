# LO buffer channel length against the LO edge

## Failure

The I/Q phase error of RIBMIX-IQ comes mostly from the offset of the LO buffer's stage-1 pair, which the kit's fixed 3 nm sigma of L makes large at L = 0.45 um. Longer devices in the LO buffer cut the phase error, but every version tried missed the single mixer's lo_edge row (at most 2.5 ns at ss) on the extracted macro, so the LO buffer keeps its 0.45 um stages and the phase error target of 0.5 degrees RMS is not reached.

## Contribution run

`make contribution` simulates the LO path alone from its schematics (LO buffer, divider and both drivers, each driver loaded by its core's RF pair, quad and loads), with mismatch on one group of devices at a time and mm_ok=0 on all others. It reads the phase error of the LO fundamental between the I and Q quad gates over 9 LO periods, 2 f_LO 59.4 MHz at 120 mV peak, seeds 1 to 8. The table gives the RMS over the samples in degrees. The group "all" has mismatch on every device of the run, and its samples are other draws than those of the single groups, so it does not equal their root sum of squares.

| Group | 0.45 um, tt | 0.45 um, ff | attempt 1, tt | attempt 1, ff | attempt 2, tt | attempt 2, ff |
|---|---|---|---|---|---|---|
| Stage-1 input pair | 1.113 | 1.314 | 0.221 | 0.231 | 0.203 | 0.214 |
| Stage-1 cross-coupled pair | 0.233 | 0.227 | 0.079 | 0.071 | 0.073 | 0.063 |
| Stage-1 loads | 0.213 | 0.192 | 0.275 | 0.256 | 0.235 | 0.215 |
| Stage 2 | 0.321 | 0.306 | 0.115 | 0.101 | 0.373 | 0.362 |
| Divider | 0.097 | 0.080 | 0.156 | 0.144 | 0.101 | 0.084 |
| Drivers | 0.020 | 0.066 | 0.023 | 0.090 | 0.019 | 0.072 |
| LO buffer bias, tails and replica, bias block | 0.000 | 0.002 | 0.000 | 0.000 | 0.002 | 0.000 |
| All | 2.092 | 2.460 | 0.548 | 0.575 | 0.496 | 0.454 |

In attempt 2 the ff sample 6 of the group "all" stopped with "Transient op failed, timestep too small", so its ff figure is over seeds 1 to 5, 7 and 8. The loads (rppd w 2 um) are not helped by a longer L and become the largest part of stage 1.

## Attempt 1: every 0.45 um device of both stages at 0.9 um

Both input pairs went to 600/0.9 um, both cross-coupled pairs to 40/0.9 um, the cascodes to twice their width at 0.9 um, and the cascode bias and replica devices with them, which keeps each pair's W/L. The LO buffer was redrawn (pairs on 30 um fingers, cascodes on 20 um) and the macro was extracted. The LO edge of the single mixer at 40.7 MHz and 120 mV peak then read 3.02, 3.50, 2.89 and 2.81 ns at tt, ss, ss_cold and ff, against 2.5 ns, with swings of 1.06 to 1.27 V pp (`signoff sim signoff/ribmix.toml gain --corner tt,ss,ss_cold,ff --samples 0 --at rf_mhz=30 --at lo_amp=0.12 -j 3`, extracted macro).

Schematic runs of the same bench at ss separated the causes. The 0.45 um LO buffer reads 2.28 ns there (2.43 ns extracted). Every device at 0.9 um read 3.34 ns, and 3.72 ns with the widths kept instead of W/L. With stage 2's pair alone at 0.9 um the edge read 3.18 ns (600 um) and 3.03 ns (300 um), and with stage 2 wholly at 0.45 um it read 2.42 ns. Stage 2 at 0.9 um therefore cannot meet the row at this current.

## Attempt 2: stage 1 at 0.9 um, stage 2 at 0.45 um

Stage 1 as in attempt 1, stage 2 as before. The LO buffer was redrawn with stage 2 on its old 10 um fingers and the macro extracted, and both passed DRC and LVS. The single mixer's LO edge read 2.20, 2.60, 2.06 and 2.03 ns at tt, ss, ss_cold and ff, with swings of 1.05 to 1.27 V pp (same command), so ss misses the row by 0.10 ns.

Schematic runs at ss with stage 2 at 0.45 um show that stage 1's gm, not its capacitance, sets the edge: the stage-1 pair at 480, 600, 720 and 900 um read 2.50, 2.42, 2.37 and 2.31 ns, and the cross-coupled pair at 20 um instead of 40 um read 2.52 ns. A 900/0.9 um pair would sit near the 0.45 um LO buffer's edge, but it does not fit the drawn cell beside stage 2 without widening the LO buffer and moving the macro's blocks, and it was not drawn or run with mismatch.

## State

The LO buffer stays at its 0.45 um stages, and the quadrature bench's phase error and the image_rejection_mismatch rows keep their figures. Neither attempt was run through the quadrature bench with mismatch, so no phase_error_deg or irr_db figure of them exists, and attempt 2's LO path figure of about 0.5 degrees does not include the IF paths.
