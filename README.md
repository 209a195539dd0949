# RIBMIX

RIBMIX is a double-balanced Gilbert-cell downconversion mixer IP for the HF front end of a superheterodyne receiver. It converts 8 to 30 MHz RF to a 10.7 MHz IF with a high-side LO of 18.7 to 40.7 MHz, and drives a DC-coupled IF amplifier whose input is 1 kohm differential with 2 pF on each side. It is built on the sg13_hv MOS devices, rppd resistors and cap_cmim capacitors of IHP SG13G2, for a supply of 3.0 to 3.6 V and -20 to 85 C. A 6-bit sign-magnitude trim DAC, set by pins, cancels the IF output offset. The whole IP is drawn as one macro, ribmix, with its LEF abstract, and every row of the specification runs on the macro's extracted netlist, top-level wiring included. The IP comes as RIBMIX, the single mixer, and RIBMIX-IQ, a quadrature pair of two such mixers for receivers that reject the image in their IF section, drawn as its own macro, ribmix_iq, with its LEF abstract and its Verilog-A model (section 2). The datasheet is doc/datasheet.rst. The project's sign-off is the `signoff` command, and only its verdict SIGNOFF PASS is signed off.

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

Every figure below is from `signoff run signoff/ribmix.toml` (run by `make check`) in the clean-clone CI run of commit 21f38a5, on the whole IP as extracted from its layout, top-level wiring included, except where the source column names another run or view. The RF is 19 MHz at 10 mV peak and the LO 29.7 MHz at 120 mV peak unless a row says otherwise. The datasheet, section 5, has the conditions of each row.

| Row | Limit | tt | ss | ss_cold | ff | Source |
|---|---|---|---|---|---|---|
| function (conversion gain, dB) | 10 to 18 | 13.99 | 11.62 | 14.96 | 15.96 | whole extracted IP |
| conversion_gain, RF 8 to 30 MHz, LO 120 and 400 mV (dB) | 10 to 18 | 13.95 to 14.06 | 11.57 to 11.72 | 14.93 to 15.02 | 15.92 to 16.03 | whole extracted IP |
| iip3 (mV peak) | at least 150, stretch 300 | 477.6 | 532.8 | 458.9 | 436.1 | whole extracted IP |
| noise_figure, .noise estimate over 64 quad-gate states (dB) | at most 16, stretch 12 | 6.21 | 7.27 | 5.62 | 5.37 | whole extracted IP |
| noise_figure, .noise estimate over 64 quad-gate states (dB) | at most 16, stretch 12 | 6.24 | 7.27 | 5.64 | 5.39 | schematic, `signoff sim signoff/ribmix.toml noise --corner C --schematic`, one corner a run |
| offset_untrimmed, worst of 8 samples (mV) | stretch, at most 3 | 8.52 | 6.83 | | 10.11 | whole extracted IP, stretch not met |
| offset_trimmed, worst of 8 samples (mV) | at most 3 | 0.591 | 0.619 | | 0.471 | whole extracted IP |
| offset_held at -20 and 85 C (mV) | at most 8 | 0.678 | 0.672 | | 0.527 | whole extracted IP |
| trim_lsb (mV) | at most 2 | 1.491 | 1.288 | 1.621 | 1.701 | whole extracted IP |
| supply_current (mA) | at most 9 at tt | 4.10 | 4.03 | 4.01 | 4.17 | whole extracted IP |
| model_agreement (dB) | at most 0.5 | 0.036 | 0.069 | 0.056 | 0.098 | model against the whole extracted IP |
| model IF offset error at codes 0, +16, -16 (mV) | printed | 0.015 | 0.015 | 0.023 | 0.018 | model against the whole extracted IP |
| trim_bit_weight, own (LSB) | at most 0.5 | 0.0104 | 0.0118 | 0.0139 | 0.0103 | whole extracted IP |
| lo_swing at 40.7 MHz LO, own (V pp) | at least 1.0 | 1.167 | 1.049 | 1.279 | 1.286 | whole extracted IP |
| lo_edge at 40.7 MHz LO, own (ns) | at most 2.5 | 2.07 | 2.36 | 1.99 | 1.96 | whole extracted IP |
| lo_buffer_mismatch_gain, 8 samples, own (dB) | 10 to 18 | | | 14.82 to 15.12 | 15.82 to 16.15 | whole extracted IP |
| core_conversion_gain (dB) | 10 to 18 | 14.04 | 11.66 | 15.02 | 16.02 | extracted core, `signoff run signoff/gilbert_core.toml` |
| lo_buffer_conversion_gain (dB) | 10 to 18 | 14.10 | 11.72 | 15.09 | 16.08 | extracted LO buffer, `signoff run signoff/lo_buffer.toml` |
| if_buffer_conversion_gain (dB) | 10 to 18 | 14.07 | 11.69 | 15.05 | 16.05 | extracted IF buffer, `signoff run signoff/if_buffer.toml` |
| bias_conversion_gain (dB) | 10 to 18 | 14.10 | 11.72 | 15.09 | 16.08 | extracted bias, `signoff run signoff/bias.toml` |
| macro_conversion_gain (dB) | 10 to 18 | 13.99 | 11.62 | 14.96 | 15.96 | whole extracted IP, `signoff run signoff/ribmix_macro.toml` |

