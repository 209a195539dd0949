RIBMIX datasheet
================

1 Description
-------------

RIBMIX is a double-balanced Gilbert-cell downconversion mixer for 8 to 30 MHz RF and a 10.7 MHz IF, built on the sg13_hv MOS devices, rppd resistors and cap_cmim capacitors of IHP SG13G2. An NMOS differential pair on a cascoded tail drives a quad of four NMOS switches, whose rppd loads are rolled off by cap_cmim capacitors near 30 MHz. A two-stage CML limiter turns a 120 to 400 mV peak LO sine into a square wave at the quad gates, with its high level at VDD - 0.7 V. Differential source followers of 0.8 mA each drive the DC-coupled IF amplifier, whose input is 1 kohm differential with 2 pF on each side. A 6-bit sign-magnitude current DAC sinks a trimmed current from one load or the other to cancel the IF output offset. Its unit current is mirrored from the same IREF tree as the RF tail and flows in the same loads, so a code found at 27 C keeps its correction over temperature and supply.

The whole IP is drawn from the PDK's generators as one macro, ribmix, of 470 by 281 um, and is delivered with its GDS and LEF abstract. Every row in this datasheet is taken on the macro's extracted netlist, top-level wiring included, unless the row names another view.

The IP also comes as RIBMIX-IQ, a quadrature pair of two such mixers on the same RF pins with one LO path, a divider by two and two LO drivers, for receivers that reject the image in their IF section. Section 13 describes it. Its rows run the drawn blocks' extractions and its new blocks from their schematics.

2 Block diagram
---------------

The diagram shows the blocks and the signal flow. Every block is drawn, and the macro's extraction holds them all.

::

   +------------------------------- ribmix (drawn) ---------------------------------------+
   |              +------------------ gilbert_core ------------------+                    |
   | RFP/RFN ---->| rf_transconductor --> switching_quad --> load    |---> if_buffer ---->|---> IFP/IFN
   |              |   (pair, tail)              ^       (rppd, MIM)  |                    |
   |              |                             |           ^        |                    |
   |              |                             |        trim_dac <--|-------------------<|--- TRIM0..TRIM5
   |              +-----------------------------|--------------------+                    |
   | LOP/LON ---------------------------> lo_buffer                                       |
   | IREF    ----> bias ---> VBN, VBC, VCM, VBU to every block                            |
   +--------------------------------------------------------------------------------------+

3 Pins
------

The IP has the following pins, each on the edge of the macro named in the last column. Positive trim codes raise V(IFP) - V(IFN).

============  =========  ============================================  ==============================================  ===============
Pin           Direction  Level                                         Function                                        Metal, edge
============  =========  ============================================  ==============================================  ===============
VDD           supply     3.0 to 3.6 V                                  supply, 6 um strap along the top edge           Metal5, top
VSS           supply     0 V                                           ground, 6 um strap along the bottom edge        Metal3, bottom
IREF          input      20 uA into the pin, from VDD                  bias reference                                  Metal3, left
RFP, RFN      input      self-biased near 1.2 to 1.5 V through 5 kohm  RF from a floating 200 ohm differential source  Metal4, bottom
LOP, LON      input      self-biased, 120 to 400 mV peak differential  LO from a floating 100 ohm differential source  Metal3, left
IFP           output     common mode 0.8 to 1.8 V                      into 1 kohm differential and 2 pF a side        Metal3, right
IFN           output     common mode 0.8 to 1.8 V                      into 1 kohm differential and 2 pF a side        Metal3, left
TRIM0..TRIM4  input      CMOS, VSS or VDD                              trim magnitude, TRIM0 is the LSB                Metal4, bottom
TRIM5         input      CMOS, VSS or VDD                              trim sign, high for negative codes              Metal4, bottom
============  =========  ============================================  ==============================================  ===============

The IF outputs are DC-coupled, and their common mode of 0.8 to 1.8 V over corners, supply, temperature and mismatch is the range that the IF amplifier's input must accept.

The pin shapes and every other metal of the macro, as obstruction, are in build/lef/ribmix.lef, which Magic writes from the drawn cell (``make layout``).

4 Ranges and operating conditions
---------------------------------

The IP is specified over the conditions below. No absolute maximum ratings beyond them have been simulated, and the limits of the sg13_hv devices in the PDK documentation apply.

===============  ================
Condition        Range
===============  ================
Supply           3.0 to 3.6 V
Temperature      -20 to 85 C
RF               8 to 30 MHz
LO (high side)   18.7 to 40.7 MHz
LO level         120 to 400 mV peak differential
IF               10.7 MHz
IREF             20 uA
===============  ================

The sign-off benches run at the four corners of the following table.

=========  =======  ======  =====  ==========  ============
Corner     Process  Supply  Temp   rppd        cap_cmim
=========  =======  ======  =====  ==========  ============
tt         tt       3.3 V   27 C   typical     typical
ss         ss       3.0 V   85 C   bcs (low)   wcs (high)
ss_cold    ss       3.0 V   -20 C  wcs (high)  wcs (high)
ff         ff       3.6 V   -20 C  wcs (high)  bcs (low)
=========  =======  ======  =====  ==========  ============

5 Electrical characteristics
----------------------------

Every figure in this section is from ``signoff run signoff/ribmix.toml`` in the clean-clone CI run of commit d623b7c (section 11), on the whole IP as extracted from its layout, top-level wiring included, unless its row says otherwise. The RF source is 200 ohm differential, the LO source 100 ohm differential, and the IF output drives 1 kohm differential with 2 pF on each side. Unless a row names other conditions, the RF is 19 MHz at 10 mV peak differential and the LO 29.7 MHz at 120 mV peak differential. Rows marked stretch are the specification's stretch rows, printed by the sign-off run and gating nothing. Rows marked own are the project's own rows, added to the specification's.

=============================  =============  ======================  ======================  ======================  ======================  ==============================
Row                            Limit          tt                      ss                      ss_cold                 ff                      Conditions
=============================  =============  ======================  ======================  ======================  ======================  ==============================
function_typical (dB)          10 to 18       13.993                                                                                          conversion gain at tt alone
function (dB)                  10 to 18       13.993                  11.651                  14.919                  15.946                  conversion gain
conversion_gain (dB)           10 to 18       13.953 to 14.070        11.603 to 11.760        14.889 to 14.977        15.907 to 16.010        RF 8, 19 and 30 MHz, LO 120 and 400 mV peak
iip3 (mV peak)                 at least 150   477.5                   534.8                   457.8                   434.7                   two tones of 25 mV peak
iip3_stretch (mV peak)         at least 300   477.5                   534.8                   457.8                   434.7                   stretch, met
noise_figure (dB)              at most 16     6.239                   7.269                   5.660                   5.403                   estimate from .noise, see below
noise_figure_stretch (dB)      at most 12     6.239                   7.269                   5.660                   5.403                   stretch, met
offset_untrimmed (mV)          at most 3      0.14 to 9.38            0.63 to 7.53                                    0.09 to 11.17           stretch, not met; 8 samples, 27 C
offset_trimmed (mV)            at most 3      0.637                   0.715                                           0.942                   worst of 8 samples, 27 C
offset_held (mV)               at most 8      0.637                   0.715                                           1.097                   worst of 8 samples, code held at -20 and 85 C
trim_lsb (mV)                  at most 2      1.497                   1.285                   1.628                   1.721                   IF offset step of one code
supply_current (mA)            at most 9      4.140                   4.102                   4.016                   4.194                   the row judges tt alone
model_agreement (dB)           at most 0.5    0.032                   0.059                   0.052                   0.095                   model against transistors
trim_bit_weight (LSB)          at most 0.5    0.0105                  0.0120                  0.0136                  0.0103                  own; worst bit
lo_swing (V pp)                at least 1.0   1.155                   1.048                   1.254                   1.262                   own; LO 40.7 MHz at 120 mV peak
lo_edge (ns)                   at most 2.5    2.054                   2.428                   1.921                   1.906                   own; LO 40.7 MHz at 120 mV peak
lo_buffer_mismatch_gain (dB)   10 to 18                                                       14.680 to 15.130        15.679 to 16.169        own; 8 mismatch samples
lo_buffer_mismatch_swing (V)   at least 1.0                                                   1.212 to 1.293          1.219 to 1.303          own; 8 mismatch samples, V pp
=============================  =============  ======================  ======================  ======================  ======================  ==============================

