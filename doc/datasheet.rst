RIBMIX datasheet
================

1 Description
-------------

RIBMIX is a double-balanced Gilbert-cell downconversion mixer for 8 to 30 MHz RF and a 10.7 MHz IF, built on the sg13_hv MOS devices, rppd resistors and cap_cmim capacitors of IHP SG13G2. An NMOS differential pair on a cascoded tail drives a quad of four NMOS switches, whose rppd loads are rolled off by cap_cmim capacitors near 30 MHz. A two-stage CML limiter turns a 120 to 400 mV peak LO sine into a square wave at the quad gates, with its high level at VDD - 0.7 V. Differential source followers of 0.8 mA each drive the DC-coupled IF amplifier, whose input is 1 kohm differential with 2 pF on each side. A 6-bit sign-magnitude current DAC sinks a trimmed current from one load or the other to cancel the IF output offset. Its unit current is mirrored from the same IREF tree as the RF tail and flows in the same loads, so a code found at 27 C keeps its correction over temperature and supply.

The whole IP is drawn from the PDK's generators as one macro, ribmix, of 470 by 281 um, and is delivered with its GDS and LEF abstract. Every row in this datasheet is taken on the macro's extracted netlist, top-level wiring included, unless the row names another view.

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

Every figure in this section is from ``signoff run signoff/ribmix.toml``, with the Gilbert core as extracted from its layout and the LO buffer, IF buffer and bias from their schematics, unless its row says otherwise. The RF source is 200 ohm differential, the LO source 100 ohm differential, and the IF output drives 1 kohm differential with 2 pF on each side. Unless a row names other conditions, the RF is 19 MHz at 10 mV peak differential and the LO 29.7 MHz at 120 mV peak differential. Rows marked stretch are the specification's stretch rows, printed by the sign-off run and gating nothing. Rows marked own are the project's own rows, added to the specification's.

=============================  =============  ======================  ======================  ======================  ======================  ==============================
Row                            Limit          tt                      ss                      ss_cold                 ff                      Conditions
=============================  =============  ======================  ======================  ======================  ======================  ==============================
function_typical (dB)          10 to 18       14.262                                                                                          conversion gain at tt alone
function (dB)                  10 to 18       14.262                  11.965                  15.165                  16.183                  conversion gain
conversion_gain (dB)           10 to 18       14.220 to 14.337        11.915 to 12.072        15.131 to 15.222        16.142 to 16.246        RF 8, 19 and 30 MHz, LO 120 and 400 mV peak
iip3 (mV peak)                 at least 150   537.9                   616.8                   506.8                   478.0                   two tones of 25 mV peak
iip3_stretch (mV peak)         at least 300   537.9                   616.8                   506.8                   478.0                   stretch, met
noise_figure (dB)              at most 16     6.365                   7.423                   5.758                   5.504                   estimate from .noise, see below
noise_figure_stretch (dB)      at most 12     6.365                   7.423                   5.758                   5.504                   stretch, met
offset_untrimmed (mV)          at most 3      1.65 to 12.53           1.64 to 9.75                                    1.12 to 15.21           stretch, not met; 8 samples, 27 C
offset_trimmed (mV)            at most 3      0.715                   0.590                                           0.778                   worst of 8 samples, 27 C
offset_held (mV)               at most 8      0.852                   0.885                                           0.987                   worst of 8 samples, code held at -20 and 85 C
trim_lsb (mV)                  at most 2      1.524                   1.316                   1.649                   1.743                   IF offset step of one code
supply_current (mA)            at most 9      6.060                   5.968                   5.844                   6.183                   the row judges tt alone
model_agreement (dB)           at most 0.5    0.026                   0.059                   0.057                   0.098                   model against transistors
trim_bit_weight (LSB)          at most 0.5    0.0097                  0.0111                  0.0131                  0.0095                  own; worst bit
lo_swing (V pp)                at least 1.0   1.158                   1.051                   1.257                   1.266                   own; LO 40.7 MHz at 120 mV peak
lo_edge (ns)                   at most 2.5    2.046                   2.405                   1.939                   1.906                   own; LO 40.7 MHz at 120 mV peak
lo_buffer_mismatch_gain (dB)   10 to 18                                                       15.160 to 15.365        16.172 to 16.405        own; 8 mismatch samples
lo_buffer_mismatch_swing (V)   at least 1.0                                                   1.251 to 1.299          1.260 to 1.310          own; 8 mismatch samples, V pp
=============================  =============  ======================  ======================  ======================  ======================  ==============================

Blank cells are corners at which the row does not run: the specification runs the trim rows at tt, ss and ff, and the project runs the LO buffer's mismatch rows at ff and ss_cold. supply_current, function_typical and every other row print their figures at the corners of their bench, and the table gives the printed figures.

