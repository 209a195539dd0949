RIBMIX design review
====================

1 Result
--------

Each finding below is a case, found by reading the plan against the requirements with hand calculation and no simulation, that fails the plan as first written. The fix is part of the design, and the last column names the bench, row or test that covers it in this project. Where no bench covers a case yet, the entry says so and the part is listed in signoff/pending.

2 Serious findings
------------------

The following table lists the findings that would have stopped the mixer from working at a corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold, 3.0 V and rppd wcs, an LO high level of VDD - 1.0 V puts the quad sources at each LO crossing below the 0.60 to 0.65 V that the RF pair needs, so the pair enters triode twice per LO period.
     - serious
     - LO high level set at VDD - 0.7 V by a level-shift rppd in each LO buffer stage, and the headroom worked with body effect at the crossing.
     - mixer bench prints pair_vds_min_v and quad_vds_min_v at every corner; rows function and conversion_gain at ss_cold.
   * - R2
     - A mirrored current into a diode-connected pair copy on a cascoded tail copy is two current sources in series, so 1 percent of mismatch drives the RF common mode to a rail.
     - serious
     - Open-loop replica in the bias block: a mirrored 30 uA through a diode-connected one-twentieth pair copy standing on a 15 kohm rppd to VSS.
     - mixer bench prints vcm_v and tail_v at every corner; make crossings runs it at the four crossings of the ranges.
   * - R3
     - Mismatch drawn by agauss is drawn again on every parse, so a trim made of separate runs measures several dies.
     - serious
     - One ngspice session per sample, code stepped by alter on the TRIM sources and temperature by option, code 0 measured again at the end and the sample failed if the two differ by more than 10 uV.
     - trim bench; Tcl test "trim whose code 0 changes on repeat fails".
   * - R4
     - A separable model (tanh LO times a cubic, then a linear buffer) gives the same IIP3 at every LO level and is 2.8 to 3.2 dB optimistic.
     - serious
     - Bounded pair law matched to a1 and a3 and clipped at the tail current, buffer a3 fitted from its own simulation.
     - Row model_agreement (model bench, bench/model.tcl) at every corner; the model's IIP3 against tone level is recorded by make datasheet, and IIP3 against LO level is recorded on transistors by make iip3-lo. Tcl test "odd cubic returns its a1 and a3".
   * - R5
     - Fitting R_D and C from the load alone leaves out about 0.95 pF of node parasitics, so the model's pole and gain are wrong.
     - serious
     - The model bench fits R_D, C and the switching width from the core with its parasitics.
     - Row model_agreement at every corner, fitted on the extracted core; Tcl test "single pole returns its R and C". The roll-off capacitor fault moves the fitted C (section 6).

3 Minor findings
----------------