Blank cells are corners at which the row does not run: the specification runs the trim rows at tt, ss and ff, and the project runs the LO buffer's mismatch rows at ff and ss_cold. supply_current, function_typical and every other row print their figures at the corners of their bench, and the table gives the printed figures.

Over the four corners the conversion gain is 11.603 dB at its least (ss, RF 30 MHz) and 16.010 dB at its most (ff), 1.60 dB and 1.99 dB inside the limits. The IIP3 is 434.7 mV peak at its least (ff), and the noise figure estimate 7.269 dB at its most (ss). The supply current at tt is 4.140 mA, of which the two IF followers draw 1.6 mA.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench (bench/noise.tcl) holds the quad gates at 64 levels of v(logp) - v(logn) sampled evenly over one LO period of its own transient. Each level is reached by the LO pin level that a DC sweep of the LO source maps to it, .noise runs at 10.7 MHz in each of those states, and the average output noise density is referred to the input by the conversion gain of the same transient. The LO buffer's transient swings up to 1.7 percent beyond its DC output at the sine's peak (gate_overshoot 0.0146, 0.0117, 0.0169 and 0.0156 at tt, ss, ss_cold and ff), and such a level is held at the end of the DC transfer. The two RF source resistors are offset by dtemp to 290 K, so that the estimate divides by the source noise that the definition of the noise factor names. The source's own share of the output noise is printed as a check, 1.186 to 1.219 against the pi^2/8 (1.234) of an ideal commutator. The specification asks for the estimate on the schematic at every corner. With every block from its schematic, ``signoff sim signoff/ribmix.toml noise --corner tt,ss,ss_cold,ff --schematic`` gives 6.200, 7.256, 5.629 and 5.377 dB at tt, ss, ss_cold and ff, within 0.04 dB of the whole extracted IP. Its IF pole is 31.7, 32.2, 27.1 and 31.7 MHz, about 3 MHz above the extracted IP's, since the extraction adds the wiring capacitance of the load nodes.

The untrimmed offset meets the stretch limit of 3 mV in none of the three corners' worst samples: the offset of the loads and the quad under mismatch reaches 11.17 mV at ff. Its RMS over the 8 samples is 5.88 mV at tt, 4.71 mV at ss and 7.12 mV at ff. The trim DAC exists to cancel it, and the trimmed and held offsets meet their rows with margin.

The benches print further figures that no row judges. They are the following.

======================================  =====  =====  =======  =====
Figure                                  tt     ss     ss_cold  ff
======================================  =====  =====  =======  =====
Smallest pair drain-source voltage (V)  0.934  0.745  0.506    1.125
Smallest quad drain-source voltage (V)  0.558  0.628  0.570    0.479
Tail node (V)                           0.458  0.406  0.489    0.515
IF output common mode (V)               1.303  1.075  0.911    1.540
RF input common mode (V)                1.330  1.333  1.460    1.327
IF pole of the loads (MHz)              28.66  29.24  24.62    28.39
======================================  =====  =====  =======  =====

The IF pole is from the noise bench, which measures the differential response of the load nodes with the LO held at its peak.

6 Corner crossings
------------------

The four sign-off corners pair slow devices with a low supply and fast devices with a high one. ``make crossings`` runs the shortest bench of each block (the mixer bench for the signal path and the LO buffer, the dac bench for the trim DAC) once at each of the four crossings of the ranges below, with 8 fixed-seed mismatch samples beside the nominal run, on the whole extracted IP. Every figure is printed by ``signoff sim corners/crossings.toml mixer dac --corner CORNER``. These runs were made before the top cell's loadn line was moved to rise from the bottom of the core's outn strap (design failure note "Roll-off capacitor fault shorted the macro"). That change left the conversion gain at tt at 13.993 dB, the figure of the macro bench before it and of the CI run after it. Every row of the specification that these benches check is met at each crossing, so no crossing is kept as a row or listed as pending.

================  =======  ======  =====  ====  ====
Crossing          Process  Supply  Temp   rppd  cap
================  =======  ======  =====  ====  ====
ss_cold_3v6       ss       3.6 V   -20 C  wcs   wcs
ff_hot_3v0        ff       3.0 V   85 C   bcs   bcs
ss_hot_res_wcs    ss       3.0 V   85 C   wcs   wcs
ff_cold_res_bcs   ff       3.6 V   -20 C  bcs   bcs
================  =======  ======  =====  ====  ====

The figures at the crossings are listed below. The LO runs at 29.7 MHz and 120 mV peak, and the RF at 19 MHz and 10 mV peak.

=============================================  =============  =============  ==============  ===============
Figure                                         ss_cold_3v6    ff_hot_3v0     ss_hot_res_wcs  ff_cold_res_bcs
=============================================  =============  =============  ==============  ===============
Conversion gain, nominal (dB)                  15.150         12.373         13.241          14.302
Conversion gain, 8 samples (dB)                14.90 - 15.37  12.15 - 12.58  13.05 - 13.42   14.03 - 14.53
Supply current (mA)                            4.12           4.16           4.07            4.23
Smallest pair drain-source voltage (V)         1.010          0.858          0.500           1.376
Smallest quad drain-source voltage (V)         0.645          0.478          0.512           0.590
IF output common mode (V)                      1.434          1.184          0.887           1.725
IF output common mode, 8 samples (V)           1.39 - 1.48    1.15 - 1.22    0.85 - 0.93     1.69 - 1.77
LO swing at the quad gates (V pp)              1.260          1.047          1.269           1.042
LO swing, 8 samples (V pp)                     1.22 - 1.30    1.02 - 1.08    1.24 - 1.30     1.01 - 1.08
LO edge at the quad gates (ns)                 2.13           2.81           2.71            2.12
Trim LSB at the IF output (mV)                 1.664          1.328          1.605           1.376
Worst trim bit weight error (LSB)              0.0105         0.0121         0.0167          0.0084
=============================================  =============  =============  ==============  ===============

With the followers at 0.8 mA their gate-source voltage is lower than in the first cut, so the IF output common mode reaches 1.77 V in the worst sample at ff_cold_res_bcs, which is why section 3 gives 0.8 to 1.8 V.