Over the four corners the conversion gain is 11.92 dB at its least (ss, RF 8 MHz) and 16.25 dB at its most (ff). The IIP3 is 478.0 mV peak at its least (ff), and the noise figure estimate 7.423 dB at its most (ss).

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench freezes the LO at 32 DC phases over one period, averages the output noise density at 10.7 MHz over them, and refers it to the input by the conversion gain of a transient run at the same corner. The two RF source resistors are offset by dtemp to 290 K, so that the estimate divides by the source noise that the definition of the noise factor names. The specification asks for the estimate on the schematic at every corner. With the schematic core, ``signoff sim signoff/ribmix.toml noise --corner tt,ss,ss_cold,ff --schematic --out build/records/noise_schematic`` gives 6.359, 7.416, 5.751 and 5.497 dB at tt, ss, ss_cold and ff, within 0.01 dB of the extracted core. Its IF pole is 34.23, 34.52, 28.99 and 34.40 MHz, about 2 MHz above the extracted core's, since the extraction adds the wiring capacitance of the load nodes.

The untrimmed offset meets the stretch limit of 3 mV in none of the three corners' worst samples: the offset of the loads and the quad under mismatch reaches 15.21 mV at ff. The trim DAC exists to cancel it, and the trimmed and held offsets meet their rows with margin.

The benches print further figures that no row judges. They are the following.

======================================  =====  =====  =======  =====
Figure                                  tt     ss     ss_cold  ff
======================================  =====  =====  =======  =====
Smallest pair drain-source voltage (V)  0.937  0.747  0.510    1.129
Smallest quad drain-source voltage (V)  0.558  0.628  0.570    0.479
IF output common mode (V)               1.210  0.971  0.826    1.454
RF input common mode (V)                1.328  1.330  1.457    1.324
IF pole of the loads (MHz)              32.02  32.44  27.25    32.00
======================================  =====  =====  =======  =====

The IF pole is from the noise bench, which measures the differential response of the load nodes.

6 Corner crossings
------------------

The four sign-off corners pair slow devices with a low supply and fast devices with a high one. ``make crossings`` runs the shortest bench of each block (the mixer bench for the signal path and the LO buffer, the dac bench for the trim DAC) once at each of the four crossings of the ranges below, with 8 fixed-seed mismatch samples beside the nominal run, on the whole extracted IP. Every figure is printed by ``signoff sim corners/crossings.toml mixer dac --corner CORNER``. Every row of the specification that these benches check is met at each crossing, so no crossing is kept as a row or listed as pending.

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

Every curve below is drawn by ``make datasheet`` from the runs named in its title. Curves on transistors use the extracted core, and curves from the model say so, with the corner at which its parameters were fitted.

Conversion gain over the band at each corner, with the LO 10.7 MHz above the RF at 120 and 400 mV peak. From the extracted core, gain bench of ``signoff run signoff/ribmix.toml``.

.. image:: plots/gain_band.png

Noise figure estimate at each corner. From the extracted core, noise bench of ``signoff run signoff/ribmix.toml``.

.. image:: plots/noise.png

Trim transfer, the IF offset against the signed code with no mismatch, at each corner. From the extracted core, dac bench of ``signoff run signoff/ribmix.toml``.

.. image:: plots/trim.png

IIP3 against LO level at tt and ss. From the extracted core, ``make iip3-lo``. The IIP3 moves by less than 0.3 percent from 120 to 400 mV peak of LO: tt 537.9, 538.5, 539.2 and 538.9 mV, ss 616.8, 617.7, 617.4 and 618.1 mV at 120, 200, 300 and 400 mV. The third-order products come from the RF pair, whose current the quad only commutates, so a harder LO does not change them.

.. image:: plots/iip3_lo.png

Conversion gain against RF level at ss_cold, the corner with the least headroom. From the extracted core, ``make compression``. The gain falls from 15.165 dB at 10 mV peak to 14.165 dB at 162 mV peak differential, the input 1 dB compression point, and to 9.455 dB at 400 mV peak.

.. image:: plots/compression.png

Conversion gain from 1 to 60 MHz RF, with the LO 10.7 MHz above. From the model with its parameters fitted at tt, ``make datasheet``. The gain is flat within 0.1 dB from 1 to 60 MHz, since the IF stays at 10.7 MHz and the load pole near 32 MHz does not act on it.

.. image:: plots/model_gain.png

IIP3 against the level of the two tones. From the model with its parameters fitted at tt, ``make datasheet``. It is 519 to 522 mV peak at tones of 5 to 20 mV peak, close to the 537.9 mV that the transistors give at 25 mV tones, and falls to 474 mV at 100 mV and 427 mV at 150 mV tones as the pair law bends beyond its cubic term.

.. image:: plots/model_iip3.png

