RIBMIX datasheet
================

1 Description
-------------

RIBMIX is a double-balanced Gilbert-cell downconversion mixer for 8 to 30 MHz RF and a 10.7 MHz IF, built on the sg13_hv MOS devices, rppd resistors and cap_cmim capacitors of IHP SG13G2. An NMOS differential pair on a cascoded tail drives a quad of four NMOS switches, whose rppd loads are rolled off by cap_cmim capacitors near 30 MHz. A two-stage CML limiter turns a 120 to 400 mV peak LO sine into a square wave at the quad gates, with its high level at VDD - 0.7 V. Differential source followers of 0.8 mA each drive the DC-coupled IF amplifier, whose input is 1 kohm differential with 2 pF on each side. A 6-bit sign-magnitude current DAC sinks a trimmed current from one load or the other to cancel the IF output offset. Its unit current is mirrored from the same IREF tree as the RF tail and flows in the same loads, so a code found at 27 C keeps its correction over temperature and supply.

The whole IP is drawn from the PDK's generators as one macro, ribmix, of 470 by 281 um, and is delivered with its GDS and LEF abstract. Every row in this datasheet is taken on the macro's extracted netlist, top-level wiring included, unless the row names another view.

The IP also comes as RIBMIX-IQ, a quadrature pair of two such mixers on the same RF pins with one LO path, a divider by two and two LO drivers, for receivers that reject the image in their IF section. It is drawn as its own macro, ribmix_iq, of 730 by 566 um, with its GDS, LEF abstract and Verilog-A model, and its rows run on that macro's extracted netlist. Section 13 describes it.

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

Every figure in this section is from ``signoff run signoff/ribmix.toml`` in the clean-clone CI run of commit e31d0cd, whose single-mixer figures the CI run of commit 21f38a5 (section 11) repeats exactly, on the whole IP as extracted from its layout, top-level wiring included, unless its row says otherwise. The RF source is 200 ohm differential, the LO source 100 ohm differential, and the IF output drives 1 kohm differential with 2 pF on each side. Unless a row names other conditions, the RF is 19 MHz at 10 mV peak differential and the LO 29.7 MHz at 120 mV peak differential. Rows marked stretch are the specification's stretch rows, printed by the sign-off run and gating nothing. Rows marked own are the project's own rows, added to the specification's.

=============================  =============  ======================  ======================  ======================  ======================  ==============================
Row                            Limit          tt                      ss                      ss_cold                 ff                      Conditions
=============================  =============  ======================  ======================  ======================  ======================  ==============================
function_typical (dB)          10 to 18       13.987                                                                                          conversion gain at tt alone
function (dB)                  10 to 18       13.987                  11.616                  14.957                  15.963                  conversion gain
conversion_gain (dB)           10 to 18       13.947 to 14.063        11.569 to 11.718        14.926 to 15.016        15.924 to 16.029        RF 8, 19 and 30 MHz, LO 120 and 400 mV peak
iip3 (mV peak)                 at least 150   477.6                   532.8                   458.9                   436.1                   two tones of 25 mV peak
iip3_stretch (mV peak)         at least 300   477.6                   532.8                   458.9                   436.1                   stretch, met
noise_figure (dB)              at most 16     6.213                   7.273                   5.618                   5.366                   estimate from .noise, see below
noise_figure_stretch (dB)      at most 12     6.213                   7.273                   5.618                   5.366                   stretch, met
offset_untrimmed (mV)          at most 3      1.12 to 8.52            0.67 to 6.83                                    1.55 to 10.11           stretch, not met; 8 samples, 27 C
offset_trimmed (mV)            at most 3      0.591                   0.619                                           0.471                   worst of 8 samples, 27 C
offset_held (mV)               at most 8      0.678                   0.672                                           0.527                   worst of 8 samples, code held at -20 and 85 C
trim_lsb (mV)                  at most 2      1.491                   1.288                   1.621                   1.701                   IF offset step of one code
supply_current (mA)            at most 9      4.099                   4.035                   4.009                   4.171                   the row judges tt alone
model_agreement (dB)           at most 0.5    0.036                   0.069                   0.056                   0.098                   model against transistors
trim_bit_weight (LSB)          at most 0.5    0.0104                  0.0118                  0.0139                  0.0103                  own; worst bit
lo_swing (V pp)                at least 1.0   1.167                   1.049                   1.279                   1.286                   own; LO 40.7 MHz at 120 mV peak
lo_edge (ns)                   at most 2.5    2.074                   2.362                   1.989                   1.963                   own; LO 40.7 MHz at 120 mV peak
lo_buffer_mismatch_gain (dB)   10 to 18                                                       14.822 to 15.124        15.818 to 16.148        own; 8 mismatch samples
lo_buffer_mismatch_swing (V)   at least 1.0                                                   1.257 to 1.313          1.263 to 1.322          own; 8 mismatch samples, V pp
=============================  =============  ======================  ======================  ======================  ======================  ==============================

Blank cells are corners at which the row does not run: the specification runs the trim rows at tt, ss and ff, and the project runs the LO buffer's mismatch rows at ff and ss_cold. supply_current, function_typical and every other row print their figures at the corners of their bench, and the table gives the printed figures.

Over the four corners the conversion gain is 11.569 dB at its least (ss, RF 30 MHz) and 16.029 dB at its most (ff), 1.57 dB and 1.97 dB inside the limits. The IIP3 is 436.1 mV peak at its least (ff), and the noise figure estimate 7.273 dB at its most (ss). The supply current at tt is 4.099 mA, of which the two IF followers draw 1.6 mA.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench (bench/noise.tcl) holds the quad gates at 64 levels of v(logp) - v(logn) sampled evenly over one LO period of its own transient. Each level is reached by the LO pin level that a DC sweep of the LO source maps to it, .noise runs at 10.7 MHz in each of those states, and the average output noise density is referred to the input by the conversion gain of the same transient. The LO buffer's transient swings up to 2.7 percent beyond its DC output at the sine's peak (gate_overshoot 0.0234, 0.0207, 0.0265 and 0.0244 at tt, ss, ss_cold and ff), and such a level is held at the end of the DC transfer. The two RF source resistors are offset by dtemp to 290 K, so that the estimate divides by the source noise that the definition of the noise factor names. The source's own share of the output noise is printed as a check, 1.185 to 1.208 against the pi^2/8 (1.234) of an ideal commutator. The specification asks for the estimate on the schematic at every corner. With every block from its schematic, ``signoff sim signoff/ribmix.toml noise --corner C --schematic`` gives 6.243, 7.275, 5.642 and 5.389 dB at tt, ss, ss_cold and ff (one corner a run, on this version), within 0.03 dB of the whole extracted IP. Its IF pole is 31.7, 32.2, 27.1 and 31.7 MHz, about 3 MHz above the extracted IP's, since the extraction adds the wiring capacitance of the load nodes.

The untrimmed offset meets the stretch limit of 3 mV in none of the three corners' worst samples: the offset of the loads and the quad under mismatch reaches 10.11 mV at ff. Its RMS over the 8 samples is 4.42 mV at tt, 3.38 mV at ss and 5.48 mV at ff. The trim DAC exists to cancel it, and the trimmed and held offsets meet their rows with margin.

The benches print further figures that no row judges. They are the following.

======================================  =====  =====  =======  =====
Figure                                  tt     ss     ss_cold  ff
======================================  =====  =====  =======  =====
Smallest pair drain-source voltage (V)  0.934  0.748  0.500    1.123
Smallest quad drain-source voltage (V)  0.556  0.627  0.562    0.476
Tail node (V)                           0.456  0.408  0.486    0.508
IF output common mode (V)               1.304  1.082  0.903    1.536
RF input common mode (V)                1.328  1.334  1.458    1.319
IF pole of the loads (MHz)              28.66  29.24  24.62    28.39
======================================  =====  =====  =======  =====

The IF pole is from the noise bench, which measures the differential response of the load nodes with the LO held at its peak.

6 Corner crossings
------------------

The four sign-off corners pair slow devices with a low supply and fast devices with a high one. ``make crossings`` runs the shortest bench of each block (the mixer bench for the signal path and the LO buffer, the dac bench for the trim DAC) once at each of the four crossings of the ranges below, with 8 fixed-seed mismatch samples beside the nominal run, on the whole extracted IP. Every figure is printed by ``signoff sim corners/crossings.toml mixer dac --corner CORNER`` (``make crossings``), run on this version, with the LO buffer's stage 1 at 0.9 um. Every row of the specification that these benches check is met at each crossing, so no crossing is kept as a row or listed as pending.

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
Conversion gain, nominal (dB)                  15.190         12.312         13.200          14.325
Conversion gain, 8 samples (dB)                15.05 - 15.37  12.19 - 12.47  13.09 - 13.33   14.18 - 14.52
Supply current (mA)                            4.11           4.08           4.01            4.21
Smallest pair drain-source voltage (V)         1.003          0.866          0.509           1.368
Smallest quad drain-source voltage (V)         0.637          0.480          0.510           0.587
IF output common mode (V)                      1.426          1.195          0.896           1.722
IF output common mode, 8 samples (V)           1.38 - 1.45    1.16 - 1.21    0.86 - 0.91     1.68 - 1.74
LO swing at the quad gates (V pp)              1.287          1.049          1.271           1.064
LO swing, 8 samples (V pp)                     1.26 - 1.32    1.03 - 1.07    1.25 - 1.30     1.04 - 1.09
LO edge at the quad gates (ns)                 2.20           2.71           2.70            2.14
Trim LSB at the IF output (mV)                 1.657          1.323          1.595           1.376
Worst trim bit weight error (LSB)              0.0095         0.0120         0.0166          0.0088
=============================================  =============  =============  ==============  ===============