The following table lists the findings that cost margin or let a fault pass unseen.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The quad gate load is 0.6 to 0.7 pF a side, so a 0.3 mA LO stage gives a 2.8 ns edge and 0.9 V pp at rppd bcs.
     - minor
     - LO buffer of 1.17 mA in two 0.58 mA stages with 1 kohm loads. A cross-coupled pair in each stage (gm R_L near 0.86 at ff) brings the ss edge to 2.48 ns.
     - Rows lo_swing and lo_edge of the project's configuration, read at the quad gates of the whole circuit with the LO at 40.7 MHz and 120 mV peak, at every corner.
   * - M2
     - The IF output common mode spans 0.6 to 1.7 V over corners.
     - minor
     - Port range stated as 0.6 to 1.7 V.
     - mixer bench prints ifcm_v at every corner.
   * - M3
     - The ss gain margin is 0.7 dB.
     - minor
     - R_D 1.88 kohm, centred on the mean of ss and ff in dB.
     - conversion_gain at every corner.
   * - M4
     - Block budgets sum to 6.3 mA at tt.
     - minor
     - Budget restated.
     - supply_current row.
   * - M5
     - .noise evaluates the source at the circuit temperature, and dividing by the source's own share drops the harmonic folding.
     - minor
     - F is the phase average of total output noise over 4kT0 (290 K) 200 ohm 2 CG^2; the source share is printed beside it.
     - noise bench prints nf_db and source_share; Tcl test "noise factor of a known output noise and gain".
   * - M6
     - Gain at the pins differs from the EMF by 0.17 dB across the 10 kohm input.
     - minor
     - Every gain is taken from the EMF, read from the source's own terminals.
     - mixer, gain, iip3 and noise benches.
   * - M7
     - CI time rested on an unstated time step, and extracted runs were not counted.
     - minor
     - 0.1 ns maximum step in every transient; .ci/run prints the time of each configuration.
     - .ci/run output. Extracted runs come with the layout.
   * - M8
     - DAC units at the load node against a 1 V reference raise the LSB by 7 percent through channel-length modulation.
     - minor
     - Cascoded units; the bias mirror that feeds the DAC reference is cascoded from the IREF pin as well.
     - trim_lsb row at every corner.
   * - M9
     - Codes +31 and -31 alone bound only the mean LSB, so a dead or inverted sign passes.
     - minor
     - The dac bench measures both signs and fails when either sign's LSB or its 15 to 16 step is not positive.
     - dac bench; Tcl test "dac with one dead sign fails".
   * - M10
     - A wrong-way check against the previous trial aborts every sample under 16 LSB, and magnitude 31 plus one wraps to minus zero.
     - minor
     - Each trial is compared with the kept code, magnitude 31 has no neighbour, and an offset beyond full scale fails as out of range.
     - Tcl tests "trim with a step of the wrong sign fails", "trim of a 5 mV offset ends inside half an LSB" and "trim beyond full scale fails as out of range".
   * - M11
     - The headroom table mixed two signal levels.
     - minor
     - One signal level in the table; compression at ss_cold to be recorded on transistors.
     - make compression, recorded in the datasheet (section 7).
   * - M12
     - With one row in the analog configuration, 20 of the 24 gain cases would see only the schematic core.
     - minor
     - The core's layout key goes in the main configuration once the core is drawn.
     - gilbert_core is listed with its layout in the main configuration, so the 24 conversion_gain runs and every other row simulate the extracted core.

4 Second review
---------------

A second reading of the plan found the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With TRIM0 and TRIM1 swapped inside the DAC, codes 0, 15, 16 and 31 are unchanged, so a bench that reads only those codes passes an LSB of 3 mV and a code that steps backwards, and the trim still converges.
     - serious
     - The dac bench also measures codes +-1, +-2, +-4 and +-8, reports the larger one-code step as lsb_mv, and reports the worst deviation of any bit's step from its binary weight as weight_error_lsb.
     - Row trim_bit_weight (at most 0.5 LSB) in the project's configuration; Tcl test "dac with swapped low bits shows a weight error".

5 Review of the first cut
-------------------------

The first cut, every block as transistors on the schematic, was read against the requirements once the core was to be drawn, with single-corner runs beside it. The following table lists the cases that fail once the core is drawn and extracted, or at corners that the four sign-off corners do not reach.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The load capacitors were 37 um cap_cmim squares, but the kit's Magic generator draws at most 30 um a side without a warning, so the drawn core could never match its schematic. Cutting the schematic to 30 um would move the IF pole from about 32 to about 45 MHz.
     - serious
     - Each side is four 18.5 um units, listed the same way in spice/load.spice and drawn as eight units in one row (A B B A A B B A) on a shared Metal5 plate.
     - LVS of the drawn core in signoff/gilbert_core.toml; the noise bench prints if_pole_mhz and cg_db at every corner on the extracted core.
   * - D2
     - The mixer deck probed v(xdut.xcore.xrf.tail), which does not exist in the flat extracted core, so the deck would abort and void function, conversion_gain, supply_current, lo_swing and lo_edge.
     - serious
     - tail is a port of rf_transconductor, so it is a net of gilbert_core in the schematic. tail, drainp and drainn are labelled in the core's top cell and the deck probes v(xdut.xcore.tail), v(xdut.xcore.drainp) and v(xdut.xcore.drainn) in both views.
     - mixer bench on the extracted core at every corner; rows function, conversion_gain, supply_current, lo_swing and lo_edge in CI.
   * - D3
     - The 100 ohm RF source resistors of the noise deck made noise at the corner temperature while the noise factor divides by their noise at 290 K, so NF read about 0.23 dB high at 85 C and 0.19 dB low at -20 C.
     - minor
     - The noise deck offsets both source resistors to 290 K with dtemp, read from the corner temperature in the run. An instance temp was tried and does not set the temperature that ngspice's resistor noise uses.
     - noise bench at every corner. At ss the estimate went from 7.65 to 7.42 dB on the schematic.
   * - D4
     - At ff, 3.0 V, 85 C with res and cap bcs, LO 29.7 MHz at 120 mV peak, the LO edge at the quad gates is 2.7 ns, above the 2.5 ns that lo_edge checks at 40.7 MHz.
     - minor
     - No change. What costs gain and noise is the share of the LO period in which both devices of a half conduct, and that share is largest at 40.7 MHz, where lo_edge holds. At the crossing the gain with a 120 mV LO is within 0.08 dB of the gain with a 400 mV LO at every LO frequency (RIBMIX datasheet, section 6).
     - make crossings, recorded in the datasheet; row lo_edge at 40.7 MHz at every corner.
   * - D5
     - The LO buffer's cross-coupled pairs run at gm R_L near 0.86 at ff and had no mismatch run, so a latched sample would go unseen.
     - serious
     - Mismatch rows on the whole circuit at ff and ss_cold.
     - rows lo_buffer_mismatch_gain and lo_buffer_mismatch_swing (8 samples at ff and ss_cold) in CI.
   * - D6
     - Each quad device had 15 fingers, which do not split into a common centroid.
     - minor
     - 16 fingers of 9 um (w 144u), drawn as two 8-finger halves a device in one row, A B C D D C B A, with dummies at both ends. The gate load falls by 4 percent.
     - LVS of the drawn core; lo_edge and conversion_gain at every corner.