IF output spectrum with the RF at 19 MHz and 10 mV peak and the LO at 29.7 MHz and 120 mV peak. From the model with its parameters fitted at tt, ``make datasheet``. The largest product beside the IF is the sum product at 48.7 MHz, 4.9 dB below the IF, which the receiver's IF filter after the mixer removes.

.. image:: plots/model_spectrum.png

8 Offset trim
-------------

The trim runs at 27 C with the LO at 29.7 MHz and 120 mV peak and the RF input terminated. Each measurement averages V(IFP) - V(IFN) over 4 LO periods after 0.2 us. The sign is taken from code 0, and the five magnitude bits are searched from the MSB. A trial bit is kept while the offset keeps its sign, and every trial must move the offset from the kept code by at least 0.5 mV in the direction of its step, or the trim fails. The result is compared with the next code up, except at magnitude 31, and an offset still above half an LSB at full scale ends as out of range. All runs of one sample are made in one ngspice session with the pins stepped by alter, so the mismatch draw is kept, and code 0 is measured again at the end. The trim fails if the two code 0 offsets differ by more than 10 uV. The code found is then held at -20 and 85 C. ``make trim SEED=4`` runs it for 8 samples at tt, ss and ff.

The untrimmed offset was first budgeted at 2.5 mV sigma. The trim runs on the extracted core measured 6.9 mV RMS at tt and 5.5 mV at ss over 8 samples, so the range of 31 LSB (47 mV at tt) covers about 7 sigma, not the 19 sigma of that budget. @@OFFSET_RMS@@ The yield loss to dies beyond full scale is still far below what 8 samples a corner can show.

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

@@LAYOUT_TABLE@@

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

@@MODEL_TABLE@@

11 Sign-off run time
--------------------

CI builds every drawn cell and the model, runs the Tcl tests and the own rule script, and then runs every configuration in signoff/ whole. ``make check`` runs the whole IP's configuration on all 8 cores and, beside it, the five drawn blocks' configurations one after another on 2 cores. Transient benches keep a 0.1 ns maximum step. The gain, mixer, noise and model transients average over 10 IF periods after 0.3 us, and the trim and dac benches over 4 LO periods after 0.2 us. Before the whole IP was drawn these windows were 20 IF periods after 0.5 us and 10 LO periods, and tcl/windows.tcl measured both windows on the same long records: on 25 mixer records (the three drawn blocks' configurations and the macro at their corners, and three IF buffer sizes at four corners) the gain differed by at most 0.0001 dB, and on the 20 trim transients of two tt samples the offset by at most 0.22 uV.

The time of each bench in the CI run named below is listed in the following table, from tcl/bench_times.tcl on the run's spec folder. A run's time is the time between the first and the last file that it wrote, so the core-seconds are those of one thread.

@@TIME_TABLE@@

12 Stability, start-up and logic
--------------------------------

RIBMIX has no feedback amplifier and no self-biased block. Every bias is mirrored from the IREF pin, and the RF common mode comes from an open-loop replica (a mirrored current through a diode-connected copy of the pair on an rppd to VSS), so there is no loop whose stability or start-up could be in doubt, and no row checks either. The LO buffer's cross-coupled pairs are the only positive feedback, held below the latch point at gm R_L near 0.86 and checked under mismatch (section 6).

No logic acts in the IP. The trim code is a set of pins, held static by the chip, so there is no logic bench, reset test or OpenROAD flow, and no planted logic fault.

13 Not met and not built
------------------------

signoff/pending, the list of figures not yet met and parts not yet built, holds one row: the quadrature pair RIBMIX-IQ is not built yet, and no configuration includes its locked rows. Every binding row of the specification and every own row of the single mixer is met at every corner on the whole extracted IP, and the model meets model_agreement. @@VERDICTS@@

The following are not met or not done, and none of them gates the sign-off.

- offset_untrimmed, a stretch row, is not met at tt, ss or ff: @@OFFSET_WORST@@ against 3 mV. The offset comes from the mismatch of the loads and the quad, and the trim DAC is there to cancel it. The trimmed and held offsets meet their rows.
- The noise figure is an estimate from .noise over 64 quad-gate states sampled from one LO period, since ngspice has no periodic noise analysis and its devices are silent in transient. No periodic noise simulation has been run.
- The noise estimate of the per-finger extraction is 0.66 dB lower than that of the merged netlist, which the sign-off uses, because the PDK's model gives one instance of ng fingers more gate resistance noise than ng single fingers (design failure note "Extracted core simulated finger by finger"). Which of the two the silicon has was not measured.
- No absolute maximum ratings beyond the operating conditions of section 4 have been simulated.
- The LEF of each drawn block is written but is not checked, because the blocks are delivered only inside the macro, whose LEF is checked.
- The model's gains and widths are fitted at a 20 uA reference and do not follow IREF.