With the followers at 0.8 mA their gate-source voltage is lower than in the first cut, so the IF output common mode reaches 1.74 V in the worst sample at ff_cold_res_bcs, which is why section 3 gives 0.8 to 1.8 V.

At ff_hot_3v0 the LO edge at the quad gates is 2.71 ns with the LO at 29.7 MHz, above the 2.5 ns that the lo_edge row checks at 40.7 MHz. The limiter's stage gain is lowest there, with hot devices and the rppd loads at their low corner, so a 120 mV sine is squared least. ``signoff sim corners/crossings.toml gain --corner ff_hot_3v0`` and ``signoff sim corners/crossings.toml noise --corner ff_hot_3v0 --at lo_amp=0.12,0.4`` measured what the edge costs against a 400 mV LO, whose edges are fast. The noise bench holds the quad gates at 64 levels sampled from its own transient, so the states in which both devices of a half conduct are in the estimate in proportion to the time that the slow edge spends in them.

===========  ==================  =================  ==================  ==================
RF (MHz)     Gain, 120 mV (dB)   Gain, 400 mV (dB)  Edge, 120 mV (ns)   Edge, 400 mV (ns)
===========  ==================  =================  ==================  ==================
8            12.379              12.411             3.43                1.95
19           12.314              12.369             2.68                1.70
30           12.260              12.328             2.32                1.59
===========  ==================  =================  ==================  ==================

The slow edge costs at most 0.068 dB of gain. At 29.7 MHz the noise figure estimate is 7.025 dB with a 120 mV LO and 7.043 dB with a 400 mV LO, so the slow edge costs no noise figure that the estimate can resolve. In the crossings both halves of the quad carry the tail current alike, and the pair's and the source's noise reaches both loads alike and cancels in the differential output, while the switched states, in which one device of a half carries the whole current, pass it on. Neither figure needs a change to the LO buffer. The first run of ``make crossings`` failed at the 400 mV noise case, because the noise bench then swept the LO pins to twice the LO peak, where the LO buffer's DC transfer turns back (design failure note "Quad-gate levels beyond the LO buffer's DC transfer"). The figures above are from the same commands after the sweep was limited to the LO peak, run on this version. At 40.7 MHz the lo_edge row reads 2.316 ns at ff_hot_3v0 and lo_swing 1.049 V pp, and the lowest swing of the 8 samples there is 1.032 V pp.

The LO buffer's cross-coupled pairs run at gm R_L near 0.86 at ff, the closest corner to latching, and have the least headroom at ss_cold. The rows lo_buffer_mismatch_gain and lo_buffer_mismatch_swing run the mixer bench with 8 fixed-seed mismatch samples at both corners on every sign-off run, and the crossings above add 8 samples at each crossing. No sample latches or loses gain.

7 Typical curves
----------------

Every curve below is drawn by ``make datasheet`` from the runs named in its title. Curves on transistors use the whole extracted IP, and curves from the model say so, with the corner at which its parameters were fitted. The sign-off run behind them is the one of the clean-clone CI run of commit e31d0cd, and ``make datasheet`` was run in that clean clone after CI, so the records were made on the same commit's extraction.

Conversion gain over the band at each corner, with the LO 10.7 MHz above the RF at 120 and 400 mV peak. From the whole extracted IP, gain bench of ``signoff run signoff/ribmix.toml``.

.. image:: plots/gain_band.png

Noise figure estimate at each corner. From the whole extracted IP, noise bench of ``signoff run signoff/ribmix.toml``.

.. image:: plots/noise.png

Trim transfer, the IF offset against the signed code with no mismatch, at each corner. From the whole extracted IP, dac bench of ``signoff run signoff/ribmix.toml``.

.. image:: plots/trim.png

IIP3 against LO level at tt and ss. From the whole extracted IP, ``make iip3-lo``, with the iip3 bench's 5 us window, on the build of the clean-clone CI run of commit e31d0cd. The IIP3 moves by less than 0.7 percent from 120 to 400 mV peak of LO: tt 477.6, 477.1, 477.7 and 477.7 mV, ss 532.8, 535.1, 532.7 and 531.6 mV at 120, 200, 300 and 400 mV. The third-order products come from the RF pair and the IF followers, whose currents the quad does not set, so a harder LO does not change them. With the followers at 0.8 mA the IIP3 is about 11 percent below the first cut's at tt (537.9 mV).

.. image:: plots/iip3_lo.png

Conversion gain against RF level at ss_cold, the corner with the least headroom. From the whole extracted IP, ``make compression``, on the build of the clean-clone CI run of commit e31d0cd. The gain falls from 14.957 dB at 10 mV peak to about 13.96 dB at 128 mV peak differential, the input 1 dB compression point, and to 6.931 dB at 400 mV peak. The first cut's 1.75 mA followers compressed at 162 mV. At 0.8 mA each follower's sink runs out first, since a large IF swing into the 500 ohm half of the IF load asks it for more than its bias current on the falling side.

.. image:: plots/compression.png

Conversion gain from 2 to 60 MHz RF, with the LO 10.7 MHz above. From the model with its parameters fitted at tt, ``make datasheet``. The gain lies between 13.935 and 14.038 dB from 2 to 60 MHz, since the IF stays at 10.7 MHz and the load pole near 29 MHz does not act on it. Below 2 MHz the gain window of 10 IF periods holds less than one RF period, so the record starts there.

.. image:: plots/model_gain.png

IIP3 against the level of the two tones. From the model with its parameters fitted at tt, ``make datasheet``. It is 458 to 463 mV peak at tones of 5 to 40 mV peak, 3 to 4 percent below the 477.6 mV that the transistors give at 25 mV tones, and falls to 439 mV at 100 mV and 415 mV at 150 mV tones as the pair law and the followers' cubic bend. Above 150 mV the pair law is clipped at its peak and the IM3 ratio stops tracking a cubic, so the figures at 200 and 300 mV are not an IIP3.

.. image:: plots/model_iip3.png

IF output spectrum with the RF at 19 MHz and 10 mV peak and the LO at 29.7 MHz and 120 mV peak. From the model with its parameters fitted at tt, ``make datasheet``. The largest product away from the IF is the sum product at 48.7 MHz, 5.5 dB below the IF, which the receiver's IF filter after the mixer removes.

.. image:: plots/model_spectrum.png

8 Offset trim
-------------

The trim runs at 27 C with the LO at 29.7 MHz and 120 mV peak and the RF input terminated. Each measurement averages V(IFP) - V(IFN) over 2 LO periods after 0.15 us of a 0.22 us transient (section 11 shows that the codes and offsets match those of 4 periods after 0.2 us). The dac bench, which measures the bit weights, keeps 4 LO periods after 0.2 us. The sign is taken from code 0, and the five magnitude bits are searched from the MSB. A trial bit is kept while the offset keeps its sign, and every trial must move the offset from the kept code by at least 0.5 mV in the direction of its step, or the trim fails. The result is compared with the next code up, except at magnitude 31, and an offset still above half an LSB at full scale ends as out of range. All runs of one sample are made in one ngspice session with the pins stepped by alter, so the mismatch draw is kept, and code 0 is measured again at the end. The trim fails if the two code 0 offsets differ by more than 10 uV. The code found is then held at -20 and 85 C. ``make trim SEED=4`` runs it for 8 samples at tt, ss and ff.

The untrimmed offset was first budgeted at 2.5 mV sigma. The trim runs on the extracted core measured 6.9 mV RMS at tt and 5.5 mV at ss over 8 samples, so the range of 31 LSB (47 mV at tt) covers about 7 sigma, not the 19 sigma of that budget. On the whole extracted IP the untrimmed offset measures 4.42 mV RMS at tt, 3.38 mV at ss and 5.48 mV at ff over 8 samples (section 5), and the range of 31 LSB (46.2 mV at tt, 52.7 mV at ff) covers 10.5 sigma at tt and 9.6 sigma at ff. The yield loss to dies beyond full scale is still far below what 8 samples a corner can show.

9 Layout
--------

Every block is drawn by its own Magic Tcl script in layout/ from the PDK's device generators only, with straps typed as coordinate lists, and layout/ribmix.tcl places the four drawn blocks in the top cell ribmix and wires them. The macro is 470 by 281 um (132,070 um2, figure ribmix.area_um2 of ``signoff run signoff/ribmix_macro.toml``). The floorplan is given in the following table, in the macro's coordinates.