6 Review of the drawn core
--------------------------

The IP with its Gilbert core drawn and extracted was read against the requirements, with the raw files of a sign-off run and the crossings rerun on the extracted core. The layout held up, and the following table lists the cases that it found in the benches, the model and the budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The noise bench held the LO pins at 32 DC levels of the 120 mV sine. The LO buffer limits within about 11 mV, so even the level nearest a crossing switched the quad fully, and the estimate never held the states in which both devices of a half conduct, where the pair's and the quad's noise reaches the loads.
     - minor
     - The noise bench holds the quad gates instead. It samples 64 levels of v(logp) - v(logn) evenly over one LO period of its own transient, maps each to an LO pin level through a DC sweep of the LO source to twice the LO peak, and averages .noise over those states. A level up to 5 percent of the half swing beyond the DC transfer is held at its end, and the bench prints that overshoot.
     - Row noise_figure at every corner; make crossings at ff_hot_3v0 with a 120 and a 400 mV LO. Tcl tests "phase samples of a known sine", "inverse of a known limiter", "inverse holds a small overshoot at the end", "inverse of a transfer that turns back fails" and "inverse beyond a truncated transfer fails".
   * - L2
     - The model's pins were rfp, rfn, lop, lon, ifp, ifn, vdd and vss, with no IREF and no TRIM0 to TRIM5, and its offset was the few microvolts of the nominal circuit. A chip-level simulation with the model in place of the IP could not connect the code pins, run the trim or check the IF amplifier's headroom before trim.
     - minor
     - The model has the IP's pins in the IP's order. Each trim pin is read against VDD/2, the signed code is scaled by one step for positive and one for negative codes, both fitted at the corner from IF offsets at codes 0, +31 and -31 on transistors, and the offset at code 0 is the parameter voff, which a user can set to a die's value.
     - model bench at every corner: model.offset_error_mv, the largest IF offset error at codes 0, +16 and -16, printed beside model.cg_error_db. Tcl tests "model trim code raises the IF offset with its sign", "trim steps of each sign" and "trim steps of an inverted sign fail".
   * - L3
     - The plan budgeted the untrimmed offset at 2.5 mV sigma and claimed that the DAC range covers 19 sigma. The trim runs on the extracted core measured 6.9 mV RMS at tt and 5.5 mV at ss over 8 samples, so the 31 LSB range (47 mV at tt) covers about 7 sigma.
     - minor
     - Budget restated from the measurement. Seven sigma of range still leaves the yield loss to out-of-range dies far below the samples that CI can draw.
     - Row offset_untrimmed, printed for 8 samples at tt, ss and ff, and rows offset_trimmed and offset_held for every sample.

7 Review of the plan for the whole IP and the quadrature pair
-------------------------------------------------------------

