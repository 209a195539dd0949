# RIBMIX

RIBMIX is a double-balanced Gilbert-cell downconversion mixer IP for the HF front end of a superheterodyne receiver. It converts 8 to 30 MHz RF to a 10.7 MHz IF with a high-side LO of 18.7 to 40.7 MHz, and drives a DC-coupled IF amplifier whose input is 1 kohm differential with 2 pF on each side. It is built on the sg13_hv MOS devices, rppd resistors and cap_cmim capacitors of IHP SG13G2, for a supply of 3.0 to 3.6 V and -20 to 85 C. A 6-bit sign-magnitude trim DAC, set by pins, cancels the IF output offset. The whole IP is drawn as one macro, ribmix, with its LEF abstract, and every row of the specification runs on the macro's extracted netlist, top-level wiring included. The IP comes as RIBMIX, the single mixer, and RIBMIX-IQ, a quadrature pair of two such mixers for receivers that reject the image in their IF section (section 2). The datasheet is doc/datasheet.rst. The project's sign-off is the `signoff` command, and only its verdict SIGNOFF PASS is signed off.

```
 +------------------------------ ribmix (drawn, 470 x 281 um) --------------------------------+
 |           +------------------ gilbert_core (drawn) -----------------------+                |
 | RFP/RFN ->| rf_transconductor --> switching_quad --> load (rppd || cap_cmim)|--> if_buffer --|--> IFP/IFN
 |           |                             ^              ^                    |    (drawn)     |
 |           |                             |          trim_dac <-- TRIM0..5    |                |
 |           +-----------------------------|-----------------------------------+                |
 | LOP/LON ------------------------> lo_buffer (drawn)                                          |
 | IREF -----> bias (drawn) --> VBN, VBC, VCM, VBU to every block                               |
 +--------------------------------------------------------------------------------------------+
```

The trim is ratiometric. The DAC's unit current is mirrored from the same IREF tree as the RF tail and flows in the same rppd loads, so a code found at 27 C keeps its correction over temperature and supply. The RF input common mode comes from an open-loop replica on the VSS side, while the load nodes and the LO high level (VDD - 0.7 V) hang from VDD, so the quad keeps its headroom as VDD moves.

## 1 Results

Every figure below is from `signoff run signoff/ribmix.toml` (run by `make check`) in the clean-clone CI run of commit d623b7c, on the whole IP as extracted from its layout, top-level wiring included, except where the source column names another run or view. The RF is 19 MHz at 10 mV peak and the LO 29.7 MHz at 120 mV peak unless a row says otherwise. The datasheet, section 5, has the conditions of each row.

| Row | Limit | tt | ss | ss_cold | ff | Source |
|---|---|---|---|---|---|---|
| function (conversion gain, dB) | 10 to 18 | 13.99 | 11.65 | 14.92 | 15.95 | whole extracted IP |
| conversion_gain, RF 8 to 30 MHz, LO 120 and 400 mV (dB) | 10 to 18 | 13.95 to 14.07 | 11.60 to 11.76 | 14.89 to 14.98 | 15.91 to 16.01 | whole extracted IP |
| iip3 (mV peak) | at least 150, stretch 300 | 477.5 | 534.8 | 457.8 | 434.7 | whole extracted IP |
| noise_figure, .noise estimate over 64 quad-gate states (dB) | at most 16, stretch 12 | 6.24 | 7.27 | 5.66 | 5.40 | whole extracted IP |
| noise_figure, .noise estimate over 64 quad-gate states (dB) | at most 16, stretch 12 | 6.20 | 7.26 | 5.63 | 5.38 | schematic, `signoff sim signoff/ribmix.toml noise --corner tt,ss,ss_cold,ff --schematic` |
| offset_untrimmed, worst of 8 samples (mV) | stretch, at most 3 | 9.38 | 7.53 | | 11.17 | whole extracted IP, stretch not met |
| offset_trimmed, worst of 8 samples (mV) | at most 3 | 0.637 | 0.715 | | 0.942 | whole extracted IP |
| offset_held at -20 and 85 C (mV) | at most 8 | 0.637 | 0.715 | | 1.097 | whole extracted IP |
| trim_lsb (mV) | at most 2 | 1.497 | 1.285 | 1.628 | 1.721 | whole extracted IP |
| supply_current (mA) | at most 9 at tt | 4.14 | 4.10 | 4.02 | 4.19 | whole extracted IP |
| model_agreement (dB) | at most 0.5 | 0.032 | 0.059 | 0.052 | 0.095 | model against the whole extracted IP |
| model IF offset error at codes 0, +16, -16 (mV) | printed | 0.016 | 0.015 | 0.022 | 0.018 | model against the whole extracted IP |
| trim_bit_weight, own (LSB) | at most 0.5 | 0.0105 | 0.0120 | 0.0136 | 0.0103 | whole extracted IP |
| lo_swing at 40.7 MHz LO, own (V pp) | at least 1.0 | 1.155 | 1.048 | 1.254 | 1.262 | whole extracted IP |
| lo_edge at 40.7 MHz LO, own (ns) | at most 2.5 | 2.05 | 2.43 | 1.92 | 1.91 | whole extracted IP |
| lo_buffer_mismatch_gain, 8 samples, own (dB) | 10 to 18 | | | 14.68 to 15.13 | 15.68 to 16.17 | whole extracted IP |
| core_conversion_gain (dB) | 10 to 18 | 14.04 | 11.70 | 14.98 | 16.00 | extracted core, `signoff run signoff/gilbert_core.toml` |
| lo_buffer_conversion_gain (dB) | 10 to 18 | 14.10 | 11.75 | 15.05 | 16.06 | extracted LO buffer, `signoff run signoff/lo_buffer.toml` |
| if_buffer_conversion_gain (dB) | 10 to 18 | 14.07 | 11.72 | 15.01 | 16.03 | extracted IF buffer, `signoff run signoff/if_buffer.toml` |
| bias_conversion_gain (dB) | 10 to 18 | 14.11 | 11.76 | 15.05 | 16.07 | extracted bias, `signoff run signoff/bias.toml` |
| macro_conversion_gain (dB) | 10 to 18 | 13.99 | 11.65 | 14.92 | 15.95 | whole extracted IP, `signoff run signoff/ribmix_macro.toml` |