=================  ======================  =================  ============================================================
Block              Lower left (um)         Size (um)          Place
=================  ======================  =================  ============================================================
gilbert_core       211.0, 30.0             252.0 x 183.1      bottom right, its axis at x = 304
if_buffer          229.0, 217.0            150.0 x 52.5       above the core, centred on its axis
lo_buffer          9.0, 76.2               191.0 x 142.0      left, its outputs level with the quad's gates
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
                   (cross-coupled) dummy; stage 2 repeats stage 1 with the same wiring, on 10 um fingers at
                   0.45 um where stage 1 has 30 um (pairs) and 20 um (cascodes) fingers at 0.9 um; the tails
                   and cascodes in rows below with the cascode mirror and the replica at the left end; the loads
                   above the pairs, the long resistors in series segments in a bank at the top left
IF buffer          the followers in one row, dummy A B B A dummy (40-finger halves); the sinks in two rows,
                   A B over B A (39-finger halves), on one shared ring
Bias               the reference diode, a stack of a 50/1 um upper and a 36/1 um lower device, the upper split
                   in halves about the lower, in the middle of one row of its copies; each sink copy two half
                   stacks, one on either side, so every centroid sits on the diode's; replica and DAC diode
                   beside them, dummy at each end; the PMOS mirror in one row, dummy at each end
=================  ==============================================================================================

The top cell routes the LO pair as two parallel Metal3 lines of equal length (63 um), each 1.50 um wide and 2.18 um from its shield, from the LO buffer to the quad gates, with a grounded Metal3 shield on each side. The shields keep the LO away from the RF lines, which arrive on Metal2 and Metal4 from the bottom edge, and from the load nodes above. The load nodes rise to the IF buffer on two Metal4 lines placed symmetrically about the core's axis. A Metal2 trunk in the channel between the left blocks and the core carries VBN to every block, and VBU runs under the core to the trim DAC. VDD is a 6 um Metal5 strap along the top edge, and VSS a 6 um Metal3 strap along the bottom edge with a Metal4 riser in the channel. The nets that the benches probe (tail, drainp, drainn, loadp, loadn, logp, logn, vcm, vbn, vbc and vbu) are labelled in the top cell. tail, drainp and drainn are ports of gilbert_core for that reason, so that the schematic and the extraction give them the same names.

Each drawn block has a configuration of its own that lists it alone with its layout and runs the whole circuit with that block extracted and the others from their schematics, and the macro has one with its layout and its LEF. Their results, from the sign-off runs of the clean-clone CI run of commit e31d0cd, are listed below.

=====================================  ===========  =======  =======  =======  =======  ===================================
Configuration                          Area (um2)   tt (dB)  ss (dB)  ss_cold  ff (dB)  Verdict
=====================================  ===========  =======  =======  =======  =======  ===================================
signoff/gilbert_core.toml              46,196       14.037   11.665   15.018   16.017   SIGNOFF PASS, quad tie fault caught
signoff/lo_buffer.toml                 27,122       14.096   11.716   15.090   16.082   SIGNOFF PASS
signoff/if_buffer.toml                 7,875        14.066   11.691   15.052   16.048   SIGNOFF PASS
signoff/bias.toml                      4,329        14.103   11.724   15.095   16.085   SIGNOFF PASS
signoff/ribmix_macro.toml              132,070      13.987   11.616   14.957   15.963   SIGNOFF PASS, LEF check passed
=====================================  ===========  =======  =======  =======  =======  ===================================

Each gain is the configuration's locked conversion-gain row (10 to 18 dB), and every configuration has zero DRC errors in the PDK's deck and an LVS match.

The project's own rule script (layout/rules.py, run by ``make check`` on build/gds/ribmix.gds) measures LU.b and the wide-metal spacing on the whole macro. Its worst LU.b distance is 10.444 um against 20 um in the CI run of section 11, and the nearest spaces beside wide metal are 0.300, 0.290 and 0.300 um on Metal1, Metal2 and Metal3 against 0.22, 0.24 and 0.24 um.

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