The plan to draw the whole IP and to add the quadrature pair was read with the landed netlists, by hand calculation. Q1 concerns both variants, and Q2 to Q4 the quadrature pair RIBMIX-IQ. The figures are from the CI run named in the datasheet, section 11, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The IF followers drew 1.75 mA each, 3.5 mA of the 6.06 mA at tt. A quadrature pair with two cores and two such IF buffers would draw about 13 mA against the 9 mA that the specification allows at typical.
     - serious
     - Each follower runs at 0.8 mA (w 800u, 80 fingers, on a sink of 78 bias units), for a gm near 14 mS. The gain fell by about 0.25 dB at every corner, which leaves at least 1.5 dB inside both gain limits, so R_D and the roll-off capacitors were kept. The pair keeps the single mixer's LO buffer (1.2 mA, not the 0.8 mA of the plan), so its drivers ran at 0.6 mA each and the divider at 0.57 mA, and the pair drew 8.789 mA at tt. The drivers now run at 0.5 mA each, and the pair draws 8.545 mA at tt (section 8, R2).
     - Row supply_current of both variants; rows function and conversion_gain at every corner; iip3 and the IF output common mode at ss_cold.
   * - Q2
     - The image rejection computed from the wanted tone's phase and gain errors alone is wrong once the two IF paths differ in phase, because the LO phase error enters the image with the opposite sign to the IF paths' phase difference.
     - serious
     - The quadrature bench feeds a second tone at the image frequency plus 1.07 MHz, two bins of the 20-period Hann window, and combines the I and Q phasors of each tone as Y = I + jQ in Tcl (tcl/quadrature.tcl). irr_db is the ratio of the wanted to the image response, each referred to its own source.
     - Rows image_rejection and image_rejection_mismatch; Tcl tests on records with LO and IF-path phase errors of opposite sign (IRR to 1e-4 dB), on swapped I and Q (-120 dB), and on truncated and garbled records; the planted fault q_driver_polarity.
   * - Q3
     - A static divider cannot be held at an LO phase, so DC levels at the LO pins would leave the quads in one unrepresentative state during .noise.
     - serious
     - bench/noise_iq.tcl samples 64 I and Q gate levels from its own transient and holds them through a bench-only netlist (bench/ribmix_iq_held.spice) in which two copies of the LO path, each an LO buffer and a driver, replace the divider. Each held level is reached through a DC sweep of its path, and the figure is printed as an estimate with the divider replaced.
     - Rows noise_figure_i and noise_figure_q at every corner.
   * - Q4
     - The variant's runs would take CI far beyond 30 minutes.
     - serious
     - Each bench's cost was measured first (datasheet, section 11). A trrandom start-up source held for 0.1 ns set the transient's step, and it is now held for 1 ns. The variant takes 0.25 ns steps, and both variants measure IIP3 over 5 us, each shown to give the same figures first (design failure note "Start-up source setting the transient's time step", datasheet, section 11). The trim of both outputs runs in lock step, 10 transients a sample.
     - .ci/run prints each configuration's time. The CI runs of commits d623b7c and 754062e took 3822 s and 3532 s, and that of commit e31d0cd 1844 s, beyond the 30 minutes, so the item stands in signoff/pending with the analysis of the datasheet, section 11 (section 9, P5).

8 Review of the quadrature pair as built
----------------------------------------