The six configurations of the single mixer and its drawn blocks ended SIGNOFF PASS in that run, and signoff/ribmix_iq.toml ended SIGNOFF OPEN, with only its pending row failing (section 2). The run's .ci/run took 3822 s on 8 cores, and the clean-clone run of commit 754062e, which moved shared bench code and printed the same figures, 3532 s, both beyond the 30 minutes that the specification aims at (datasheet, section 11). The untrimmed offset misses its stretch limit, which gates nothing: the trim DAC is there to cancel it. signoff/pending lists what is not met or not built, and the datasheet, section 14, gives the reasons.

## 2 RIBMIX-IQ

RIBMIX-IQ has two Gilbert cores (I and Q) on the same RF pins and one LO path. Its LO pins take twice the LO frequency, 37.4 to 81.4 MHz. The single mixer's LO buffer limits it, a CML static divider by two (spice/lo_divider.spice, two spice/lo_latch.spice latches) gives I and Q, and a level-shifting CML driver (spice/lo_driver.spice) drives each quad with its high level at VDD - 0.7 V. Q lags I by 90 degrees by the divider's topology, so the sideband that the receiver keeps does not depend on the divider's start. Each core keeps its own trim DAC, trim pins (TRIMI0..5, TRIMQ0..5) and IF buffer (IFIP/IFIN, IFQP/IFQN). The gilbert_core, lo_buffer, if_buffer and bias blocks are the drawn ones and run from their extractions. The divider, the drivers and the top level (spice/ribmix_iq.spice) are not drawn yet and run from their schematics.

```
 RFP/RFN --+--> gilbert_core (I) --> if_buffer --> IFIP/IFIN
           |          ^ TRIMI0..5
           +--> gilbert_core (Q) --> if_buffer --> IFQP/IFQN
                      ^ TRIMQ0..5
 LOP/LON (2 f_LO) --> lo_buffer --> lo_divider --> lo_driver (I) --> quad I
                                               --> lo_driver (Q) --> quad Q
 IREF --> bias --> VBN, VBC, VCM, VBU to every block
```

Every figure below is from `signoff run signoff/ribmix_iq.toml` in the CI run named in section 1, with the four drawn blocks extracted. The RF is 19 MHz at 10 mV peak and 2 f_LO 59.4 MHz at 120 mV peak unless a row says otherwise. The image rejection is measured directly: a second tone at the image frequency plus 2.14 MHz, both IF outputs in one Hann window of 10 IF periods, and I and Q combined in quadrature in Tcl at each IF frequency. The datasheet, section 13, has the conditions and the reasons.

The rows of RIBMIX-IQ are listed below.