The fitted parameters and the agreement at each corner are listed below, as printed by the model bench and written in its fitted card (ribmix_fit.model in the bench's run folder) in ``signoff run signoff/ribmix.toml`` of the clean-clone CI run of commit e31d0cd. The transistor figures are from the whole extracted IP.

=========================================  =======  =======  =======  =======
Parameter or figure                        tt       ss       ss_cold  ff
=========================================  =======  =======  =======  =======
a1, pair transconductance (mS)             6.071    5.295    6.329    6.803
a3, pair cubic term (A/V^3)                -0.0288  -0.0183  -0.0350  -0.0502
itail, tail current (mA)                   1.197    1.200    1.171    1.196
rd, load resistance a side (kohm)          1.870    1.707    2.037    2.034
cd, load node capacitance a side (pF)      2.979    3.196    3.185    2.764
vs, LO half swing at the quad gates (V)    0.570    0.513    0.623    0.628
vwb, LO buffer limiting width (mV)         7.5      13.4     4.7      4.2
taulo, LO buffer output pole (ns)          0.995    1.057    0.972    0.962
vq, quad switching width (mV)              191      217      181      172
gf, follower gain                          0.854    0.842    0.844    0.863
rof, follower output, differential (ohm)   117.9    137.1    111.2    103.4
g3f, follower cubic term (1/V^2)           -0.0223  -0.0334  -0.0180  -0.0146
vshift, load to output level shift (V)     0.877    0.894    0.905    0.848
rin, RF input, differential (kohm)         10.01    9.11     10.92    10.92
lsb_pos, trim step, positive codes (mV)    1.666    1.479    1.785    1.863
lsb_neg, trim step, negative codes (mV)    1.666    1.479    1.785    1.863
voff, IF offset at code 0 (uV)             -4.7     -2.6     -4.2     -7.0
Conversion gain, model (dB)                14.025   11.549   15.015   16.062
Conversion gain, transistors (dB)          13.989   11.618   14.959   15.964
model.cg_error_db (dB)                     0.036    0.069    0.056    0.098
model.offset_error_mv (mV)                 0.015    0.015    0.023    0.018
=========================================  =======  =======  =======  =======

lsb_pos, lsb_neg and voff are open-circuit values, before the IF load divides them by rof, so they are about 11 percent above the trim steps at the pins. The sign-off run has no mismatch sample at the model bench's corners, so voff is only the few microvolts of the nominal circuit. The model meets model_agreement (at most 0.5 dB) at every corner, with 0.098 dB at its worst (ff), and its IF offset at codes 0, +16 and -16 is within 23 uV of the transistors. cd holds the drawn load capacitors together with the parasitic capacitance that the extraction finds on the load nodes, the quad drains, the followers' gates and the top-level lines to the IF buffer.

The model's IIP3 depends on the LO level only through the quad's switching width, and the transistors' IIP3 is nearly independent of LO level too (section 7). The IIP3 against LO level in section 7 is taken on transistors, not from the model.

11 Sign-off run time
--------------------

CI builds every drawn cell and the model, runs the Tcl tests and the own rule script, and then runs every configuration in signoff/ whole. ``make check`` runs the single mixer's configuration on 4 cores and the pair's on 8 beside it, and the configurations of the six drawn blocks and the two macros one after another on 2 more cores. After the pair's run it prints the phase error's RMS and the worst image rejection of the pair's mismatch samples at each corner (tcl/records.tcl).

The benches' windows are as short as the same records read in both windows allow. The single mixer's gain, mixer, noise and model transients average over 10 IF periods after 0.3 us, and before the whole IP was drawn over 20 IF periods after 0.5 us: on 25 mixer records the gain differed by at most 0.0001 dB (tcl/windows.tcl). Both variants measure IIP3 over 5 us after 0.5 us, in place of 10 us: on the four 10 us records of the single mixer's sign-off run of commit d623b7c the IIP3 differed by at most 0.58 mV (ff, 435.300 against 434.720 mV), and on the pair's tt record by 0.64 and 1.17 mV on the I and Q outputs (486 mV). The pair's quadrature bench reads 10 IF periods with its image tone 2.14 MHz above the image, and its records end at 1.24 us in place of 2.18 us (section 13.3 gives the figures of both windows).

The trim transients of both variants end at 0.22 us and read the offset over 2 LO periods after 0.15 us, in place of 0.34 us and 4 LO periods after 0.2 us. tcl/windows.tcl replays each sample's trim search on the records of a 0.34 us run in both windows. On samples 1 and 2 at tt and ff of the single mixer (``signoff sim signoff/ribmix.toml trim --corner tt,ff --samples 2 --schematic -j 2`` with the 0.34 us transients) every search chose the same code (+3, -5, +2 and -5), and the offsets differed by at most 0.0099 mV. On the same samples of the pair (``signoff sim signoff/ribmix_iq.toml trim_iq --corner tt,ff --samples 2 --schematic -j 2``) both searches chose the same codes in all four samples (I -3, +0, -3, +1 and Q -5, -3, -5, -4 at tt and ff), and the offsets differed by at most 0.0081 mV. The dac benches keep their 0.34 us transients and 4 LO periods after 0.2 us, because their weight error is a difference of a few microvolts between full-scale steps, which settle last.

The single mixer's transients take 0.25 ns steps, in place of 0.1 ns, except the gain bench, whose LO edge is read by linear interpolation between time points and rose by 0.036 ns at tt (2.054 to 2.090 ns) with 0.25 ns steps. On this version the mixer, noise, iip3, dac and trim benches were run again at tt with 0.1 ns steps (``signoff sim signoff/ribmix.toml BENCH --corner tt -j 1``, the trim with ``--samples 2``, in a copy with only the steps changed) and compared with the 0.25 ns figures of the CI run named below. The conversion gain differed by 0.002 dB (13.989 against 13.987 dB), the IIP3 by 0.14 mV (477.50 against 477.64 mV), the noise figure by 0.002 dB (6.211 against 6.213 dB), the trim LSB by 0.0003 mV and the worst bit weight error by 0.0001 LSB. Both trim samples chose the same codes (+4 and -6), and their offsets agreed within 0.027 mV. The mixer bench's LO edge at 29.7 MHz, which no row judges and which section 6 lists at the crossings, rose by 0.033 ns (2.334 to 2.366 ns), as the gain bench's did. The pair's transients took 0.25 ns steps before.

KLU was not adopted. The test that would keep it for a bench, every trim sample at every corner converging under it, was not run, so every bench keeps ngspice's sparse solver.

The cost of each bench is listed in the following table, from tcl/bench_times.tcl on each run's spec folder, in the clean-clone CI run of commit e31d0cd, before the divider, the drivers and the pair's top level were drawn, and in that of commit 21f38a5. A run's time is the time between the first and the last file that it wrote, so the core-seconds are those of one thread, and they include the sharing of the 8 cores by up to 14 runs at once. The earlier columns of commit d623b7c (25,730 core-seconds in all) are in the same script's output of that run.

=============================  ===========  ======================  ==========  ======================
Bench                          Runs         Core-seconds, e31d0cd   Runs        Core-seconds, 21f38a5
=============================  ===========  ======================  ==========  ======================
mixer                          20           781                     20          692
gain                           24           1490                    24          1582
iip3                           4            543                     4           631
noise                          4            329                     4           396
dac                            4            465                     4           568
trim                           24           1064                    24          1252
model                          4            371                     4           380
quadrature (RIBMIX-IQ)         52           5716                    52          6558
iip3_iq                        4            1629                    4           1996
noise_iq                       4            1228                    4           1116
dac_iq                         4            849                     4           862
trim_iq                        24           3634                    24          3322
divider                        8            156                     8           124
model_iq                                                            4           430
core (gilbert_core)            4            107                     4           106
lo_buffer_gain                 4            127                     4           133
if_buffer_gain                 4            98                      4           97
bias_gain                      4            93                      4           75
macro                          4            175                     4           168
lo_divider_iq                                                       4           395
lo_driver_iq                                                        4           405
macro_iq                                                            4           528
All benches                                 18855                               21816
=============================  ===========  ======================  ==========  ======================

The drawn pair added the model bench and the three configurations of the divider, the drivers and the macro, 1758 core-seconds, and its other benches on the extracted macro cost 13,978 core-seconds against 13,212 on the four drawn blocks' extractions. A quadrature run of the pair costs about 126 core-seconds on the macro against 110 before.

The configurations took the times below in the clean-clone CI run of commit 21f38a5, with ../shared beside it and an empty HOME, ``bash .ci/run`` with CI=true, on 8 cores, as .ci/run printed them. The whole run took 2087 s, against 1844 s for commit e31d0cd.

============================  ==========  ===============================================
Configuration                 Time (s)    Checks
============================  ==========  ===============================================
make layout                   53          eight cells drawn, extracted and merged
signoff/ribmix.toml           1546        spec 1391 s, faults 154 s (4 cores)
signoff/ribmix_iq.toml        1958        spec 1861 s, fault 97 s (8 cores)
signoff/gilbert_core.toml     228         (2 cores)
signoff/lo_buffer.toml        78          (2 cores)
signoff/if_buffer.toml        58          (2 cores)
signoff/bias.toml             45          (2 cores)
signoff/ribmix_macro.toml     98          (2 cores)
signoff/lo_divider.toml       209         (2 cores)
signoff/lo_driver.toml        210         (2 cores)
signoff/ribmix_iq_macro.toml  344         LVS fault 167 s (2 cores)
============================  ==========  ===============================================

The benches of all configurations took 21,816 core-seconds. The run misses the 30 minutes that the specification aims at by 287 s. The pair's configuration ends last, 1958 s, while the single mixer's holds 4 of the 8 cores for 1546 s and the eight block and macro configurations run one after another on 2 more for 1270 s. KLU, which the review measured at 1.37 times on a 0.6 us deck, would shorten the pair's and the single mixer's configurations once every trim sample at every corner has been shown to converge under it. The item stands in signoff/pending with the measured time.

12 Stability, start-up and logic
--------------------------------

RIBMIX has no feedback amplifier and no self-biased block. Every bias is mirrored from the IREF pin, and the RF common mode comes from an open-loop replica (a mirrored current through a diode-connected copy of the pair on an rppd to VSS), so there is no loop whose stability or start-up could be in doubt, and no row checks either. The LO buffer's cross-coupled pairs are the only positive feedback, held below the latch point at gm R_L near 0.86 and checked under mismatch (section 6).

RIBMIX-IQ adds one regenerative loop, the divider's ring of two latches, whose start-up from its symmetric operating point is checked at every corner by the divider_startup row (section 13.5).

No logic acts in the IP. The trim code is a set of pins, held static by the chip, so there is no logic bench, reset test or OpenROAD flow, and no planted logic fault.

13 RIBMIX-IQ quadrature pair
----------------------------

RIBMIX-IQ is the quadrature variant of the IP, for receivers that reject the image in their IF section. Two Gilbert cores (I and Q) share the RF pins, and one LO path serves both. The LO pins take twice the LO frequency (37.4 to 81.4 MHz at 120 to 400 mV peak), the LO buffer of the single mixer limits it, and a CML static divider by two (lo_divider) gives the I and Q phases. Each phase is driven to its quad by a lo_driver, a CML stage with a level-shift rppd like the LO buffer's second stage, whose high level is VDD - 0.7 V. The divider's two D-latches track on opposite clock phases, so Q follows I by half a clock period and lags it by 90 degrees of the LO whatever state the ring starts in. The sideband that the receiver keeps therefore does not depend on the divider's start. Each core keeps its own trim DAC, code pins and IF buffer, so each output is trimmed alone.

The divider was chosen over an RC polyphase network because its 90 degrees hold over the 2.2 to 1 LO range and over the rppd and MIM corners. Its phase error is set by the duty cycle of the limited 2 f_LO: 1 percent of duty error is 1.8 degrees. The latches' rppd loads hang straight from VDD, because three devices and the cascoded tail must fit under them at 3.0 V and -20 C. The LO buffer's outputs drive the latches' clock pairs directly, with no level shift. Its high level of VDD - 0.7 V leaves the clock pairs at least 0.52 V of drain-source voltage at every corner and crossing (section 13.5), so the level shift that the plan allowed for was not needed.

The variant is built from the blocks of the single mixer and the new blocks below. Every block is drawn, and the top cell ribmix_iq places them as one macro with its LEF abstract (section 13.9), so every row of the variant simulates the macro's extraction, top-level wiring included.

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
lo_driver     inp inn outp outn vbn vdd vss        0.51 mA   one CML stage, 0.5 mA tail, 1.40 kohm level shift, 1.26 kohm loads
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

Every figure below is from ``signoff run signoff/ribmix_iq.toml`` in the CI run named in section 11, on the whole macro as extracted from its layout, top-level wiring included. The RF is 19 MHz at 10 mV peak, 2 f_LO 59.4 MHz at 120 mV peak, and the image tone 41.47 MHz at 10 mV peak, unless a row names other conditions. Each output drives its own IF load of 1 kohm differential with 2 pF a side.

The rows are listed below at each corner. Rows marked stretch gate nothing, and rows marked own are the project's own.

==============================  =============  ================  ================  ================  ================
Row                             Limit          tt                ss                ss_cold           ff
==============================  =============  ================  ================  ================  ================
function_iq_typical (dB)        at least 30    76.90
function_iq (dB)                at least 30    76.90             81.25             76.74             74.61
image_rejection (dB)            at least 30    76.90 to 91.56    81.25 to 97.64    76.74 to 91.86    74.61 to 85.83
image_rejection_mismatch (dB)   at least 30    45.76 to 57.09    45.42 to 60.16                      45.77 to 56.02
image_rejection_stretch (dB)    at least 40    76.90             81.25             76.74             74.61
conversion_gain_i (dB)          10 to 18       13.82 to 13.88    11.47 to 11.53    14.79 to 14.85    15.75 to 15.85
conversion_gain_q (dB)          10 to 18       13.82 to 13.88    11.47 to 11.53    14.79 to 14.85    15.75 to 15.85
iip3_i (mV peak)                at least 150   484.4             541.8             464.3             442.2
iip3_q (mV peak)                at least 150   485.4             542.9             465.8             443.0
noise_figure_i (dB)             at most 16     6.508             7.548             5.934             5.621
noise_figure_q (dB)             at most 16     6.508             7.548             5.934             5.621
offset_untrimmed_i (mV)         stretch, 3     0.53 to 11.51     0.07 to 9.69                        0.79 to 12.74
offset_untrimmed_q (mV)         stretch, 3     1.03 to 11.19     0.73 to 9.12                        1.46 to 13.35
offset_trimmed_i (mV)           at most 3      0.630             0.583                               0.795
offset_trimmed_q (mV)           at most 3      0.844             0.564                               0.741
offset_held_i (mV)              at most 8      0.753             0.678                               0.868
offset_held_q (mV)              at most 8      0.897             0.630                               0.749
trim_lsb_i (mV)                 at most 2      1.503             1.301             1.629             1.703
trim_lsb_q (mV)                 at most 2      1.503             1.301             1.629             1.704
supply_current (mA)             at most 9      8.545             8.412             8.359             8.693
supply_current_mismatch (mA)    at most 9      8.331 to 8.706
divider_startup (us)            at most 0.2    0.0017            0.0018            0.0016            0.0016
trim_bit_weight_i, own (LSB)    at most 0.5    0.0234            0.0234            0.0271            0.0237
trim_bit_weight_q, own (LSB)    at most 0.5    0.0233            0.0234            0.0271            0.0237
lo_swing_i, own (V pp)          at least 1.0   1.236             1.119             1.349             1.348
lo_swing_q, own (V pp)          at least 1.0   1.236             1.119             1.349             1.348
lo_edge_i, own (ns)             at most 2.5    1.401             1.194             1.578             1.809
lo_edge_q, own (ns)             at most 2.5    1.401             1.193             1.578             1.807
model_agreement (dB)            at most 0.5    0.013             0.023             0.033             0.085
==============================  =============  ================  ================  ================  ================

Blank cells are corners at which the row does not run. The trimmed and held offsets are the worst of 8 samples, and the untrimmed offsets the range of the same samples. supply_current is judged at tt alone, and the table gives the figures that the quadrature bench printed at the other corners; supply_current_mismatch judges every tt sample. The image-rejection ranges run over RF 8, 19 and 30 MHz with 2 f_LO at 120 and 400 mV peak, and the conversion-gain ranges over the same conditions. model_agreement compares each output's conversion gain of the model with the transistors' at the same corner (section 13.10).

13.3 Image rejection
~~~~~~~~~~~~~~~~~~~~

The quadrature bench (bench/quadrature.sp) feeds the wanted tone and a tone at the image frequency plus 2.14 MHz through the same 200 ohm source, so that both fall on bins of one Hann window of 10 IF periods after 0.3 us (10.7 and 12.84 MHz, two bins of that window apart), and the transient stops at 1.24 us. The I and Q phasors of each tone are combined as Y = I + jQ, the combination that a receiver's IF section makes for a high-side LO with Q lagging I, and irr_db is the wanted response over the image response, each referred to its own source (tcl/quadrature.tcl). The phase error is the wanted tone's I phase less its Q phase less 90 degrees.

Until this version the window was 20 IF periods with the image tone 1.07 MHz above the image. The worst tt and ff samples of the mismatch row (sample 8 at both) were run for 2.18 us, once with each image tone, by their CI decks with only the stop time and the image tone changed, and tcl/windows.tcl read each record in both windows. The figures are listed below.

===================  ==================  ==================  ==================  ==================  ==================  ==================
Figure               tt, 20 periods,     tt, 20 periods,     tt, 10 periods,     ff, 20 periods,     ff, 20 periods,     ff, 10 periods,
                     image + 1.07 MHz    image + 2.14 MHz    image + 2.14 MHz    image + 1.07 MHz    image + 2.14 MHz    image + 2.14 MHz
===================  ==================  ==================  ==================  ==================  ==================  ==================
irr_db               42.1325             42.2384             42.2073             42.0305             42.1452             42.1073
phase_error_deg      -0.7515             -0.7474             -0.7503             -0.7674             -0.7645             -0.7657
cg_i_db              13.8581             13.8582             13.8582             15.8025             15.8027             15.8027
cg_q_db              13.8910             13.8911             13.8906             15.8403             15.8402             15.8396
gain_error_db        0.0328              0.0330              0.0324              0.0378              0.0375              0.0369
===================  ==================  ==================  ==================  ==================  ==================  ==================

The short window reads the image rejection 0.075 dB (tt) and 0.077 dB (ff) above the long window of the old tone, and within 0.038 dB of the long window of the same tone. The phase error moves by at most 0.003 degrees, and the gains and the supply current by at most 0.0007 dB and 0.0001 mA. The 10-period figures equal those that the sign-off run prints for the same samples.

Without mismatch the rejection is 74.6 to 97.6 dB at every corner and LO level on the extracted macro. The nominal rejection over the band is listed below, in dB, with 2 f_LO at 120 and 400 mV peak, from the CI run of section 11.

========  ============  ============  ============  ============  ============  ============  ============  ============
RF (MHz)  tt, 120 mV    tt, 400 mV    ss, 120 mV    ss, 400 mV    ss_cold, 120  ss_cold, 400  ff, 120 mV    ff, 400 mV
========  ============  ============  ============  ============  ============  ============  ============  ============
8         91.42         84.40         94.56         90.06         88.79         84.06         85.13         82.64
19        76.90         78.63         81.25         82.68         76.74         77.53         74.61         75.66
30        87.03         91.56         97.64         93.93         82.34         91.86         83.71         85.83
========  ============  ============  ============  ============  ============  ============  ============  ============

Near 80 dB the figure is set by the window and by the macro's own wiring rather than by mismatch: with the divider, drivers and top level from their schematics the nominal tt record at RF 19 MHz read 78.57 dB over 10 IF periods (83.88 dB over 20, in a 2.18 us run), and the extracted macro reads 76.90 dB with a phase error of 0.013 degrees (0.005 to 0.018 degrees over the corners). Every such figure is more than 34 dB above the row's 30 dB and the stretch row's 40 dB.

With mismatch the phase error at the quad gates sets the rejection. The following table gives the 8 samples at each corner of the mismatch row on the extracted macro, from the CI run of section 11, with the phase error's RMS and the worst sample as ``make check`` prints them (tcl/records.tcl).

======  ==================  ========================  ==================  ===================  ==================
Corner  irr_db              phase_error_deg           gain_error_db       Phase error RMS      Worst sample
======  ==================  ========================  ==================  ===================  ==================
tt      45.76 to 57.09      -0.678 to 0.673           -0.048 to 0.030     0.406 degrees        45.76 dB, sample 7
ss      45.42 to 60.16      -0.704 to 0.694           -0.044 to 0.026     0.401 degrees        45.42 dB, sample 7
ff      45.77 to 56.02      -0.608 to 0.674           -0.053 to 0.034     0.404 degrees        45.77 dB, sample 7
======  ==================  ========================  ==================  ===================  ==================

With the divider, the drivers and the top level from their schematics and the four other blocks extracted (clean-clone CI run of commit e31d0cd), the same row read 42.21 to 54.71, 41.97 to 53.20 and 42.11 to 54.09 dB, with a phase error of 0.510, 0.518 and 0.517 degrees RMS. The drawn macro's own error is 0.005 to 0.018 degrees without mismatch, far less than the 0.10 to 0.12 degrees by which the RMS fell. The fall is read as a different draw of mismatch, because ngspice draws each sample's device mismatch from one seeded sequence in the order of the netlist, and the flat extraction orders the devices otherwise than the block extractions did. No run has tested that reading, and the 8-sample RMS of either draw lies within the spread of an 8-sample estimate (a standard error near 0.11 degrees, sigma over the square root of 16, at 0.45 degrees RMS). Before the LO buffer change below, the same row read 34.91 to 45.83, 37.65 to 53.66 and 32.96 to 44.77 dB at tt, ss and ff, with a phase error of -1.90 to 1.29, -1.33 to 1.00 and -2.47 to 1.60 degrees (clean-clone CI run of commit d623b7c), and the worst sample at ff left 2.96 dB on the 30 dB row.

The phase error comes almost wholly from the duty cycle of the limited 2 f_LO: 1 percent of duty error is 1.8 degrees, and the divider and drivers add about 0.1 degree. With both LO buffer stages at L = 0.45 um the buffer's input offset was 4.1 mV RMS over the 8 tt samples, because the kit draws each instance's L with a fixed 3 nm sigma, which at 0.45 um moves a device's Vgs by about 1.5 mV whatever its area. Stage 1 now runs at L = 0.9 um with W doubled (pair 600/0.9 um, cascodes 920/0.9 um, cross-coupled pair 40/0.9 um on an 8-unit tail) and 1.4 kohm loads, which give back the gain that the longer channel took. Stage 2 keeps 0.45 um: at 0.9 um it slowed the single mixer's LO edge at ss to 3.50 ns on the extracted macro, against the 2.5 ns of its row. No offset-cancelling loop is used (design review, section 9). The aim of 0.5 degrees RMS was missed by 0.010 to 0.018 degrees over the 8 samples of the earlier draw after three attempts, which the design failure note "LO buffer channel length against the LO edge" records with their figures. The 8 samples of the drawn macro (0.401 to 0.406 degrees) and the 32-sample records below (0.428 and 0.462 degrees) meet it.

``make contribution`` runs the LO path alone from its schematics (LO buffer, divider and both drivers, each driver loaded by its core's RF pair, quad and loads) with mismatch on one device group at a time and mm_ok=0 on every other device, 8 seeds, 2 f_LO 59.4 MHz at 120 mV peak, and reads the phase error of the LO fundamental between the I and Q quad gates. The RMS over the seeds, in degrees, is given below before the change (both stages at 0.45 um) and after it. The group "all" has mismatch on every device of the run, drawn apart from the single groups, so it does not equal their root sum of squares (0.432 at tt and 0.440 at ff after the change).

======================================  ============  ============  ============  ============
Group                                   Before, tt    Before, ff    After, tt     After, ff
======================================  ============  ============  ============  ============
Stage-1 input pair                      1.113         1.314         0.205         0.217
Stage-1 cross-coupled pair              0.233         0.227         0.040         0.029
Stage-1 loads                           0.213         0.192         0.189         0.175
Stage 2                                 0.321         0.306         0.313         0.319
Divider                                 0.097         0.080         0.090         0.078
Drivers                                 0.020         0.066         0.027         0.085
LO buffer bias and replica, bias block  0.000         0.002         0.000         0.001
All                                     2.092         2.460         0.602         0.639
======================================  ============  ============  ============  ============

The after columns are from ``make contribution CONTRIBUTION_JOBS=4`` on this version, and the before columns from the same target on the design with both stages at 0.45 um. What remains is shared by stage 2, the stage-1 pair and the stage-1 loads, rppd of 2 um width that a longer channel does not help.

``make iq-mc`` runs the quadrature bench with 32 mismatch samples at tt and at ff, outside CI, and tcl/records.tcl writes build/records/quadrature_mc.csv. The records before and after the change are listed below.

==================================  ===================  ===================  ===================  ===================
Figure                              Before, tt           Before, ff           After, tt            After, ff
==================================  ===================  ===================  ===================  ===================
Samples with a figure               31 of 32             31 of 32             32 of 32             32 of 32
Phase error RMS (degrees)           1.725                2.086                0.428                0.462
Worst image rejection (dB)          30.04 (sample 28)    28.09 (sample 28)    41.30 (sample 23)    40.27 (sample 23)
Samples below 40 dB                 16                   17                   0                    0
Samples below 30 dB                 0                    4                    0                    0
==================================  ===================  ===================  ===================  ===================

The before record was made by the command of ``make iq-mc`` with the design and the 20-period bench of commit 69400fd, and its CSV was not kept. Its tt sample 14 and ff sample 12 gave no figure: their operating point stopped with "timestep too small". The after record is from ``signoff sim signoff/ribmix_iq.toml quadrature --corner tt,ff --samples 32 --at rf_mhz=19 --at lo_amp=0.12 -j 7 --out build/records/quadrature_mc`` and ``tclsh tcl/records.tcl quadrature build/records/quadrature_mc build/records/quadrature_mc.csv``, the commands of ``make iq-mc`` with 7 cores. Every sample of the after record gave a figure. Over 32 samples the phase error is 0.428 and 0.462 degrees RMS at tt and ff, inside the aim of 0.5 degrees. The 32 tt samples draw 8.407 to 8.739 mA. Both records were made before the divider, the drivers and the top level were drawn, and no 32-sample record has been run on the extracted macro.

13.4 Supply current
~~~~~~~~~~~~~~~~~~~

In the CI run of section 11 the extracted macro draws 8.545 mA at tt against the specification's 9 mA, and 8.36 to 8.69 mA at the other corners. Each LO driver runs on a 0.5 mA tail (50 units), with its level shift and loads rescaled to keep the quad's high level at VDD - 0.7 V and its swing, and the divider at 0.57 mA. Under mismatch one reference diode sets every tail, so its threshold moves the whole supply current together. The diode is a stack of a 50/1 um and a 36/1 um device, four times its former 20/1 um gate area, and each copy two half stacks about it. The own row supply_current_mismatch judges the supply current of every tt sample of the quadrature bench against 9 mA. In the same run the 8 tt samples draw 8.331 to 8.706 mA, against 8.407 to 8.633 mA in the draw of the clean-clone CI run of commit e31d0cd, and 8.61 to 9.06 mA with the former diode and 0.6 mA drivers (clean-clone CI run of commit d623b7c).

13.5 Divider and drivers
~~~~~~~~~~~~~~~~~~~~~~~~

The divider bench (bench/divider.sp) starts from the operating point, with the clock pairs balanced and the ring in its symmetric state, and prints start_us, the later of the I and Q gate signals to reach 90 percent of their final swing in every half cycle from then on. A seeded trrandom current of 0.23 uA RMS, held for 1 ns, across each latch's outputs stands in for the device noise that starts a real divider: that is 10.2 pA/rtHz, against the latch's own noise current of 9.63 pA/rtHz at tt from .noise at the operating point, which the bench prints (9.54 pA/rtHz at tt and 8.08 to 12.45 pA/rtHz over the corners on the extracted macro in the CI run of section 11, and 8.15 to 12.03 pA/rtHz over the crossings, section 13.8). The divider reaches full swing within 1.6 to 1.8 ns at 2 f_LO of 37.4 and 81.4 MHz at every corner and crossing, well inside the 0.2 us row and before any measurement window opens. With the source set to zero, one run at ss_cold_3v6 and 37.4 MHz also started, at 1.7 ns, so the start does not hang on the source's size in that run. The source repeats across runs, and within a session only after reset (design failure note "Seeded start-up source not repeating within a session").

The smallest drain-source voltage of the master latch's clock pair once the ring runs was 0.524 V (ss), 0.573 V (tt), 0.611 V (ss_cold) and 0.624 V (ff) at 81.4 MHz with the divider simulated from its schematic (clean-clone CI run of commit e31d0cd), and 0.524 V at its least over the crossings (ff_hot_3v0), so the LO buffer's output drives the clock pairs with no level shift. The divider bench no longer prints it, because the latch's inner nets are not nets of the macro's top cell, and the flat extraction names them otherwise than the schematic. The drivers, at 0.5 mA each, swing 1.119 to 1.349 V pp at the quad gates of the extracted macro with edges of 1.19 to 1.81 ns at 40.7 MHz, against 1.128 to 1.361 V pp and 1.08 to 1.61 ns with the drivers and top level from their schematics (clean-clone CI run of commit e31d0cd).

Every bench of the variant but the divider's starts its operating point from a latched ring (bench/nodeset_iq.spice), solves it at trim code 0 with the trim pins stepping to their code at 1 ns (bench/sources_iq.spice), and runs with a 10 Gohm shunt on every node, since the operating point failed to converge at ff without these (design failure note "Operating point stalled at the divider's symmetric state"). The trim session also sets gmin to 0.1 nS after each reset, since the operating point of ff sample 8 failed without it (design failure note "Pair's trim operating point failing at ff"). In the CI run of section 11 signoff noted no operating point that needed ngspice's transient fallback, where the clean-clone CI run of commit e31d0cd noted three at ff.

13.6 Noise figure estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise figures are estimates with the divider replaced. bench/noise_iq.tcl samples 64 I and 64 Q gate levels over one LO period of its own transient on the extracted macro, and holds each pair of levels through a bench-only netlist (bench/ribmix_iq_held.spice) in which two copies of the LO path, each an LO buffer and a driver with its own held pins, stand in for the divider. A flat extraction has no divider to replace, so this held session runs on the blocks' schematics (signoff/pending, item noise_iq_held_view). Each level is mapped to a pin level through a DC sweep of its path, .noise runs at 10.7 MHz for each output in each state, and the densities are referred to the input by each output's conversion gain from the same transient. Each output's estimate is 6.508 dB at tt, about 0.3 dB above the single mixer's 6.213 dB, since the second core's 5 kohm bias resistors also load the shared RF pins. With the held session on the blocks' extractions and the transient on the four drawn blocks (clean-clone CI run of commit e31d0cd) it was 6.371, 7.455, 5.754 and 5.514 dB at tt, ss, ss_cold and ff, against 6.508, 7.548, 5.934 and 5.621 dB now. The held levels reproduce the sampled ones within 0.05 to 5.3 mV (hold_error, largest at ff, where the schematic paths' transfers differ most from the macro's), the sampled levels lie at most 0.25 percent beyond the DC transfer, and the source's share of the output noise is 1.236 to 1.271.

13.7 Trim
~~~~~~~~~

The trim of both outputs runs as the single mixer's does (section 8), in one ngspice session a sample, with both searches in lock step: every transient sets the I and the Q code and reads both offsets, since each output's offset depends on its own code alone. Each sample takes 10 transients, 8 for the search and 2 for the codes held at -20 and 85 C. The two code-0 reads of each output agree exactly (repeat_i_uv and repeat_q_uv 0 in all 24 samples), because each run starts from the parsed circuit with the same seed. The code's step 1 ns into each transient leaves about 21 uV (0.014 LSB) of settling in the dac bench's window after 0.2 us at tt, which shows in trim_bit_weight as 0.023 to 0.027 LSB against the single mixer's 0.010 to 0.014. The untrimmed offsets, a stretch row, reach 12.74 mV (I) and 13.35 mV (Q) at ff, and the trimmed ones at most 0.844 mV (CI run of section 11).

13.8 Corner crossings and run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs the quadrature bench at RF 19 MHz and 2 f_LO 59.4 MHz at 120 mV peak, and the divider bench at 37.4 and 81.4 MHz, at the four crossings of section 6. The figures below are from ``signoff sim corners/crossings_iq.toml quadrature`` and ``divider``, the commands of ``make crossings`` run with ``-j 4``, on the extracted macro of commit 9af82ae, whose extraction equals that of the CI run named in section 11. Every row that these benches check is met at each crossing, so no crossing is kept as a row.

========================  =============  =============  ==============  ===============
Figure                    ss_cold_3v6    ff_hot_3v0     ss_hot_res_wcs  ff_cold_res_bcs
========================  =============  =============  ==============  ===============
irr_db                    77.31          76.00          76.35           78.49
phase_error_deg           0.0114         0.0148         0.0151          0.0096
cg_i_db, cg_q_db          15.06          12.18          13.09           14.17
idd_ma                    8.57           8.51           8.35            8.77
Gate swing (V pp)         1.376          1.105          1.337           1.140
Gate edge (ns)            1.45           1.45           1.77            1.18
start_us, 37.4 MHz        0.0016         0.0018         0.0018          0.0016
start_us, 81.4 MHz        0.0016         0.0018         0.0018          0.0016
========================  =============  =============  ==============  ===============

Against the same benches with the divider, the drivers and the top level from their schematics (this section's table for commit e31d0cd, from the same commands), the drawn macro lowers the nominal image rejection by 2 to 6 dB, to a phase error of 0.010 to 0.015 degrees from the top-level wiring, and slows the gate edge by 0.1 to 0.2 ns. The latch noise current of the divider bench reads 8.15 to 12.03 pA/rtHz over the crossings.

The variant's configuration took 1958 s of the CI run named in section 11, whose bench costs section 11 lists. A quadrature run costs about 126 core-seconds and a trim sample about 138, so the 52 quadrature runs and 24 trim samples are 69 percent of the variant's 14,408 core-seconds.

13.9 Layout
~~~~~~~~~~~

RIBMIX-IQ is drawn as one macro, the top cell ribmix_iq of layout/ribmix_iq.tcl, which places every block from its own script and wires them with straps typed as coordinates. The macro is 730 by 566 um (413,180 um2, figure ribmix_iq.area_um2 of ``signoff run signoff/ribmix_iq_macro.toml``). The I mixer (core and IF buffer) stands above a horizontal LO axis at y = 283 um and the Q mixer below it as its mirror image, and the LO buffer, the divider and the bias stand on the axis at the left. The floorplan is given in the following table, in the macro's coordinates.

=================  ======================  =================  ==============================================================
Block              Lower left (um)         Size (um)          Place
=================  ======================  =================  ==============================================================
lo_buffer          9.0, 231.3              191.0 x 142.0      on the axis at the left edge, outputs level with the clock pins
lo_divider         204.0, 238.9            81.0 x 88.2        on the axis, master above and slave below
bias               372.0, 253.8            74.0 x 58.5        on the axis, outputs facing the channel
lo_driver (I)      372.0, 377.4            83.0 x 55.3        above the axis, outputs level with the I quad's LO lines
lo_driver (Q)      372.0, 133.3            83.0 x 55.3        mirror image of the I driver below the axis
gilbert_core (I)   467.0, 315.0            252.3 x 183.1      above the axis, beside the channel
gilbert_core (Q)   467.0, 67.9             252.3 x 183.1      mirror image of the I core
if_buffer (I)      485.0, 502.0            150.0 x 52.5       above the I core
if_buffer (Q)      485.0, 11.5             150.0 x 52.5       below the Q core
=================  ======================  =================  ==============================================================

The two new blocks are matched as listed below. The blocks of the single mixer keep the matching of section 9.

=================  ==============================================================================================
Block              Placement
=================  ==============================================================================================
lo_divider         the master latch above the cell's centre line and the slave below it as its mirror image; in
                   each latch one row of three A B B A groups (clock, tracking and hold pairs) in two-finger
                   halves with a dummy at each end, the tail and its cascode in one row with end dummies, the two
                   loads side by side; Xrcas as seven 48.57 um segments between the two tail rows, Xmcastop and
                   Xmcasbot in the slave's tail row and dummies in their place in the master's; the outputs cross
                   to the other latch on four Metal3 lines, which cannot be an exact mirror, since the ring's
                   inversion returns the slave's outputs to the master crossed
lo_driver          tail row dummy, Xmcasbot, Xmtail (50 fingers), dummy; above it dummy, Xmcastop, Xmcas (50
                   fingers), then the input pair dummy A B B A dummy in 5-finger halves next to the outputs; the
                   loads above the pair as A B S B A, each load two 1 um halves; Xrcas a bank of 19 segments of
                   17.9 um above the cascode
=================  ==============================================================================================

The I and Q halves are one procedure of the script, applied twice through a mirror transform about the axis, so every strap of the Q half is the mirror image of the I half's. Each driver's outputs reach its quad's gates on two Metal3 lines, 1.50 um wide and 63 um long, between grounded Metal3 shields 2.18 um away, as in the single mixer, and the divider's outputs reach each driver's inputs on routes of the same shape. The RF pins stand on the right edge on the axis, rfp on Metal4 and rfn on Metal5 over the Metal3 VSS strap of the axis, and rise on two Metal4 risers in the channel to both cores, equal by the mirror. Each core's trim codes leave on Metal4 to the right edge, each turning below the ones to its right, so none crosses another. VDD is a 6 um Metal5 strap along the top and the bottom edge, joined by a Metal5 strap along the left edge, and VSS a 6 um Metal3 strap along the axis with a Metal4 riser in the channel that also grounds the LO shields and the IF buffers. IREF reaches the bias on Metal5 over the LO path, and Metal2 trunks in the channel carry VBN, VCM, VBC and VBU across the axis to both halves. The nets that the benches probe (clkp, clkn, divip, divin, divqp, divqn, logip, login, logqp, logqn, loadip, loadin, loadqp, loadqn, taili, tailq, drainip, drainin, drainqp, drainqn, vcm, vbn, vbc and vbu) are labelled in the top cell with the schematic's names.

The LEF abstract build/lef/ribmix_iq.lef is written in the drawing session by ``make layout``, with every port on its metal at the cell's edge and the rest of the metal as obstruction. The pins of the macro are listed below, in the macro's coordinates.

==============  ======  ===========  ==================================================
Pin             Layer   Edge         Place (um)
==============  ======  ===========  ==================================================
VDD             Metal5  top          strap y 560.0 to 566.0 (also along the bottom edge)
VSS             Metal3  right        y 280.0 to 286.0
IREF            Metal4  left         y 290.35 to 291.95
RFP             Metal4  right        y 283.75 to 285.25
RFN             Metal5  right        y 280.75 to 282.25
LOP, LON        Metal3  left         y 275.15 to 276.65 and 273.15 to 274.65
IFIP, IFIN      Metal3  right, left  y 530.40 to 531.90 and 528.20 to 529.70
IFQP, IFQN      Metal3  right, left  y 34.10 to 35.60 and 36.30 to 37.80
TRIMI0..TRIMI5  Metal4  right        1.5 um each, TRIMI0 at y 301.5, then 2.5 um lower each
TRIMQ0..TRIMQ5  Metal4  right        1.5 um each, TRIMQ0 at y 263.0, then 2.5 um higher each
==============  ======  ===========  ==================================================

Each new block has a configuration that lists it alone with its layout and runs the quadrature bench with that block extracted and the others from their schematics, and the macro has one with its layout and its LEF. Their results, from the sign-off runs of the CI run named in section 11, are listed below. Each row is the configuration's locked image-rejection row (at least 30 dB) at 19 MHz RF and 2 f_LO at 120 mV peak.

=====================================  ===========  =======  =======  =======  =======  ===============================================
Configuration                          Area (um2)   tt (dB)  ss (dB)  ss_cold  ff (dB)  Verdict
=====================================  ===========  =======  =======  =======  =======  ===============================================
signoff/lo_divider.toml                7,144        85.01    86.45    83.48    82.61    SIGNOFF PASS
signoff/lo_driver.toml                 4,590        86.97    92.54    86.94    86.86    SIGNOFF PASS
signoff/ribmix_iq_macro.toml           413,180      76.90    81.25    76.74    74.61    SIGNOFF PASS, LEF check passed, LVS fault caught
=====================================  ===========  =======  =======  =======  =======  ===============================================

Every configuration has zero DRC errors in the PDK's deck and an LVS match. The planted fault of the macro, the Q driver's LO lines crossed in the top cell's wiring with a Metal4 and a Metal2 jumper, fails the macro's LVS in the fault run of signoff/ribmix_iq_macro.toml. The own rule script runs on build/gds/ribmix_iq.gds as well: its worst LU.b distance is 10.444 um against 20 um, and the nearest spaces beside wide metal are 0.300, 0.290 and 0.290 um on Metal1, Metal2 and Metal3 against 0.22, 0.24 and 0.24 um, in the CI run of section 11.

.. image:: plots/layout_iq.png

The layout picture is rendered from build/gds/ribmix_iq.gds by layout/render.py (``make png``).

13.10 Model
~~~~~~~~~~~

model/ribmix_iq.va is a behavioural model of the pair, compiled by OpenVAF (``make model``) and run in ngspice through OSDI. Its module ribmix_iq_model has the pair's pins in the pair's order (vdd, vss, iref, rfp, rfn, lop, lon, ifip, ifin, ifqp, ifqn, trimi0..trimi5, trimq0..trimq5), so that it can stand in for RIBMIX-IQ in a chip-level simulation. Each output path is the single mixer's model (section 10) with its own fitted parameters, suffixed _i and _q, and the pair law and the trim code are shared Verilog-A functions of both models (model/ribmix_functions.vams).

OpenVAF compiles continuous-time models only, so the divider is two behavioural latches. With clock k = tanh(V(lop, lon)/vwb), the master follows m + taul dm/dt = (1 + k)/2 tanh(-gl s) + (1 - k)/2 tanh(gl m) + start and the slave s + taul ds/dt = (1 - k)/2 tanh(gl m) + (1 + k)/2 tanh(gl s), which divides by two with no events. Q is taken from the slave and lags I by 90 degrees by this topology. The all-zero state solves the two latches exactly, and no bench source reaches an internal node, so the model carries its own start, a fixed offset of 1e-6 in the master's equation. Each driver is a first-order pole on the latch output, and each quad a tanh of the driver's output. The parameters phase_error (degrees of extra lag of Q) and gain_error (dB of Q over I) rotate and scale the Q quad's switching function, which moves the phase of its fundamental by exactly phase_error, so a user can give the model a die's image rejection.

The model_iq bench (bench/model_iq.tcl) fits each output at its corner from runs of the whole extracted macro. The RF sweep and the AC runs hold the LO pins at DC, with 20 uA in the divider's start sources so that the ring holds a latched state (design failure note "Pair's divider in its symmetric state during the model fit"). Five transients at trim codes (0, 0), (+31, -16), (-31, +16), (+16, -31) and (-16, +31) fit each output's offset and LSBs, and a quadrature run gives the gate swing, the driver pole and the transistors' image rejection, phase and gain errors. The quad's switching width is not fitted, because a static divider cannot sweep the quad gates, and keeps 0.2 V (at tt a width of 0.1 or 0.3 V moves the gain by +0.04 or -0.25 dB). The LO buffer's limiting width keeps the single mixer's value at tt (7.4 mV), since it shapes only the clock edge that I and Q share. The bench then runs the model with the fitted phase and gain errors and prints the following, from the CI run named in section 11.

==================================  ===============  ===============  ===============  ===============
Figure                              tt               ss               ss_cold          ff
==================================  ===============  ===============  ===============  ===============
cg_i_db, model / transistors       13.864 / 13.852  11.481 / 11.503  14.850 / 14.817  15.882 / 15.800
cg_q_db, model / transistors       13.865 / 13.852  11.481 / 11.503  14.850 / 14.817  15.884 / 15.799
cg_error_db (model_agreement)      0.013            0.023            0.033            0.085
irr_db, model / transistors        79.69 / 76.90    84.72 / 81.25    80.26 / 76.74    76.00 / 74.61
phase_error_deg, fit / transistors 0.0028 / 0.0126  0.0141 / 0.0055  0.0119 / 0.0111  0.0270 / 0.0183
q_lag_model_deg                    90.010           89.991           89.999           89.991
start_phase_deg                    0.0000002        0.0000021        0.00048          0.00019
==================================  ===============  ===============  ===============  ===============

cg_error_db is the larger of the I and Q conversion-gain errors, which the row model_agreement holds to 0.5 dB. The image rejection of the nominal macro lies near the bench's numerical floor (75 to 80 dB), where the model and the transistors agree to within a few dB only. With mismatch, at tt samples 1 and 2 on the schematics, the model read 44.92 and 50.63 dB against the transistors' 44.97 and 50.77 dB (``signoff sim signoff/ribmix_iq.toml model_iq --corner tt --samples 2 -j 2 --schematic``). start_phase_deg is the change of the model's I/Q phase when its start is made ten times larger, and q_lag_model_deg its lag of Q behind I. The Tcl tests (tests/test_model_iq.tcl, run by ``make test``) show that Q lags I, that the phase and gain error parameters read back with their signs, that two runs give the same phase, that a tenfold start moves the phase by less than 0.01 degrees, and that each output's trim code moves its own offset the way the transistors' does (tests/cases/trim_iq_offsets.csv, from the bench's trim runs on the schematic at tt) and leaves the other output's alone.

14 Not met and not built
------------------------

signoff/pending, the list of figures not yet met and parts not yet built, holds four items. CI took 2087 s against the 30 minutes that the specification aims at (section 11). The pair's noise estimate takes its gains and gate levels from the extracted macro but holds its LO paths on the blocks' schematics, since a flat extraction has no divider to replace (section 13.6). The LO buffer's schematic lists its three long resistors as one device each and its loads at 2 um, where the layout draws series segments and 1 um halves, so the schematic view leaves out the extra contact heads (under 0.6 percent on each resistor), while every sign-off run simulates the extraction. Both Verilog-A models fit the core's gain with the quad held fully on and then multiply it by the quad's switching factor, which counts that factor twice (about 0.03 dB at tt), and the pair's model keeps a fixed quad switching width of 0.2 V (section 13.10). Every binding row of the specification and every own row of both variants is met at every corner, each variant on its whole extracted macro. In the CI run of section 11 all ten configurations in signoff/ end SIGNOFF PASS, and every planted fault fails. ``signoff run signoff/ribmix_iq.toml --release -j 8``, which allows nothing open, also ended SIGNOFF PASS on commit c1c564e, whose circuits and benches equal those of that run.

The following are not met or not done, and none of them gates the sign-off.

- offset_untrimmed, a stretch row, is not met at tt, ss or ff: the worst of 8 mismatch samples is 8.52, 6.83 and 10.11 mV against 3 mV. The offset comes from the mismatch of the loads and the quad, and the trim DAC is there to cancel it. The trimmed and held offsets meet their rows.
- The noise figure is an estimate from .noise over 64 quad-gate states sampled from one LO period, since ngspice has no periodic noise analysis and its devices are silent in transient. No periodic noise simulation has been run.
- The noise estimate of the per-finger extraction is 0.66 dB lower than that of the merged netlist, which the sign-off uses, because the PDK's model gives one instance of ng fingers more gate resistance noise than ng single fingers (design failure note "Extracted core simulated finger by finger"). Which of the two the silicon has was not measured.
- RIBMIX-IQ's untrimmed offsets, stretch rows, are not met at tt, ss or ff either (worst 11.51, 9.69 and 12.74 mV on I and 11.19, 9.12 and 13.35 mV on Q). Its noise figures are estimates with the divider replaced by two held LO paths (section 13.6).
- RIBMIX-IQ's image rejection under mismatch is 45.42 dB in the worst of the 8 samples at tt, ss and ff on the extracted macro, and 40.27 dB in the worst of 32 samples at ff on the earlier version with the divider, drivers and top level from their schematics (section 13.3). No 32-sample record has been run on the extracted macro, and none at ss.
- The 8-sample phase error of the pair fell from 0.510 to 0.518 degrees RMS to 0.401 to 0.406 when the macro was drawn, more than the layout's own 0.005 to 0.018 degrees. The change is read as a different draw of mismatch from the flat extraction's device order, and no run has tested that reading (section 13.3).
- The clock pairs' drain-source voltage of the divider is no longer printed, because the latch's inner nets are not nets of the macro (section 13.5).
- KLU is not used. Its test, every trim sample of both variants at every corner converging under it, was not run (section 11).
- No absolute maximum ratings beyond the operating conditions of section 4 have been simulated.
- The LEF of each drawn block is written but is not checked, because the blocks are delivered only inside the two macros, whose LEFs are checked.
- The models' gains and widths are fitted at a 20 uA reference and do not follow IREF.