At ff_hot_3v0 the LO edge at the quad gates is 2.81 ns with the LO at 29.7 MHz, above the 2.5 ns that the lo_edge row checks at 40.7 MHz. The limiter's stage gain is lowest there, with hot devices and the rppd loads at their low corner, so a 120 mV sine is squared least. ``signoff sim corners/crossings.toml gain --corner ff_hot_3v0`` and ``signoff sim corners/crossings.toml noise --corner ff_hot_3v0 --at lo_amp=0.12,0.4`` measured what the edge costs against a 400 mV LO, whose edges are fast. The noise bench holds the quad gates at 64 levels sampled from its own transient, so the states in which both devices of a half conduct are in the estimate in proportion to the time that the slow edge spends in them.

===========  ==================  =================  ==================  ==================
RF (MHz)     Gain, 120 mV (dB)   Gain, 400 mV (dB)  Edge, 120 mV (ns)   Edge, 400 mV (ns)
===========  ==================  =================  ==================  ==================
8            12.440              12.479             3.77                1.95
19           12.373              12.439             2.81                1.65
30           12.321              12.401             2.37                1.52
===========  ==================  =================  ==================  ==================

The slow edge costs at most 0.080 dB of gain. At 29.7 MHz the noise figure estimate is 7.012 dB with a 120 mV LO and 7.032 dB with a 400 mV LO, so the slow edge costs no noise figure that the estimate can resolve. In the crossings both halves of the quad carry the tail current alike, and the pair's and the source's noise reaches both loads alike and cancels in the differential output, while the switched states, in which one device of a half carries the whole current, pass it on. Neither figure needs a change to the LO buffer. The first run of ``make crossings`` failed at the 400 mV noise case, because the noise bench then swept the LO pins to twice the LO peak, where the LO buffer's DC transfer turns back (design failure note "Quad-gate levels beyond the LO buffer's DC transfer"). The noise figures above are from the same command after the sweep was limited to the LO peak.

The LO buffer's cross-coupled pairs run at gm R_L near 0.86 at ff, the closest corner to latching, and have the least headroom at ss_cold. The rows lo_buffer_mismatch_gain and lo_buffer_mismatch_swing run the mixer bench with 8 fixed-seed mismatch samples at both corners on every sign-off run, and the crossings above add 8 samples at each crossing. No sample latches or loses gain.

7 Typical curves
----------------

Every curve below is drawn by ``make datasheet`` from the runs named in its title. Curves on transistors use the whole extracted IP, and curves from the model say so, with the corner at which its parameters were fitted. The sign-off run behind them is the one of the CI run named in section 11, and the records were made on the same commit's extraction.

Conversion gain over the band at each corner, with the LO 10.7 MHz above the RF at 120 and 400 mV peak. From the whole extracted IP, gain bench of ``signoff run signoff/ribmix.toml``.

.. image:: plots/gain_band.png

Noise figure estimate at each corner. From the whole extracted IP, noise bench of ``signoff run signoff/ribmix.toml``.

.. image:: plots/noise.png

Trim transfer, the IF offset against the signed code with no mismatch, at each corner. From the whole extracted IP, dac bench of ``signoff run signoff/ribmix.toml``.

.. image:: plots/trim.png

IIP3 against LO level at tt and ss. From the whole extracted IP, ``make iip3-lo``, recorded with the 10 us window that the iip3 bench used before it was shortened to 5 us (section 11). The IIP3 moves by less than 0.2 percent from 120 to 400 mV peak of LO: tt 477.5, 477.6, 477.1 and 477.8 mV, ss 535.1, 535.1, 534.6 and 534.7 mV at 120, 200, 300 and 400 mV. The third-order products come from the RF pair and the IF followers, whose currents the quad does not set, so a harder LO does not change them. With the followers at 0.8 mA the IIP3 is about 11 percent below the first cut's at tt (537.9 mV).

.. image:: plots/iip3_lo.png

Conversion gain against RF level at ss_cold, the corner with the least headroom. From the whole extracted IP, ``make compression``. The gain falls from 14.919 dB at 10 mV peak to about 13.9 dB at 127 mV peak differential, the input 1 dB compression point, and to 6.886 dB at 400 mV peak. The first cut's 1.75 mA followers compressed at 162 mV. At 0.8 mA each follower's sink runs out first, since a large IF swing into the 500 ohm half of the IF load asks it for more than its bias current on the falling side.

.. image:: plots/compression.png

Conversion gain from 2 to 60 MHz RF, with the LO 10.7 MHz above. From the model with its parameters fitted at tt, ``make datasheet``. The gain lies between 13.945 and 14.037 dB from 2 to 60 MHz, since the IF stays at 10.7 MHz and the load pole near 29 MHz does not act on it. Below 2 MHz the gain window of 10 IF periods holds less than one RF period, so the record starts there.

.. image:: plots/model_gain.png

IIP3 against the level of the two tones. From the model with its parameters fitted at tt, ``make datasheet``. It is 453 to 460 mV peak at tones of 5 to 40 mV peak, 4 percent below the 477.5 mV that the transistors give at 25 mV tones, and falls to 439 mV at 100 mV and 414 mV at 150 mV tones as the pair law and the followers' cubic bend. Above 150 mV the pair law is clipped at its peak and the IM3 ratio stops tracking a cubic, so the figures at 200 and 300 mV are not an IIP3.

.. image:: plots/model_iip3.png

IF output spectrum with the RF at 19 MHz and 10 mV peak and the LO at 29.7 MHz and 120 mV peak. From the model with its parameters fitted at tt, ``make datasheet``. The largest product away from the IF is the sum product at 48.7 MHz, 5.5 dB below the IF, which the receiver's IF filter after the mixer removes.

.. image:: plots/model_spectrum.png

8 Offset trim
-------------

The trim runs at 27 C with the LO at 29.7 MHz and 120 mV peak and the RF input terminated. Each measurement averages V(IFP) - V(IFN) over 4 LO periods after 0.2 us. The sign is taken from code 0, and the five magnitude bits are searched from the MSB. A trial bit is kept while the offset keeps its sign, and every trial must move the offset from the kept code by at least 0.5 mV in the direction of its step, or the trim fails. The result is compared with the next code up, except at magnitude 31, and an offset still above half an LSB at full scale ends as out of range. All runs of one sample are made in one ngspice session with the pins stepped by alter, so the mismatch draw is kept, and code 0 is measured again at the end. The trim fails if the two code 0 offsets differ by more than 10 uV. The code found is then held at -20 and 85 C. ``make trim SEED=4`` runs it for 8 samples at tt, ss and ff.

The untrimmed offset was first budgeted at 2.5 mV sigma. The trim runs on the extracted core measured 6.9 mV RMS at tt and 5.5 mV at ss over 8 samples, so the range of 31 LSB (47 mV at tt) covers about 7 sigma, not the 19 sigma of that budget. On the whole extracted IP the untrimmed offset measures 5.88 mV RMS at tt, 4.71 mV at ss and 7.12 mV at ff over 8 samples (section 5), and the range of 31 LSB (46.4 mV at tt) covers 7.9 sigma at tt and 7.5 sigma at ff. The yield loss to dies beyond full scale is still far below what 8 samples a corner can show.

9 Layout
--------

Every block is drawn by its own Magic Tcl script in layout/ from the PDK's device generators only, with straps typed as coordinate lists, and layout/ribmix.tcl places the four drawn blocks in the top cell ribmix and wires them. The macro is 470 by 281 um (132,070 um2, figure ribmix.area_um2 of ``signoff run signoff/ribmix_macro.toml``). The floorplan is given in the following table, in the macro's coordinates.