All ten configurations ended SIGNOFF PASS in that run: the single mixer's, its four drawn blocks', its macro's, the pair's, the pair's two new blocks' and the pair's macro's (section 2). The single mixer's figures are the same as in the clean-clone CI run of commit e31d0cd, which ran the same single-mixer design. The run's .ci/run took 2087 s on 8 cores, 287 s beyond the 30 minutes that the specification aims at (datasheet, section 11). The untrimmed offset misses its stretch limit, which gates nothing: the trim DAC is there to cancel it. signoff/pending lists what is not met or not built, and the datasheet, section 14, gives the reasons.

## 2 RIBMIX-IQ

RIBMIX-IQ has two Gilbert cores (I and Q) on the same RF pins and one LO path. Its LO pins take twice the LO frequency, 37.4 to 81.4 MHz. The single mixer's LO buffer limits it, a CML static divider by two (spice/lo_divider.spice, two spice/lo_latch.spice latches) gives I and Q, and a level-shifting CML driver (spice/lo_driver.spice) drives each quad with its high level at VDD - 0.7 V. Q lags I by 90 degrees by the divider's topology, so the sideband that the receiver keeps does not depend on the divider's start. Each core keeps its own trim DAC, trim pins (TRIMI0..5, TRIMQ0..5) and IF buffer (IFIP/IFIN, IFQP/IFQN).

```
 +---------------------------- ribmix_iq (drawn, 730 x 566 um) ------------------------------+
 |                                          lo_driver (I) --> gilbert_core (I) --> if_buffer |--> IFIP/IFIN
 | LOP/LON (2 f_LO) --> lo_buffer --> lo_divider                 ^ TRIMI0..5                 |
 |                                          lo_driver (Q) --> gilbert_core (Q) --> if_buffer |--> IFQP/IFQN
 | RFP/RFN -------------------------------------------------> both cores   ^ TRIMQ0..5       |
 | IREF -----> bias --> VBN, VBC, VCM, VBU to every block                                    |
 +-------------------------------------------------------------------------------------------+
```

Every block is drawn, and the top cell ribmix_iq (layout/ribmix_iq.tcl) places the I mixer above a horizontal LO axis and the Q mixer below it as its mirror image, with the LO buffer, the divider and the bias on the axis. The I and Q LO lines, the RF risers and the bias taps are mirror images of each other, and the LO lines run between grounded shields. The macro is 730 by 566 um (413,180 um2), and `make layout` writes its LEF abstract, build/lef/ribmix_iq.lef, with every pin on the cell's edge (datasheet, section 13.9, has the pins' layers and places). signoff/ribmix_iq.toml lists the macro alone, so every row of the pair, its trim, its planted fault and its model fit simulate the macro's extraction, top-level wiring included. The one exception is the held session of the noise estimate, whose two held LO paths replace the divider and run on the blocks' schematics (datasheet, section 13.6).