The pair as first built (divider, drivers, two cores, the image-rejection bench, the start-up aids and the lock-step trim) and the whole single-mixer macro were read against the specification and the plan, with one probe bench that recorded the zero crossings of the 2 f_LO clock and of the LO buffer's stage-1 output on 8 tt mismatch samples of the schematic. The image-rejection measurement, the divider and the convergence aids held up. The ids of this section and the next are their own: R1 and R2 here are not those of section 2. The figures after each fix are from the runs named in the RIBMIX datasheet, section 13.3 and 13.4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt with mismatch, 2 f_LO at 120 mV peak: the LO buffer's input offset was 4.1 mV RMS over 8 samples, almost all from stage 1, against the plan's 1.2 mV. The kit draws each instance's L with a fixed sigma of 3 nm, which at L = 0.45 um moves a device's Vgs by about 1.5 mV. The offset becomes duty error of the limited 2 f_LO and so I/Q phase error, 1.3 degrees RMS at tt and 1.6 at ff, and the worst of 8 ff samples read 32.96 dB against the 30 dB row, so about 2 percent of dies would fall below it.
     - serious
     - Stage 1 of the LO buffer at L = 0.9 um with W doubled (pair 600/0.9 um, cascodes 920/0.9 um, cross-coupled pair 40/0.9 um on an 8-unit tail), loads of 1.4 kohm, redrawn. Stage 2 keeps 0.45 um, because at 0.9 um the single mixer's LO edge at ss read 3.50 ns against 2.5 ns on the extracted macro (design failure note "LO buffer channel length against the LO edge"). The phase error over the 8 extracted samples is now 0.510, 0.518 and 0.517 degrees RMS at tt, ss and ff, and the worst image rejection 42.21, 41.97 and 42.11 dB.
     - Rows image_rejection_mismatch at tt, ss and ff, with the phase error's RMS and the worst sample that ``make check`` prints after the pair's run; ``make contribution`` (the LO path with mismatch on one device group at a time); ``make iq-mc`` (32 samples at tt and ff, outside CI); rows lo_edge and lo_swing of both variants.
   * - R2
     - The 8 tt mismatch samples of the pair drew 8.61 to 9.06 mA against the specification's 9 mA, because one 20/1 um reference diode sets every tail (0.13 mA sigma). The supply_current row passed only on the nominal die.
     - serious
     - Drivers at 0.5 mA each (50 tail units), and the reference diode and its copies four times the gate area at L = 1 um (a stack of 50/1 and 36/1 um, each copy two half stacks about the diode). The 8 tt samples now draw 8.407 to 8.633 mA, with a sigma of 0.085 mA, and the nominal die 8.545 mA.
     - Own row supply_current_mismatch of RIBMIX-IQ: quadrature.idd_ma of every tt mismatch sample, at most 9 mA.

The macro's LO lines were also drawn unequal (logp 1.50 um, logn 1.70 um, 2.18 and 2.02 um from their shields), about 0.3 fF against 0.65 pF of quad gate. Both are now 1.50 um wide and 2.18 um from their shields. The pin table gives the IF output common mode of 0.8 to 1.8 V as the range that the IF amplifier's input must accept.

9 Review of the plan for phase accuracy and run cost
----------------------------------------------------

The plan to cut the phase error and the run time was read with the landed netlists and benches and with schematic runs of the LO buffer loaded by the divider at four corners. The plan's behavioural model of the pair is not built yet, so its finding is not listed here (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The plan sized the LO buffer for area. With mismatch on one device group at a time (8 seeds), the stage-1 pair gave 1.10 degrees RMS at tt and 1.29 at ff, stage 2 0.43 and 0.42, the stage-1 cross-coupled pair 0.23 and the loads 0.16, so a larger stage-1 pair alone would have left about 0.5 degrees.
     - serious
     - Channel length of 0.9 um on stage 1, judged on a contribution run at tt and ff before and after the change. Stage 2 stays at 0.45 um (R1).
     - ``make contribution``, whose tables before and after stand in the RIBMIX datasheet, section 13.3; rows image_rejection_mismatch.
   * - P2
     - An offset-cancelling loop nulls the mean of the buffer's output, not the offset of its own auxiliary pair (0.155 degrees per mV, 2.2 to 4.3 mV at L = 0.45 um), and an auxiliary pair of the stage-1 gm slowed the ss edge at 40.7 MHz from 2.70 to 2.93 ns.
     - serious
     - No offset-cancelling loop.
     - Rows lo_edge and lo_swing of both variants.
   * - P3
     - With the loop closed, the buffer's DC gain of 96 (tt) to 260 (ff) and its pole at 22 to 44 MHz leave about 22 degrees of phase margin. A 45 degree margin needs a corner near 100 kHz, which settles in 0.2 to 0.8 us against the benches' 0.3 us, and the loop cuts the DC transfer that the noise benches invert to map the held gate levels.
     - serious
     - No offset-cancelling loop.
     - Rows noise_figure of both variants.
   * - P4
     - The behavioural divider of the pair's model is odd in its state and clocked by a tanh of the 2 f_LO, which is zero at the operating point, so the all-zero state solves it and a transient stays there. No bench source reaches a Verilog-A internal node, so the bench cannot start it the way the transistors' bench starts the latches.
     - serious
     - The model carries its own start, a fixed offset of 1e-6 in the master latch's equation. The model bench prints start_phase_deg, the change of the model's I/Q phase when that offset is made ten times larger.
     - model_iq bench at every corner (row model_agreement, and q_lag_model_deg and start_phase_deg printed). Tcl tests of the pair's model: Q lags I, two runs give the same phase, and a tenfold start moves the phase by less than 0.01 degrees.
   * - P5
     - The measured levers gave about 1.6 times, not the 2.15 times that 30 minutes of CI needs: KLU 1.37 times on a 0.6 us deck, the 10-period quadrature window 1.77 times and 0.25 ns steps in the single mixer 1.32 times.
     - minor
     - Each lever kept only where the same records read in both forms give the same figures (tcl/windows.tcl, RIBMIX datasheet, section 11): the 10-period quadrature window with the image tone 2.14 MHz above the image, 0.25 ns steps in the single mixer's transients but its gain bench, and trim transients of 0.22 us. KLU was not adopted, because its test on every trim sample at every corner was not run. The CI time stays in signoff/pending with its measured figure.
     - .ci/run prints each configuration's time and its whole time: 1844 s in the clean-clone CI run of commit e31d0cd, and 2087 s in that of commit 21f38a5 with the pair drawn.