=================  ======================  =================  ============================================================
Block              Lower left (um)         Size (um)          Place
=================  ======================  =================  ============================================================
gilbert_core       211.0, 30.0             252.0 x 183.1      bottom right, its axis at x = 304
if_buffer          229.0, 217.0            150.0 x 52.5       above the core, centred on its axis
lo_buffer          9.0, 76.2               191.0 x 112.0      left, its outputs level with the quad's gates
bias               116.0, 10.0             74.0 x 58.5        bottom left, its outputs facing the core
=================  ======================  =================  ============================================================

The matching of each block is listed below.

=================  ==============================================================================================
Block or part      Placement
=================  ==============================================================================================
RF pair            one row, dummy A B B A dummy, in guard rings that share their contact strips
Tail               two rows each of the cascode and the current source, each row dummy, 33 fingers, 33 fingers,
                   dummy, mirrored about the pair's axis
Quad               one row, each switch as two 8-finger halves, A B C D D C B A, with 2-finger dummies at both ends
Loads              one row of rppd, dummy A1 B1 B2 A2 dummy
Capacitors         eight 18.5 um cap_cmim units in one row, A B B A A B B A, on a shared Metal5 plate
Trim DAC           unit sinks and cascodes in one row with dummy columns at both ends, on a substrate tie
LO buffer          each stage's input pair and cross-coupled pair in one row, dummy A B B A (pair) A B B A
                   (cross-coupled) dummy; stage 2 repeats stage 1 with the same wiring; the tails and cascodes in
                   rows below with the cascode mirror, and the replica beside stage 1; each load split in two
                   halves placed A B S B A around its level-shift resistor
IF buffer          the followers in one row, dummy A B B A dummy (40-finger halves); the sinks in two rows,
                   A B over B A (39-finger halves), on one shared ring
Bias               the reference diode in the middle of one row of its copies (replica, sink halves, DAC diode),
                   dummy at each end; the PMOS mirror in one row, dummy at each end, the replica's source in
                   halves on both sides of the diode
=================  ==============================================================================================

The top cell routes the LO pair as two parallel Metal3 lines of equal length (62 um) from the LO buffer to the quad gates, with a grounded Metal3 shield on each side. The shields keep the LO away from the RF lines, which arrive on Metal2 and Metal4 from the bottom edge, and from the load nodes above. The load nodes rise to the IF buffer on two Metal4 lines placed symmetrically about the core's axis. A Metal2 trunk in the channel between the left blocks and the core carries VBN to every block, and VBU runs under the core to the trim DAC. VDD is a 6 um Metal5 strap along the top edge, and VSS a 6 um Metal3 strap along the bottom edge with a Metal4 riser in the channel. The nets that the benches probe (tail, drainp, drainn, loadp, loadn, logp, logn, vcm, vbn, vbc and vbu) are labelled in the top cell. tail, drainp and drainn are ports of gilbert_core for that reason, so that the schematic and the extraction give them the same names.

Each drawn block has a configuration of its own that lists it alone with its layout and runs the whole circuit with that block extracted and the others from their schematics, and the macro has one with its layout and its LEF. Their results, from the sign-off runs of the CI run named in section 11, are listed below.

=====================================  ===========  =======  =======  =======  =======  ===================================
Configuration                          Area (um2)   tt (dB)  ss (dB)  ss_cold  ff (dB)  Verdict
=====================================  ===========  =======  =======  =======  =======  ===================================
signoff/gilbert_core.toml              46,196       14.042   11.697   14.978   15.998   SIGNOFF PASS, quad tie fault caught
signoff/lo_buffer.toml                 21,392       14.102   11.750   15.051   16.064   SIGNOFF PASS
signoff/if_buffer.toml                 7,875        14.070   11.723   15.012   16.029   SIGNOFF PASS
signoff/bias.toml                      4,329        14.106   11.756   15.055   16.068   SIGNOFF PASS
signoff/ribmix_macro.toml              132,070      13.993   11.651   14.919   15.946   SIGNOFF PASS, LEF check passed
=====================================  ===========  =======  =======  =======  =======  ===================================

Each gain is the configuration's locked conversion-gain row (10 to 18 dB), and every configuration has zero DRC errors in the PDK's deck and an LVS match.

The project's own rule script (layout/rules.py, run by ``make check`` on build/gds/ribmix.gds) measures LU.b and the wide-metal spacing on the whole macro. Its worst LU.b distance is 9.756 um against 20 um, and the nearest spaces beside wide metal are 0.300, 0.290 and 0.300 um on Metal1, Metal2 and Metal3 against 0.22, 0.24 and 0.24 um.

.. image:: plots/layout.png

The layout picture is rendered from build/gds/ribmix.gds by layout/render.py (``make png``).

10 Model
--------

model/ribmix.va is a behavioural model of the whole IP, compiled by OpenVAF (``make model``) and run in ngspice through OSDI, so that it can stand in for the IP in a chip-level simulation. It is continuous-time only. Its module ribmix_model has the IP's pins in the IP's order, listed below.

==========================================  =========  ===========================================================
Pins                                        Direction  Model
==========================================  =========  ===========================================================
vdd, vss                                    supply     output common mode hangs from vdd
iref                                        input      (V(iref) - viref) / riref, fitted at 20 uA
rfp, rfn                                    input      rin differential, each pin to vcm_rf through rin/2
lop, lon                                    input      rlo differential, each pin to vcm_lo through rlo/2
ifp, ifn                                    output     vo/2 about the output common mode, each behind rof/2
trim0..trim4, trim5                         input      bits read against vdd/2 over vlogic (50 mV), no current
==========================================  =========  ===========================================================

Its equations are listed below, with x the differential RF voltage at the pins.

=============  ==============================================================================================
Part           Equation
=============  ==============================================================================================
RF pair        di = a1 x sqrt(1 - x^2/v0^2) with v0^2 = -a1/(2 a3), held at its peak beyond v0/sqrt(2) and
               clipped at itail
LO buffer      g + taulo dg/dt = vs tanh(vlo/vwb)
Quad           s = tanh(g/vq)
Loads          q/rd + cd dq/dt = -s di/2, with vd = 2q
Trim           code = (1 - 2 b5) (b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4), trim = code lsb_pos above zero and
               code lsb_neg below, each bit b = (1 + tanh((V(trimk) - V(vdd)/2) / vlogic)) / 2
Followers      vo = gf vd + g3f vd^3 + voff + trim, behind rof
=============  ==============================================================================================

voff is the IF offset at code 0 of the corner's nominal circuit, a few microvolts. It is a parameter, so that a user can give the model a die's untrimmed offset (section 5 gives their spread) and run the trim, or check the IF amplifier's headroom before trim, on the model.

The bounded pair law gives an IIP3 that depends on the LO only through the quad, and it is about 3 dB less optimistic than a tanh LO multiplied by a plain cubic. The model bench (``model`` in signoff/ribmix.toml, bench/model.tcl) fits every parameter at the corner of its run from simulations of the whole extracted IP. a1 and a3 come from a DC sweep of the RF input with the LO held, rd and cd from the differential impedance of the load nodes with the followers and the DAC on them, the switching width from a DC sweep of the LO, and the followers' gain and a3 from the same RF sweep. voff and each sign's trim step come from the IF offset at codes 0, +31 and -31 with the RF off, measured as the trim bench measures it. The bench then runs the model and the transistors between the same sources and IF load, with RF 19 MHz at 10 mV peak and LO 29.7 MHz at 120 mV peak, and prints model.cg_error_db. It also runs both at codes 0, +16 and -16 with the RF off and prints the largest IF offset error as model.offset_error_mv. The fitting code has its own tests with known answers (tests/test_fit.tcl), and tests/test_model.tcl runs the compiled model at codes 0, +16, -16 and +31 and checks each offset and its sign.