![RIBMIX-IQ layout](doc/plots/layout_iq.png)

model/ribmix_iq.va is the pair's Verilog-A model, with the pair's pins in the pair's order (VDD, VSS, IREF, RFP, RFN, LOP, LON, IFIP, IFIN, IFQP, IFQN, TRIMI0..5, TRIMQ0..5). Its divider is two continuous-time behavioural latches with a fixed start built in, each output keeps the single model's gain, cubic, offset and trim terms, and the parameters phase_error and gain_error set a die's image rejection. The model_iq bench fits each output at its corner from runs of the extracted macro and compares both conversion gains.

Every figure below is from `signoff run signoff/ribmix_iq.toml` in the CI run named in section 1, on the whole extracted macro. The RF is 19 MHz at 10 mV peak and 2 f_LO 59.4 MHz at 120 mV peak unless a row says otherwise. The image rejection is measured directly: a second tone at the image frequency plus 2.14 MHz, both IF outputs in one Hann window of 10 IF periods, and I and Q combined in quadrature in Tcl at each IF frequency. The datasheet, section 13, has the conditions and the reasons.

The rows of RIBMIX-IQ are listed below.

| Row | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| function_iq, image rejection (dB) | at least 30, stretch 40 | 76.90 | 81.25 | 76.74 | 74.61 |
| image_rejection, RF 8 to 30 MHz, 2 f_LO 120 and 400 mV (dB) | at least 30 | 76.90 to 91.56 | 81.25 to 97.64 | 76.74 to 91.86 | 74.61 to 85.83 |
| image_rejection_mismatch, 8 samples (dB) | at least 30 | 45.76 to 57.09 | 45.42 to 60.16 | | 45.77 to 56.02 |
| phase error over the 8 samples, RMS (degrees) | printed | 0.406 | 0.401 | | 0.404 |
| conversion_gain_i and _q, RF 8 to 30 MHz (dB) | 10 to 18 | 13.82 to 13.88 | 11.47 to 11.53 | 14.79 to 14.85 | 15.75 to 15.85 |
| iip3_i, iip3_q (mV peak) | at least 150, stretch 300 | 484.4, 485.4 | 541.8, 542.9 | 464.3, 465.8 | 442.2, 443.0 |
| noise_figure_i and _q, estimate with the divider replaced (dB) | at most 16, stretch 12 | 6.508 | 7.548 | 5.934 | 5.621 |
| offset_trimmed_i, _q, worst of 8 samples (mV) | at most 3 | 0.630, 0.844 | 0.583, 0.564 | | 0.795, 0.741 |
| offset_held_i, _q at -20 and 85 C (mV) | at most 8 | 0.753, 0.897 | 0.678, 0.630 | | 0.868, 0.749 |
| offset_untrimmed_i, _q (mV) | stretch, at most 3 | 11.51, 11.19 | 9.69, 9.12 | | 12.74, 13.35 |
| trim_lsb_i and _q (mV) | at most 2 | 1.503 | 1.301 | 1.629 | 1.703 |
| supply_current (mA) | at most 9 at tt | 8.545 | 8.412 | 8.359 | 8.693 |
| supply_current_mismatch, 8 samples, own (mA) | at most 9 at tt | 8.331 to 8.706 | | | |
| divider_startup at 2 f_LO 37.4 and 81.4 MHz (us) | at most 0.2 | 0.0017 | 0.0018 | 0.0016 | 0.0016 |
| lo_swing_i and _q at 40.7 MHz LO, own (V pp) | at least 1.0 | 1.236 | 1.119 | 1.349 | 1.348 |
| lo_edge_i and _q at 40.7 MHz LO, own (ns) | at most 2.5 | 1.40 | 1.19 | 1.58 | 1.81 |
| model_agreement, model against the extracted macro (dB) | at most 0.5 | 0.013 | 0.023 | 0.033 | 0.085 |