10 Planted faults
-----------------

Each planted fault is a patch in tests/faults/ that the sign-off run applies to a copy of the project, rebuilds, and must see fail. The following table gives each fault with the figures before and after, on the whole extracted IP for the single mixer and on the whole extracted macro for RIBMIX-IQ. The after figures of the two circuit faults are from ``signoff sim signoff/ribmix.toml mixer model --corner ss --samples 0`` (``mixer`` alone for the tail cascode) in a copy with the patch applied and ``make -B layout`` run, and the before figures from the sign-off run of the CI run named in the RIBMIX datasheet, section 11. The after figures were run on earlier versions, before the LO buffer's stage 1 went to 0.9 um, the drivers to 0.5 mA and the reference diode grew, and were not run again; the fault runs of that CI run saw every fault fail.

.. list-table::
   :header-rows: 1
   :widths: 18 34 24 24

   * - Fault
     - Slip
     - Before
     - After
   * - rolloff_capacitor
     - Every load capacitor unit four times too large (16 units a side instead of 4, drawn as columns of four).
     - ss: fitted cd 3.196 pF, model 11.549 dB, transistors 11.618 dB.
     - ss: fitted cd 10.12 pF, model 8.426 dB, transistors 8.534 dB, so row function fails (at least 10 dB), also in the fault run of ``signoff run signoff/ribmix.toml``. The model follows the transistors within 0.108 dB.
   * - tail_cascode_bias
     - Tail cascode gate tied to VBN instead of VBC, in schematic and layout alike.
     - ss: conversion gain 11.616 dB, supply current 4.03 mA.
     - ss: conversion gain 8.760 dB and supply current 3.63 mA, so row function fails (at least 10 dB), also in the fault run of ``signoff run signoff/ribmix.toml``.
   * - q_driver_polarity
     - The Q driver fed from the divider's Q outputs crossed (RIBMIX-IQ), in the schematic and in the macro's wiring alike, so Q leads I and the pair selects the image sideband.
     - tt: irr_db 76.90 dB, both gains 13.85 dB, phase error 0.013 degrees, on the extracted macro (CI run).
     - tt: irr_db -74.58 dB with both gains at 13.85 dB and a phase error of -179.98 degrees, so row function_iq_typical fails (at least 30 dB), in the fault run of ``signoff run signoff/ribmix_iq.toml`` in the clean-clone CI run of commit 21f38a5, on the macro rebuilt and extracted with the patch.
   * - q_driver_lo_lines
     - The Q driver's two LO lines crossed in the macro's wiring alone, halfway along the channel, with a Metal4 and a Metal2 jumper (RIBMIX-IQ).
     - The macro matches its schematic (LVS of signoff/ribmix_iq_macro.toml).
     - LVS fails with "devices wired differently in the layout" in the fault run of ``signoff run signoff/ribmix_iq_macro.toml`` in the clean-clone CI run of commit 21f38a5.
   * - quad_substrate_tie
     - Substrate tie ring around the quad left out of the layout script.
     - Worst LU.b distance 10.444 um on build/gds/ribmix.gds.
     - Worst LU.b distance 35.02 um, so the own rule script (``make rules``, on the rebuilt macro) reports FAIL LU.b in the fault run of signoff/gilbert_core.toml.