| Row | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| function_iq, image rejection (dB) | at least 30, stretch 40 | 88.95 | 87.21 | 84.68 | 82.06 |
| image_rejection, RF 8 to 30 MHz, 2 f_LO 120 and 400 mV (dB) | at least 30 | 76.93 to 95.03 | 76.41 to 93.66 | 75.05 to 95.48 | 75.48 to 93.68 |
| image_rejection_mismatch, 8 samples (dB) | at least 30 | 34.91 to 45.83 | 37.65 to 53.66 | | 32.96 to 44.77 |
| conversion_gain_i and _q, RF 8 to 30 MHz (dB) | 10 to 18 | 13.85 to 13.90 | 11.54 to 11.58 | 14.77 to 14.82 | 15.76 to 15.84 |
| iip3_i, iip3_q (mV peak) | at least 150, stretch 300 | 486.2, 483.6 | 545.0, 542.6 | 464.5, 462.5 | 442.5, 440.8 |
| noise_figure_i and _q, estimate with the divider replaced (dB) | at most 16, stretch 12 | 6.415 | 7.492 | 5.785 | 5.525 |
| offset_trimmed_i, _q, worst of 8 samples (mV) | at most 3 | 0.755, 0.809 | 0.509, 0.513 | | 0.825, 0.779 |
| offset_held_i, _q at -20 and 85 C (mV) | at most 8 | 0.918, 0.957 | 0.621, 0.528 | | 0.906, 0.902 |
| offset_untrimmed_i, _q (mV) | stretch, at most 3 | 6.69, 9.19 | 5.23, 7.47 | | 8.75, 11.21 |
| trim_lsb_i and _q (mV) | at most 2 | 1.512 | 1.301 | 1.639 | 1.729 |
| supply_current (mA) | at most 9 at tt | 8.789 | 8.710 | 8.531 | 8.899 |
| divider_startup at 2 f_LO 37.4 and 81.4 MHz (us) | at most 0.2 | 0.0015 | 0.0016 | 0.0015 | 0.0015 |
| lo_swing_i and _q at 40.7 MHz LO, own (V pp) | at least 1.0 | 1.249 | 1.134 | 1.352 | 1.353 |
| lo_edge_i and _q at 40.7 MHz LO, own (ns) | at most 2.5 | 1.105 | 0.940 | 1.226 | 1.435 |
| model_agreement (dB) | at most 0.5 | pending | pending | pending | pending |

Every binding row is met at every corner, and the planted fault (the Q driver fed crossed, so the pair selects the image) fails function_iq_typical in the same run. The image rejection under mismatch leaves 2.96 dB of margin in its worst sample at ff, because the LO buffer's offset turns into a duty error of the 2 f_LO that the divider passes on as I and Q phase error, about twice the plan's budget. The supply current at tt leaves 0.21 mA. The variant has no model and no layout of its own yet, and both stand in signoff/pending.

## 3 Use

The project needs ngspice 45, OpenVAF, Magic, netgen, KLayout with its Python module, Tcl 8.6, gnuplot, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`. `signoff run` holds every bench, the layout and the model to the specification and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of figures not yet met and parts not yet built.

The targets below cover the work.

| Command | Action |
|---|---|
| `make layout` | draws every block and the macro, writes build/gds/*.gds and build/lef/ribmix.lef, and extracts each |
| `make model` | compiles model/ribmix.va into build/model/ribmix.osdi |
| `make check` | the Tcl tests, the own rule script on the macro, then `signoff run` on each configuration in signoff/, printing each one's time |
| `make test` | the Tcl tests alone, ending with a line 'N passed, N failed' |
| `make sim CORNER=tt TEMP=27` | every bench at one corner on the schematic (VDD= and TEMP= override the corner) |
| `make post CORNER=ff` | every bench at one corner on the whole extracted IP |
| `make iq CORNER=ss` | every nominal bench of RIBMIX-IQ at one corner, the drawn blocks extracted |
| `make mc SEED=1 CORNER=tt` | eight fixed-seed mismatch samples of the mixer bench |
| `make trim SEED=4` | the production trim at 27 C at tt, ss and ff |
| `make iq-mc` | RIBMIX-IQ's image rejection over 32 mismatch samples at tt and ff, into build/records/quadrature_mc.csv |
| `make contribution` | the I/Q phase error of the LO path alone with mismatch on one device group at a time, at tt and ff, into build/contribution |
| `make crossings` | the shortest bench of each block at the four crossings of the ranges, and RIBMIX-IQ's quadrature and divider benches there |
| `make compression`, `make iip3-lo` | the long records on transistors |
| `make datasheet` | the datasheet's curves in doc/plots/, from the last sign-off run and the records |

.ci/run installs the packages that it uses, builds the layout and the model, and runs `make check`.

## 4 Files

The project is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the parents gilbert_core, lo_divider, ribmix and ribmix_iq |
| layout/ | Magic Tcl scripts of each drawn block and sub-block and of the macro, the finger merge of the extraction, the own rule script and the layout renderer |
| model/ | Verilog-A model of the whole IP |
| bench/ | ngspice decks of the benches, the fixtures and sources of both variants, and the noise, trim and model command benches |
| tcl/ | raw-file reader, measurements, fits, trim search, the benches' post-processing, the record and plot scripts, and the window and bench-time scripts |
| tests/ | Tcl tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| corners/ | the crossing corners of `make crossings`, shared by both variants |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failure notes and the datasheet's plots |