The configurations of the new blocks and of the macro ran in the same CI run, each with its block (or the whole macro) extracted and judged on image rejection at 19 MHz.

| Configuration | tt (dB) | ss (dB) | ss_cold (dB) | ff (dB) | Verdict |
|---|---|---|---|---|---|
| signoff/lo_divider.toml, divider extracted | 85.01 | 86.45 | 83.48 | 82.61 | SIGNOFF PASS |
| signoff/lo_driver.toml, both drivers extracted | 86.97 | 92.54 | 86.94 | 86.86 | SIGNOFF PASS |
| signoff/ribmix_iq_macro.toml, whole macro with its LEF | 76.90 | 81.25 | 76.74 | 74.61 | SIGNOFF PASS, LEF check passed, LVS fault caught |

Every row is met at every corner on the extracted macro, signoff/ribmix_iq.toml ends SIGNOFF PASS (and so does `signoff run signoff/ribmix_iq.toml --release`), and its planted fault (the Q driver fed crossed in schematic and wiring alike, so the pair selects the image) fails function_iq_typical in the same run. The nominal macro's I/Q phase error from its own wiring is 0.005 to 0.018 degrees. Over the 8 mismatch samples the phase error reads 0.401 to 0.406 degrees RMS, against 0.510 to 0.518 with the divider, drivers and top level from their schematics (clean-clone CI run of commit e31d0cd). The 0.10 to 0.12 degree change is larger than the layout's own error. It is read as a different draw of mismatch, because ngspice draws each sample's device mismatch from one seeded sequence in the order of the netlist, and the flat extraction orders the devices otherwise than the four block extractions did; no run has tested that reading (datasheet, section 13.3). The 32-sample records of `make iq-mc` on that earlier version gave 0.428 degrees at tt and 0.462 at ff.

## 3 Use

The project needs ngspice 45, OpenVAF, Magic, netgen, KLayout with its Python module, Tcl 8.6, gnuplot, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`. `signoff run` holds every bench, the layout and the model to the specification and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of figures not yet met and parts not yet built.

The targets below cover the work.

| Command | Action |
|---|---|
| `make layout` | draws every block and both macros, writes build/gds/*.gds, build/lef/ribmix.lef and build/lef/ribmix_iq.lef, and extracts each |
| `make model` | compiles model/ribmix.va and model/ribmix_iq.va into build/model/ |
| `make check` | the Tcl tests, the own rule script on both macros, then `signoff run` on each configuration in signoff/, printing each one's time |
| `make test` | the Tcl tests alone, ending with a line 'N passed, N failed' |
| `make sim CORNER=tt TEMP=27` | every bench at one corner on the schematic (VDD= and TEMP= override the corner) |
| `make post CORNER=ff` | every bench at one corner on the whole extracted IP |
| `make iq CORNER=ss` | every nominal bench of RIBMIX-IQ at one corner on the extracted macro |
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
| layout/ | Magic Tcl scripts of each drawn block and sub-block and of both macros, the finger merge of the extraction, the own rule script and the layout renderer |
| model/ | Verilog-A models of both variants and their shared functions |
| bench/ | ngspice decks of the benches, the fixtures and sources of both variants, and the noise, trim and model command benches |
| tcl/ | raw-file reader, measurements, fits, trim search, the benches' post-processing, the record and plot scripts, and the window and bench-time scripts |
| tests/ | Tcl tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| corners/ | the crossing corners of `make crossings`, shared by both variants |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failure notes and the datasheet's plots |
