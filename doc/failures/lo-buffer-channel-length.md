# LO buffer channel length against the LO edge

## Failure

The I/Q phase error of RIBMIX-IQ comes mostly from the offset of the LO buffer's stage-1 pair, which the kit's fixed 3 nm sigma of L makes large at L = 0.45 um. Longer devices in the LO buffer cut the phase error, but every device at 0.9 um missed the single mixer's lo_edge row (at most 2.5 ns at ss) on the extracted macro, and so did stage 1 alone at 0.9 um with its old loads. Attempt 3 (stage 1 at 0.9 um with 1.4 kohm loads, stage 2 at 0.45 um) meets every LO row and leaves the phase error at 0.510 to 0.518 degrees RMS over 8 extracted samples at tt, ss and ff, just above the target of 0.5 degrees, with the worst image rejection at 41.97 dB or more. After three recorded attempts the 0.5 degree target stays unmet.

## Contribution run

`make contribution` simulates the LO path alone from its schematics (LO buffer, divider and both drivers, each driver loaded by its core's RF pair, quad and loads), with mismatch on one group of devices at a time and mm_ok=0 on all others. It reads the phase error of the LO fundamental between the I and Q quad gates over 9 LO periods, 2 f_LO 59.4 MHz at 120 mV peak, seeds 1 to 8. The table gives the RMS over the samples in degrees. The group "all" has mismatch on every device of the run, and its samples are other draws than those of the single groups, so it does not equal their root sum of squares.

| Group | 0.45 um, tt | 0.45 um, ff | attempt 1, tt | attempt 1, ff | attempt 2, tt | attempt 2, ff | attempt 3, tt | attempt 3, ff |
|---|---|---|---|---|---|---|---|---|
| Stage-1 input pair | 1.113 | 1.314 | 0.221 | 0.231 | 0.203 | 0.214 | 0.205 | 0.217 |
| Stage-1 cross-coupled pair | 0.233 | 0.227 | 0.079 | 0.071 | 0.073 | 0.063 | 0.040 | 0.029 |
| Stage-1 loads | 0.213 | 0.192 | 0.275 | 0.256 | 0.235 | 0.215 | 0.189 | 0.175 |
| Stage 2 | 0.321 | 0.306 | 0.115 | 0.101 | 0.373 | 0.362 | 0.313 | 0.319 |
| Divider | 0.097 | 0.080 | 0.156 | 0.144 | 0.101 | 0.084 | 0.090 | 0.078 |
| Drivers | 0.020 | 0.066 | 0.023 | 0.090 | 0.019 | 0.072 | 0.027 | 0.085 |
| LO buffer bias, tails and replica, bias block | 0.000 | 0.002 | 0.000 | 0.000 | 0.002 | 0.000 | 0.000 | 0.001 |
| All | 2.092 | 2.460 | 0.548 | 0.575 | 0.496 | 0.454 | 0.602 | 0.639 |

The attempt 3 columns are from `make contribution CONTRIBUTION_JOBS=4` on the merged design, whose table also gives 0.432 (tt) and 0.440 (ff) degrees as the root sum of squares of the single groups. In attempt 2 the ff sample 6 of the group "all" stopped with "Transient op failed, timestep too small", so its ff figure is over seeds 1 to 5, 7 and 8. The loads (rppd w 2 um) are not helped by a longer L and become the largest part of stage 1.

## Attempt 1: every 0.45 um device of both stages at 0.9 um

Both input pairs went to 600/0.9 um, both cross-coupled pairs to 40/0.9 um, the cascodes to twice their width at 0.9 um, and the cascode bias and replica devices with them, which keeps each pair's W/L. The LO buffer was redrawn (pairs on 30 um fingers, cascodes on 20 um) and the macro was extracted. The LO edge of the single mixer at 40.7 MHz and 120 mV peak then read 3.02, 3.50, 2.89 and 2.81 ns at tt, ss, ss_cold and ff, against 2.5 ns, with swings of 1.06 to 1.27 V pp (`signoff sim signoff/ribmix.toml gain --corner tt,ss,ss_cold,ff --samples 0 --at rf_mhz=30 --at lo_amp=0.12 -j 3`, extracted macro).

Schematic runs of the same bench at ss separated the causes. The 0.45 um LO buffer reads 2.28 ns there (2.43 ns extracted). Every device at 0.9 um read 3.34 ns, and 3.72 ns with the widths kept instead of W/L. With stage 2's pair alone at 0.9 um the edge read 3.18 ns (600 um) and 3.03 ns (300 um), and with stage 2 wholly at 0.45 um it read 2.42 ns. Stage 2 at 0.9 um therefore cannot meet the row at this current.

## Attempt 2: stage 1 at 0.9 um, stage 2 at 0.45 um

Stage 1 as in attempt 1, stage 2 as before. The LO buffer was redrawn with stage 2 on its old 10 um fingers and the macro extracted, and both passed DRC and LVS. The single mixer's LO edge read 2.20, 2.60, 2.06 and 2.03 ns at tt, ss, ss_cold and ff, with swings of 1.05 to 1.27 V pp (same command), so ss misses the row by 0.10 ns.

Schematic runs at ss with stage 2 at 0.45 um show that stage 1's gm, not its capacitance, sets the edge: the stage-1 pair at 480, 600, 720 and 900 um read 2.50, 2.42, 2.37 and 2.31 ns, and the cross-coupled pair at 20 um instead of 40 um read 2.52 ns. A 900/0.9 um pair would sit near the 0.45 um LO buffer's edge, but it does not fit the drawn cell beside stage 2 without widening the LO buffer and moving the macro's blocks, and it was not drawn or run with mismatch.

## Attempt 3: stage 1 at 0.9 um with 1.4 kohm loads, stage 2 at 0.45 um

Stage 1 got back the gain that the longer channel took: its loads went from 994 ohm to 1.4 kohm (rppd w 2 um, l 10.52 um), its level-shift rppd to 1.30 kohm (w 3 um, l 14.71 um) for the same 0.7 V drop, and the cross-coupled pair's tail from 12 to 8 units, so that its gm R_L stays near 0.86 at ff and -20 C. The pair is 600/0.9 um on 20 fingers, its cascode 920/0.9 um, the cross-coupled pair 40/0.9 um on an 80/1 um tail with a 160/0.9 um cascode, and the cascode bias and replica devices follow at 0.9 um. Stage 2 keeps its 0.45 um devices. The LO buffer was redrawn, and the macro's LO lines were drawn equal (1.50 um, 2.18 um from their shields).

Schematic trials at ss (`signoff sim signoff/ribmix.toml gain --corner ss --samples 0 --at rf_mhz=30 --at lo_amp=0.12 --schematic`) chose the loads: a 900/0.9 um pair with the old loads read 2.311 ns, 1200/0.9 um 2.266 ns, a 0.56 mA stage-1 tail 2.243 ns and 1.2 kohm loads with a 10-unit cross-coupled tail 2.249 ns, while the version kept read 2.167 ns with 1.067 V pp (1.731 ns and 1.294 V pp at ff).

On the extracted macro (`signoff sim signoff/ribmix.toml gain --corner C --samples 0 --at rf_mhz=30 --at lo_amp=0.12 -j 1`, one corner a run) the single mixer's LO edge read 2.074, 2.362, 1.989 and 1.963 ns at tt, ss, ss_cold and ff, and its swing 1.167, 1.049, 1.279 and 1.286 V pp. The ss edge has 0.138 ns of margin, against 0.07 ns with the 0.45 um LO buffer, and the ss swing 0.049 V, against 0.05 V.

The pair's quadrature bench with 8 mismatch samples on the extracted blocks (`signoff sim signoff/ribmix_iq.toml quadrature --corner C --samples 8 --at rf_mhz=19 --at lo_amp=0.12 -j 2`, read by `tclsh tcl/records.tcl quadrature`) gave:

| Corner | Phase error RMS (degrees) | Worst image rejection (dB) | Samples below 40 dB | Worst before (dB) |
|---|---|---|---|---|
| tt | 0.510 | 42.21 (sample 8) | 0 | 34.91 |
| ss | 0.518 | 41.97 (sample 8) | 0 | 37.65 |
| ff | 0.517 | 42.11 (sample 8) | 0 | 32.96 |

The before figures are those of the clean-clone CI run of commit d623b7c with the 0.45 um LO buffer, in which the phase error spread 1.3 degrees RMS at tt and 1.6 at ff; no ss figure of it was recorded.

## State

The LO buffer's stage 1 runs at 0.9 um and stage 2 at 0.45 um. The image_rejection_mismatch rows gain about 7 to 9 dB of margin at the worst sample, and every LO row of the single mixer keeps its margin. The phase error target of 0.5 degrees RMS is missed by 0.010 to 0.018 degrees after three attempts. What remains is shared by stage 2 (about 0.31 degrees on the LO path), the stage-1 pair (0.21) and the stage-1 loads (0.18): stage 2 at 0.9 um misses the LO edge (attempt 1), and the loads are rppd of 2 um width, which a longer channel does not help. Wider loads at the same resistance would add to the edge's capacitance, and no run of them was made.