The fitted parameters and the agreement at each corner are listed below, as printed by the model bench and written in its fitted card (ribmix_fit.model in the bench's run folder) in ``signoff run signoff/ribmix.toml`` of the CI run named in section 11. The transistor figures are from the whole extracted IP.

=========================================  =======  =======  =======  =======
Parameter or figure                        tt       ss       ss_cold  ff
=========================================  =======  =======  =======  =======
a1, pair transconductance (mS)             6.076    5.317    6.299    6.790
a3, pair cubic term (A/V^3)                -0.0289  -0.0183  -0.0348  -0.0505
itail, tail current (mA)                   1.199    1.209    1.161    1.192
rd, load resistance a side (kohm)          1.870    1.707    2.037    2.034
cd, load node capacitance a side (pF)      2.979    3.197    3.185    2.764
vs, LO half swing at the quad gates (V)    0.568    0.516    0.616    0.621
vwb, LO buffer limiting width (mV)         10.9     18.7     7.0      6.5
taulo, LO buffer output pole (ns)          0.926    0.954    0.912    0.909
vq, quad switching width (mV)              194      217      182      175
gf, follower gain                          0.854    0.842    0.844    0.863
rof, follower output, differential (ohm)   117.9    136.4    111.7    103.6
g3f, follower cubic term (1/V^2)           -0.0223  -0.0328  -0.0183  -0.0147
vshift, load to output level shift (V)     0.877    0.894    0.906    0.848
rin, RF input, differential (kohm)         10.01    9.11     10.92    10.92
lsb_pos, trim step, positive codes (mV)    1.673    1.475    1.793    1.886
lsb_neg, trim step, negative codes (mV)    1.672    1.474    1.793    1.886
voff, IF offset at code 0 (uV)             -3.8     -2.4     -3.2     -5.5
Conversion gain, model (dB)                14.026   11.591   14.971   16.041
Conversion gain, transistors (dB)          13.993   11.651   14.919   15.946
model.cg_error_db (dB)                     0.032    0.059    0.052    0.095
model.offset_error_mv (mV)                 0.016    0.015    0.022    0.018
=========================================  =======  =======  =======  =======

lsb_pos, lsb_neg and voff are open-circuit values, before the IF load divides them by rof, so they are about 11 percent above the trim steps at the pins. The sign-off run has no mismatch sample at the model bench's corners, so voff is only the few microvolts of the nominal circuit. The model meets model_agreement (at most 0.5 dB) at every corner, with 0.095 dB at its worst (ff), and its IF offset at codes 0, +16 and -16 is within 22 uV of the transistors. cd holds the drawn load capacitors together with the parasitic capacitance that the extraction finds on the load nodes, the quad drains, the followers' gates and the top-level lines to the IF buffer.

The model's IIP3 depends on the LO level only through the quad's switching width, and the transistors' IIP3 is nearly independent of LO level too (section 7). The IIP3 against LO level in section 7 is taken on transistors, not from the model.

11 Sign-off run time
--------------------

CI builds every drawn cell and the model, runs the Tcl tests and the own rule script, and then runs every configuration in signoff/ whole. ``make check`` runs the single mixer's configuration on 4 cores and the pair's beside it, and the five drawn blocks' configurations one after another on 2 more cores. The single mixer's transients keep a 0.1 ns maximum step. Its gain, mixer, noise and model transients average over 10 IF periods after 0.3 us, and its trim and dac benches over 4 LO periods after 0.2 us. Before the whole IP was drawn these windows were 20 IF periods after 0.5 us and 10 LO periods, and tcl/windows.tcl measured both windows on the same long records: on 25 mixer records the gain differed by at most 0.0001 dB, and on the 20 trim transients of two tt samples the offset by at most 0.22 uV. Both variants now measure IIP3 over 5 us after 0.5 us, in place of 10 us. On the four 10 us records of the single mixer's previous sign-off run, tcl/windows.tcl gave at most 0.58 mV of difference (ff, 435.300 against 434.720 mV), and on the pair's tt record 0.64 and 1.17 mV on the I and Q outputs (486 mV).

The pair's quadrature bench keeps 20 IF periods after 0.3 us, because its image tone lies two bins of that window from the wanted tone. Its transients take 0.25 ns steps. On tt mismatch sample 7, the worst at tt, the image rejection read 34.9087 dB with 0.1 ns and 34.9080 dB with 0.25 ns steps, the gains 13.9500 and 13.9496 dB, and the phase error -1.8982 and -1.9010 degrees, while the run took 136 and 103 s (single transients of the CI deck on one core). The start-up source is held for 1 ns, because a 0.1 ns hold set every transient's step (design failure note "Start-up source setting the transient's time step").

The time of each bench in the CI run named below is listed in the following table, from tcl/bench_times.tcl on each run's spec folder. A run's time is the time between the first and the last file that it wrote, so the core-seconds are those of one thread, and they include the sharing of the 8 cores by up to 11 runs at once.

=============================  ====  ============  ===========  ==========
Bench                          Runs  Core-seconds  Longest (s)  Mean (s)
=============================  ====  ============  ===========  ==========
mixer                          20    1173          77           59
gain                           24    1301          91           54
iip3                           4     835           274          209
noise                          4     411           167          103
dac                            4     797           283          199
trim                           24    2361          106          98
model                          4     518           183          130
quadrature (RIBMIX-IQ)         52    7543          216          145
iip3_iq                        4     1549          406          387
noise_iq                       4     1109          307          277
dac_iq                         4     1290          333          322
trim_iq                        24    5772          287          240
divider                        8     213           37           27
core (gilbert_core)            4     149           45           37
lo_buffer_gain                 4     164           53           41
if_buffer_gain                 4     174           55           44
bias_gain                      4     125           34           31
macro                          4     246           75           62
=============================  ====  ============  ===========  ==========

The run is the clean clone of commit d623b7c with ../shared beside it and an empty HOME, ``bash .ci/run`` with CI=true, on 8 cores. The configurations took the times below, as .ci/run printed them, and the whole run 3822 s. The single mixer's configuration then ran on 4 cores and the pair's on 5.

==========================  ==========  ===============================================
Configuration               Time (s)    Checks
==========================  ==========  ===============================================
make layout                 42          five cells drawn, extracted and merged
signoff/ribmix.toml         2032        spec 1871 s, faults 161 s (4 cores)
signoff/ribmix_iq.toml      3733        spec 3603 s, fault 128 s (5 cores)
signoff/gilbert_core.toml   134         (2 cores)
signoff/lo_buffer.toml      91          (2 cores)
signoff/if_buffer.toml      96          (2 cores)
signoff/bias.toml           68          (2 cores)
signoff/ribmix_macro.toml   137         (2 cores)
==========================  ==========  ===============================================

After that run the benches' shared Tcl was moved into tcl/ngspice.tcl, tcl/post.tcl and tcl/trim.tcl, and ``make check`` gave the pair's configuration 8 cores. The clean-clone CI run of that commit, 754062e, printed the same figures in every row of both variants and took 3532 s, with signoff/ribmix.toml at 3013 s and signoff/ribmix_iq.toml at 3452 s, since the single mixer's configuration then shared its cores longer. The run misses the 30 minutes that the specification aims at. The benches of all configurations add up to about 25,700 core-seconds, 54 minutes of 8 cores, of which the pair's take 17,500 and its 52 quadrature runs and 24 trim samples three quarters. The single mixer's configuration alone took 986 s before the pair was added. The pair's runs are set by its locked rows (6 conditions at 4 corners and 8 samples at 3 corners for the image rejection, 8 trim samples at 3 corners), each on a circuit of twice the single mixer's size, so only a cheaper run could bring CI to 30 minutes, and the measures above are those that showed the same figures. The item stands in signoff/pending.

12 Stability, start-up and logic
--------------------------------

RIBMIX has no feedback amplifier and no self-biased block. Every bias is mirrored from the IREF pin, and the RF common mode comes from an open-loop replica (a mirrored current through a diode-connected copy of the pair on an rppd to VSS), so there is no loop whose stability or start-up could be in doubt, and no row checks either. The LO buffer's cross-coupled pairs are the only positive feedback, held below the latch point at gm R_L near 0.86 and checked under mismatch (section 6).

RIBMIX-IQ adds one regenerative loop, the divider's ring of two latches, whose start-up from its symmetric operating point is checked at every corner by the divider_startup row (section 13.5).

No logic acts in the IP. The trim code is a set of pins, held static by the chip, so there is no logic bench, reset test or OpenROAD flow, and no planted logic fault.

13 RIBMIX-IQ quadrature pair
----------------------------

RIBMIX-IQ is the quadrature variant of the IP, for receivers that reject the image in their IF section. Two Gilbert cores (I and Q) share the RF pins, and one LO path serves both. The LO pins take twice the LO frequency (37.4 to 81.4 MHz at 120 to 400 mV peak), the LO buffer of the single mixer limits it, and a CML static divider by two (lo_divider) gives the I and Q phases. Each phase is driven to its quad by a lo_driver, a CML stage with a level-shift rppd like the LO buffer's second stage, whose high level is VDD - 0.7 V. The divider's two D-latches track on opposite clock phases, so Q follows I by half a clock period and lags it by 90 degrees of the LO whatever state the ring starts in. The sideband that the receiver keeps therefore does not depend on the divider's start. Each core keeps its own trim DAC, code pins and IF buffer, so each output is trimmed alone.

The divider was chosen over an RC polyphase network because its 90 degrees hold over the 2.2 to 1 LO range and over the rppd and MIM corners. Its phase error is set by the duty cycle of the limited 2 f_LO: 1 percent of duty error is 1.8 degrees. The latches' rppd loads hang straight from VDD, because three devices and the cascoded tail must fit under them at 3.0 V and -20 C. The LO buffer's outputs drive the latches' clock pairs directly, with no level shift. Its high level of VDD - 0.7 V leaves the clock pairs at least 0.53 V of drain-source voltage at every corner and crossing (section 13.5), so the level shift that the plan allowed for was not needed.

The variant is built from the blocks of the single mixer and the new blocks below. The gilbert_core, lo_buffer, if_buffer and bias blocks are the drawn ones, and every row of the variant simulates their extractions. The divider, the drivers and the variant's top level are not drawn yet, so they are simulated from their schematics.

::

    RFP/RFN --+--> gilbert_core (I) --> if_buffer --> IFIP/IFIN
              |          ^ TRIMI0..5
              +--> gilbert_core (Q) --> if_buffer --> IFQP/IFQN
                         ^ TRIMQ0..5
    LOP/LON (2 f_LO) --> lo_buffer --> lo_divider --> lo_driver (I) --> quad I
                                                  --> lo_driver (Q) --> quad Q
    IREF --> bias --> VBN, VBC, VCM, VBU to both cores, the buffers, the divider and the drivers

The new blocks have the following sizes and currents at tt.

============  ===================================  ========  ==================================================================
Block         Subcircuit ports                     Current   Design
============  ===================================  ========  ==================================================================
lo_divider    clkp clkn ip in qp qn vbn vdd vss    0.57 mA   two lo_latch cells in a ring, each a tracking pair, a hold pair
                                                             and a clock pair on a 0.28 mA cascoded tail, 2.1 kohm loads
lo_driver     inp inn outp outn vbn vdd vss        0.61 mA   one CML stage, 0.6 mA tail, 1.17 kohm level shift, 1.05 kohm loads
============  ===================================  ========  ==================================================================

The bias block is shared. Its outputs are gate voltages (VBN, VBC, VBU) and the RF common-mode replica (VCM), which the two cores load only with gates and 5 kohm bias resistors, so the second core, the divider and the drivers need no second set of PMOS legs. The divider and each driver carry their own 10 uA cascode-bias leg from VBN, as the LO buffer does.

13.1 Pins
~~~~~~~~~

The variant has the following pins. Positive trim codes raise the difference of the output's two pins.

==============  =========  ==============================================  =====================================================================
Pin             Direction  Level                                           Function
==============  =========  ==============================================  =====================================================================
VDD             supply     3.0 to 3.6 V                                    supply
VSS             supply     0 V                                             ground
IREF            input      20 uA into the pin, from VDD                    bias reference
RFP, RFN        input      self-biased near 1.2 to 1.5 V through 2.5 kohm  RF from a floating 200 ohm differential source
LOP, LON        input      self-biased, 120 to 400 mV peak differential    2 f_LO, 37.4 to 81.4 MHz, from a floating 100 ohm differential source
IFIP, IFIN      output     common mode 0.8 to 1.8 V                        I output into 1 kohm differential and 2 pF a side
IFQP, IFQN      output     common mode 0.8 to 1.8 V                        Q output into 1 kohm differential and 2 pF a side
TRIMI0..TRIMI4  input      CMOS, VSS or VDD                                I trim magnitude, TRIMI0 is the LSB
TRIMI5          input      CMOS, VSS or VDD                                I trim sign, high for negative codes
TRIMQ0..TRIMQ4  input      CMOS, VSS or VDD                                Q trim magnitude, TRIMQ0 is the LSB
TRIMQ5          input      CMOS, VSS or VDD                                Q trim sign, high for negative codes
==============  =========  ==============================================  =====================================================================

As in the single mixer, the common mode of 0.8 to 1.8 V at each IF output pair is the range that the IF amplifier's input must accept.

13.2 Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below is from ``signoff run signoff/ribmix_iq.toml`` in the CI run named in section 11, with the gilbert_core, lo_buffer, if_buffer and bias blocks extracted from their layouts and the divider, drivers and top level from their schematics. The RF is 19 MHz at 10 mV peak, 2 f_LO 59.4 MHz at 120 mV peak, and the image tone 41.47 MHz at 10 mV peak, unless a row names other conditions. Each output drives its own IF load of 1 kohm differential with 2 pF a side.

The rows are listed below at each corner. Rows marked stretch gate nothing, and rows marked own are the project's own.

==============================  =============  ================  ================  ================  ================
Row                             Limit          tt                ss                ss_cold           ff
==============================  =============  ================  ================  ================  ================
function_iq_typical (dB)        at least 30    88.95
function_iq (dB)                at least 30    88.95             87.21             84.68             82.06
image_rejection (dB)            at least 30    76.93 to 95.03    76.41 to 93.66    75.05 to 95.48    75.48 to 93.68
image_rejection_mismatch (dB)   at least 30    34.91 to 45.83    37.65 to 53.66                      32.96 to 44.77
image_rejection_stretch (dB)    at least 40    88.95             87.21             84.68             82.06
conversion_gain_i (dB)          10 to 18       13.85 to 13.90    11.54 to 11.58    14.77 to 14.82    15.76 to 15.84
conversion_gain_q (dB)          10 to 18       13.85 to 13.90    11.54 to 11.58    14.77 to 14.82    15.76 to 15.84
iip3_i (mV peak)                at least 150   486.2             545.0             464.5             442.5
iip3_q (mV peak)                at least 150   483.6             542.6             462.5             440.8
noise_figure_i (dB)             at most 16     6.415             7.492             5.785             5.525
noise_figure_q (dB)             at most 16     6.415             7.491             5.785             5.525
offset_untrimmed_i (mV)         stretch, 3     1.44 to 6.69      1.07 to 5.23                        1.76 to 8.75
offset_untrimmed_q (mV)         stretch, 3     0.23 to 9.19      0.26 to 7.47                        0.15 to 11.21
offset_trimmed_i (mV)           at most 3      0.755             0.509                               0.825
offset_trimmed_q (mV)           at most 3      0.809             0.513                               0.779
offset_held_i (mV)              at most 8      0.918             0.621                               0.906
offset_held_q (mV)              at most 8      0.957             0.528                               0.902
trim_lsb_i (mV)                 at most 2      1.511             1.301             1.638             1.729
trim_lsb_q (mV)                 at most 2      1.512             1.301             1.639             1.729
supply_current (mA)             at most 9      8.789             8.710             8.531             8.899
divider_startup (us)            at most 0.2    0.0015            0.0016            0.0015            0.0015
trim_bit_weight_i, own (LSB)    at most 0.5    0.0226            0.0225            0.0267            0.0235
trim_bit_weight_q, own (LSB)    at most 0.5    0.0226            0.0225            0.0267            0.0234
lo_swing_i, own (V pp)          at least 1.0   1.249             1.134             1.352             1.353
lo_swing_q, own (V pp)          at least 1.0   1.249             1.134             1.352             1.353
lo_edge_i, own (ns)             at most 2.5    1.105             0.940             1.226             1.435
lo_edge_q, own (ns)             at most 2.5    1.105             0.940             1.226             1.434
model_agreement (dB)            at most 0.5    pending           pending           pending           pending
==============================  =============  ================  ================  ================  ================

Blank cells are corners at which the row does not run. The trimmed and held offsets are the worst of 8 samples, and the untrimmed offsets the range of the same samples. supply_current is judged at tt alone, and the table gives the figures that the quadrature bench printed at the other corners. The image-rejection ranges run over RF 8, 19 and 30 MHz with 2 f_LO at 120 and 400 mV peak, and the conversion-gain ranges over the same conditions. model_agreement stands in signoff/pending, since the variant has no model yet (section 14).

13.3 Image rejection
~~~~~~~~~~~~~~~~~~~~

The quadrature bench (bench/quadrature.sp) feeds the wanted tone and a tone at the image frequency plus 1.07 MHz through the same 200 ohm source, so that both fall on bins of one Hann window of 20 IF periods after 0.3 us (10.7 and 11.77 MHz). The I and Q phasors of each tone are combined as Y = I + jQ, the combination that a receiver's IF section makes for a high-side LO with Q lagging I, and irr_db is the wanted response over the image response, each referred to its own source (tcl/quadrature.tcl). The phase error is the wanted tone's I phase less its Q phase less 90 degrees.

Without mismatch the rejection is 75 to 95 dB at every corner and LO level, with a phase error below 0.008 degrees and a gain error below 0.0004 dB. The nominal rejection over the band is listed below, in dB, with 2 f_LO at 120 and 400 mV peak.

========  ============  ============  ============  ============  ============  ============  ============  ============
RF (MHz)  tt, 120 mV    tt, 400 mV    ss, 120 mV    ss, 400 mV    ss_cold, 120  ss_cold, 400  ff, 120 mV    ff, 400 mV
========  ============  ============  ============  ============  ============  ============  ============  ============
8         95.03         87.26         93.66         91.25         95.48         87.77         93.68         88.10
19        88.95         87.99         87.21         87.36         84.68         85.14         82.06         84.14
30        76.93         80.85         76.41         83.77         75.05         78.59         75.48         78.05
========  ============  ============  ============  ============  ============  ============  ============  ============

With mismatch the phase error at the quad gates sets the rejection. The following table gives the 8 samples at each corner of the mismatch row.

======  ========================  ========================  ========================
Corner  irr_db                    phase_error_deg           gain_error_db
======  ========================  ========================  ========================
tt      34.91 to 45.83            -1.90 to 1.29             -0.043 to 0.065
ss      37.65 to 53.66            -1.33 to 1.00             -0.047 to 0.068
ff      32.96 to 44.77            -2.47 to 1.60             -0.040 to 0.066
======  ========================  ========================  ========================

The phase error is 2 to 3 times the plan's budget of 0.7 degrees for one sigma: its spread over the 8 samples is 1.3 degrees RMS at tt and 1.6 degrees at ff, and the worst sample at ff leaves 2.96 dB of margin on the 30 dB row. It comes almost wholly from the duty cycle of the limited 2 f_LO. In tt sample 7 the clock's duty cycle at the divider was 0.4894, which predicts -1.91 degrees of I and Q error, the divider's outputs were -1.92 degrees apart from quadrature and the quad gates -2.00 degrees, so the divider adds 0.01 degree and the drivers 0.09 degree (a transient of that sample with the clock and divider outputs written, analysed by phasors at the LO frequency). A duty error of 1.06 percent is what an input offset near 4 mV of the LO buffer gives on a 120 mV peak sine, about twice the offset that the plan assumed. A 400 mV LO would cut it by 3.3 times. The LO buffer is the single mixer's drawn block and was kept as it is.

13.4 Supply current
~~~~~~~~~~~~~~~~~~~

The pair draws 8.789 mA at tt against the specification's 9 mA, 0.21 mA inside it, and 8.53 to 8.90 mA at the other corners. The plan's budget was 8.4 mA with the LO buffer at 0.8 mA. The LO buffer is the single mixer's, at 1.2 mA, and the drivers run at 0.6 mA each for their edge at 40.7 MHz, so the divider (0.57 mA) and the drivers (1.22 mA with their cascode legs) bring the single mixer's 4.14 mA plus a second core and IF buffer to 8.79 mA. Under mismatch the supply current of the 8 tt samples spans 8.61 to 9.06 mA, since the reference mirror's ratio varies, and the row judges the nominal die at tt as the specification words it.

13.5 Divider and drivers
~~~~~~~~~~~~~~~~~~~~~~~~

The divider bench (bench/divider.sp) starts from the operating point, with the clock pairs balanced and the ring in its symmetric state, and prints start_us, the later of the I and Q gate signals to reach 90 percent of their final swing in every half cycle from then on. A seeded trrandom current of 0.23 uA RMS, held for 1 ns, across each latch's outputs stands in for the device noise that starts a real divider: that is 10.2 pA/rtHz, against the latch's own noise current of 9.63 pA/rtHz at tt from .noise at the operating point, which the bench prints (8.12 to 12.69 pA/rtHz over the corners). The divider reaches full swing within 1.4 to 1.6 ns at 2 f_LO of 37.4 and 81.4 MHz at every corner and crossing, well inside the 0.2 us row and before any measurement window opens. With the source set to zero, one run at ss_cold_3v6 and 37.4 MHz also started, at 1.7 ns, so the start does not hang on the source's size in that run. The source repeats across runs, and within a session only after reset (design failure note "Seeded start-up source not repeating within a session").

The smallest drain-source voltage of the master latch's clock pair once the ring runs is 0.534 V (ss), 0.579 V (tt), 0.613 V (ss_cold) and 0.626 V (ff) at 81.4 MHz, so the LO buffer's output drives the clock pairs with no level shift. The drivers swing 1.134 to 1.353 V pp at the quad gates with edges of 0.94 to 1.44 ns at 40.7 MHz.

Every bench of the variant but the divider's starts its operating point from a latched ring (bench/nodeset_iq.spice), solves it at trim code 0 with the trim pins stepping to their code at 1 ns (bench/sources_iq.spice), and runs with a 10 Gohm shunt on every node, since the operating point failed to converge at ff without these (design failure note "Operating point stalled at the divider's symmetric state"). In the CI run one quadrature run (tt, sample 1) still needed ngspice's transient fallback for its operating point, which signoff notes. Its image rejection, 38.22 dB, agrees with an earlier run of the same sample whose operating point converged directly (38.22 dB, before the step sources).

13.6 Noise figure estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise figures are estimates with the divider replaced. bench/noise_iq.tcl samples 64 I and 64 Q gate levels over one LO period of its own transient, and holds each pair of levels through a bench-only netlist (bench/ribmix_iq_held.spice) in which two copies of the LO path, each an LO buffer and a driver with its own held pins, stand in for the divider. Each level is mapped to a pin level through a DC sweep of its path, .noise runs at 10.7 MHz for each output in each state, and the densities are referred to the input by each output's conversion gain from the same transient. Each output's estimate is 6.415 dB at tt, about 0.18 dB above the single mixer's 6.239 dB, since the second core's 5 kohm bias resistors also load the shared RF pins. The held levels reproduce the sampled ones within 0.02 to 1.9 mV (hold_error), the sampled levels lie at most 0.33 percent beyond the DC transfer, and the source's share of the output noise is 1.222 to 1.236.

13.7 Trim
~~~~~~~~~

The trim of both outputs runs as the single mixer's does (section 8), in one ngspice session a sample, with both searches in lock step: every transient sets the I and the Q code and reads both offsets, since each output's offset depends on its own code alone. Each sample takes 10 transients, 8 for the search and 2 for the codes held at -20 and 85 C. The two code-0 reads of each output agree exactly (repeat_i_uv and repeat_q_uv 0 in all 24 samples), because each run starts from the parsed circuit with the same seed. The code's step 1 ns into each transient leaves about 21 uV (0.014 LSB) of settling in the 0.2 us window at tt, which shows in trim_bit_weight as 0.022 to 0.027 LSB against the single mixer's 0.010 to 0.014. The untrimmed offsets, a stretch row, reach 8.75 mV (I) and 11.21 mV (Q) at ff, and the trimmed ones at most 0.825 mV.

13.8 Corner crossings and run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs the quadrature bench at RF 19 MHz and 2 f_LO 59.4 MHz at 120 mV peak, and the divider bench at 37.4 and 81.4 MHz, at the four crossings of section 6. The figures below are from ``signoff sim corners/crossings_iq.toml quadrature`` and ``divider`` (the commands of ``make crossings``), run before the trim pins became step sources, the 10 Gohm shunt and the IREF source's resistance were added and KLU was taken out. Those changes moved the tt conversion gain at 19 MHz from 13.881 to 13.875 dB. Every row that these benches check is met at each crossing, so no crossing is kept as a row.

========================  =============  =============  ==============  ===============
Figure                    ss_cold_3v6    ff_hot_3v0     ss_hot_res_wcs  ff_cold_res_bcs
========================  =============  =============  ==============  ===============
irr_db                    85.37          89.80          89.48           87.98
cg_i_db, cg_q_db          15.04          12.27          13.15           14.16
idd_ma                    8.75           8.85           8.66            8.98
Gate swing (V pp)         1.373          1.124          1.354           1.142
Gate edge (ns)            1.10           1.18           1.42            0.91
start_us, 37.4 MHz        0.0014         0.0016         0.0015          0.0014
start_us, 81.4 MHz        0.0015         0.0016         0.0016          0.0015
Clock pair Vds (V)        0.626          0.535          0.631           0.530
========================  =============  =============  ==============  ===============

The variant's configuration took 3733 s of the CI run named in section 11. The cost of each bench in that run is in section 11. A quadrature run costs about 145 core-seconds and a trim sample about 240, so the 52 quadrature runs and 24 trim samples are three quarters of the variant's 17,500 core-seconds.

14 Not met and not built
------------------------

signoff/pending, the list of figures not yet met and parts not yet built, holds three rows. RIBMIX-IQ has no Verilog-A model yet, so its model_agreement row has no bench and signoff/ribmix_iq.toml ends SIGNOFF OPEN. The model is to come after the variant is drawn. The divider, the LO drivers and the variant's top level are not drawn, so its rows simulate them from their schematics beside the four drawn blocks' extractions, and the variant has no macro, GDS or LEF of its own. CI took 3822 s against the 30 minutes that the specification aims at (section 11). Every other binding row of the specification and every own row of both variants is met at every corner, the single mixer on the whole extracted IP. In the CI run of section 11, signoff/ribmix.toml, signoff/gilbert_core.toml, signoff/lo_buffer.toml, signoff/if_buffer.toml, signoff/bias.toml and signoff/ribmix_macro.toml each end SIGNOFF PASS.

The following are not met or not done, and none of them gates the sign-off.

- offset_untrimmed, a stretch row, is not met at tt, ss or ff: the worst of 8 mismatch samples is 9.38, 7.53 and 11.17 mV against 3 mV. The offset comes from the mismatch of the loads and the quad, and the trim DAC is there to cancel it. The trimmed and held offsets meet their rows.
- The noise figure is an estimate from .noise over 64 quad-gate states sampled from one LO period, since ngspice has no periodic noise analysis and its devices are silent in transient. No periodic noise simulation has been run.
- The noise estimate of the per-finger extraction is 0.66 dB lower than that of the merged netlist, which the sign-off uses, because the PDK's model gives one instance of ng fingers more gate resistance noise than ng single fingers (design failure note "Extracted core simulated finger by finger"). Which of the two the silicon has was not measured.
- RIBMIX-IQ's untrimmed offsets, stretch rows, are not met at tt, ss or ff either (worst 6.69, 5.23 and 8.75 mV on I and 9.19, 7.47 and 11.21 mV on Q). Its noise figures are estimates with the divider replaced by two held LO paths (section 13.6).
- RIBMIX-IQ's image rejection under mismatch meets its row with 2.96 dB of margin in the worst of 8 samples at ff. The I and Q phase error spreads about twice as wide as the plan's budget, because of the LO buffer's offset (section 13.3), so a larger sample count may find dies below 30 dB. No larger count has been run.
- No absolute maximum ratings beyond the operating conditions of section 4 have been simulated.
- The LEF of each drawn block is written but is not checked, because the blocks are delivered only inside the macro, whose LEF is checked.
- The model's gains and widths are fitted at a 20 uA reference and do not follow IREF.
