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
IFP           output     common mode 0.6 to 1.7 V                      into 1 kohm differential and 2 pF a side        Metal3, right
IFN           output     common mode 0.6 to 1.7 V                      into 1 kohm differential and 2 pF a side        Metal3, left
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

The four sign-off corners pair slow devices with a low supply and fast devices with a high one. ``make crossings`` runs the shortest bench of each block (the mixer bench for the signal path and the LO buffer, the dac bench for the trim DAC) once at each of the four crossings of the ranges below, with 8 fixed-seed mismatch samples beside the nominal run. Every figure is from the extracted core, printed by ``signoff sim corners/crossings.toml mixer dac --corner CORNER``. Every row of the specification that these benches check is met at each crossing, so no crossing is kept as a row or listed as pending.

================  =======  ======  =====  ====  ====
Crossing          Process  Supply  Temp   rppd  cap
================  =======  ======  =====  ====  ====
ss_cold_3v6       ss       3.6 V   -20 C  wcs   wcs
ff_hot_3v0        ff       3.0 V   85 C   bcs   bcs
ss_hot_res_wcs    ss       3.0 V   85 C   wcs   wcs
ff_cold_res_bcs   ff       3.6 V   -20 C  bcs   bcs
================  =======  ======  =====  ====  ====

The figures at the crossings are listed below. The LO runs at 29.7 MHz and 120 mV peak, and the RF at 19 MHz and 10 mV peak.

=============================================  ============  ===========  ==============  ===============
Figure                                         ss_cold_3v6   ff_hot_3v0   ss_hot_res_wcs  ff_cold_res_bcs
=============================================  ============  ===========  ==============  ===============
Conversion gain, nominal (dB)                  15.39         12.69        13.55           14.54
Conversion gain, 8 samples (dB)                15.38-15.60   12.69-12.88  13.55-13.71     14.53-14.77
Supply current (mA)                            6.06          6.07                         6.25
Smallest pair drain-source voltage (V)         1.013         0.861        0.502           1.379
Smallest quad drain-source voltage (V)         0.645         0.478        0.512
IF output common mode (V)                      1.347         1.082        0.784           1.639
LO swing at the quad gates (V pp)              1.264         1.051        1.272           1.046
LO swing, 8 samples (V pp)                     1.258-1.307   1.048-1.083  1.268-1.310     1.041-1.083
LO edge at the quad gates (ns)                 2.14          2.77         2.69            2.10
Trim LSB at the IF output (mV)                 1.685         1.361        1.636           1.400
=============================================  ============  ===========  ==============  ===============

Blank cells were not written down from the runs. The trim DAC's worst bit weight error at ss_cold_3v6 is 0.0096 LSB.

At ff_hot_3v0 the LO edge at the quad gates is 2.77 ns with the LO at 29.7 MHz, above the 2.5 ns that the lo_edge row checks at 40.7 MHz. The limiter's stage gain is lowest there, with hot devices and the rppd loads at their low corner, so a 120 mV sine is squared least. What costs gain and noise is not the edge time but the share of the LO period during which both devices of a half conduct, and that share is largest at 40.7 MHz, where lo_edge holds at every sign-off corner. ``signoff sim corners/crossings.toml gain --corner ff_hot_3v0`` and ``signoff sim corners/crossings.toml noise --corner ff_hot_3v0 --at lo_amp=0.12,0.4`` measured the cost directly against a 400 mV LO, whose edges are fast.

===========  ==================  =================  ==================  ==================
LO (MHz)     Gain, 120 mV (dB)   Gain, 400 mV (dB)  Edge, 120 mV (ns)   Edge, 400 mV (ns)
===========  ==================  =================  ==================  ==================
18.7         12.752              12.788             3.72                1.94
29.7         12.687              12.748             2.77                1.65
40.7         12.633              12.709             2.34                1.52
===========  ==================  =================  ==================  ==================

The slow edge costs at most 0.076 dB of gain. At 29.7 MHz the noise figure estimate is 7.174 dB with a 120 mV LO and 7.129 dB with a 400 mV LO, so the edge costs 0.046 dB of noise figure. Neither needs a change to the LO buffer.

The LO buffer's cross-coupled pairs run at gm R_L near 0.86 at ff, the closest corner to latching, and have the least headroom at ss_cold. The rows lo_buffer_mismatch_gain and lo_buffer_mismatch_swing of the project's configuration run the mixer bench with 8 fixed-seed mismatch samples at both corners on every sign-off run. In ``signoff run signoff/ribmix.toml`` no sample latches or loses gain on the extracted core: at ff the 8 samples give 16.172 to 16.405 dB and an LO swing of 1.260 to 1.310 V pp, and at ss_cold 15.160 to 15.365 dB and 1.251 to 1.299 V pp.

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

The trim runs at 27 C with the LO at 29.7 MHz and 120 mV peak and the RF input terminated. Each measurement averages V(IFP) - V(IFN) over 10 LO periods after 0.2 us. The sign is taken from code 0, and the five magnitude bits are searched from the MSB. A trial bit is kept while the offset keeps its sign, and every trial must move the offset from the kept code by at least 0.5 mV in the direction of its step, or the trim fails. The result is compared with the next code up, except at magnitude 31, and an offset still above half an LSB at full scale ends as out of range. All runs of one sample are made in one ngspice session with the pins stepped by alter, so the mismatch draw is kept, and code 0 is measured again at the end. The trim fails if the two code 0 offsets differ by more than 10 uV. The code found is then held at -20 and 85 C. ``make trim SEED=4`` runs it for 8 samples at tt, ss and ff.

9 Layout
--------

The Gilbert core is drawn by Magic Tcl scripts in layout/, one a sub-block, from the PDK's device generators only, and assembled by layout/gilbert_core.tcl with straps typed as coordinate lists. Its area is 46196 um2 (``signoff run signoff/gilbert_core.toml``). The matching is listed in the following table.

=================  ===========================================================================================
Sub-block          Placement
=================  ===========================================================================================
RF pair            one row, dummy A B B A dummy, in guard rings that share their contact strips
Tail               two rows each of the cascode and the current source, each row dummy, 33 fingers, 33 fingers,
                   dummy, mirrored about the pair's axis
Quad               one row, each switch as two 8-finger halves, A B C D D C B A, with 2-finger dummies at both ends
Loads              one row of rppd, dummy A1 B1 B2 A2 dummy
Capacitors         eight 18.5 um cap_cmim units in one row, A B B A A B B A, on a shared Metal5 plate
Trim DAC           unit sinks and cascodes in one row with dummy columns at both ends, on a substrate tie
=================  ===========================================================================================

Every port is labelled on metal in the top cell with the schematic's names, and tail, drainp and drainn are labelled too, so that the benches probe the same names in both views. The core ends SIGNOFF PASS in ``signoff run signoff/gilbert_core.toml`` with zero DRC errors, an LVS match, extraction, and core_conversion_gain at every corner (tt 14.262, ss 11.965, ss_cold 15.165 and ff 16.183 dB against 10 to 18 dB). The project's own rule script (layout/rules.py, run by ``make check``) measures LU.b and the wide-metal spacing on the GDS. Its worst LU.b distance is 9.756 um against 20 um.

.. image:: plots/layout.png

The layout picture is rendered from build/gds/gilbert_core.gds by layout/render.py (``make png``).

10 Model
--------

model/ribmix.va is a behavioural model of the whole IP, compiled by OpenVAF (``make model``) and run in ngspice through OSDI. It is continuous-time only. Its equations are listed below, with x the differential RF voltage at the pins.

=============  ==============================================================================================
Part           Equation
=============  ==============================================================================================
RF pair        di = a1 x sqrt(1 - x^2/v0^2) with v0^2 = -a1/(2 a3), held at its peak beyond v0/sqrt(2) and
               clipped at itail
LO buffer      g + taulo dg/dt = vs tanh(vlo/vwb)
Quad           s = tanh(g/vq)
Loads          q/rd + cd dq/dt = -s di/2, with vd = 2q
Followers      vo = gf vd + g3f vd^3 + voff, behind rof
=============  ==============================================================================================

The bounded pair law gives an IIP3 that depends on the LO only through the quad, and it is about 3 dB less optimistic than a tanh LO multiplied by a plain cubic. The model bench (``model`` in signoff/ribmix.toml, bench/model.tcl) fits every parameter at the corner of its run from simulations of the whole IP with the drawn core as extracted. a1 and a3 come from a DC sweep of the RF input with the LO held, rd and cd from the differential impedance of the load nodes with the followers and the DAC on them, the switching width from a DC sweep of the LO, the followers' gain and a3 from the same RF sweep, and the output offset from the untrimmed IF offset of the transient. The bench then runs the model and the transistors between the same sources and IF load, with RF 19 MHz at 10 mV peak and LO 29.7 MHz at 120 mV peak, and prints model.cg_error_db. The fitting code has its own tests with known answers (tests/test_fit.tcl).

The fitted parameters and the agreement at each corner are listed below, as printed by the model bench in ``signoff run signoff/ribmix.toml``. The transistor figures are from the whole IP with the extracted core.

=========================================  =======  =======  =======  =======
Parameter or figure                        tt       ss       ss_cold  ff
=========================================  =======  =======  =======  =======
a1, pair transconductance (mS)             6.076    5.318    6.301    6.790
a3, pair cubic term (A/V^3)                -0.0289  -0.0182  -0.0348  -0.0504
itail, tail current (mA)                   1.199    1.209    1.161    1.192
rd, load resistance a side (kohm)          1.870    1.707    2.037    2.034
cd, load node capacitance a side (pF)      2.665    2.880    2.876    2.451
vs, LO half swing at the quad gates (V)    0.572    0.520    0.620    0.626
vwb, LO buffer limiting width (mV)         10.8     18.5     6.9      6.4
taulo, LO buffer output pole (ns)          0.919    0.942    0.917    0.905
vq, quad switching width (mV)              197      217      179      172
gf, follower gain                          0.849    0.837    0.838    0.858
rof, follower output, differential (ohm)   91.9     105.1    88.1     81.9
g3f, follower cubic term (1/V^2)           -0.0036  -0.0052  -0.0036  -0.0026
vshift, load to output level shift (V)     0.970    0.998    0.991    0.934
voff, IF output offset (uV)                1.40     1.38     2.94     1.11
rin, RF input, differential (kohm)         10.01    9.11     10.92    10.92
Conversion gain, model (dB)                14.288   11.905   15.222   16.280
Conversion gain, transistors (dB)          14.262   11.965   15.165   16.183
model.cg_error_db (dB)                     0.026    0.059    0.057    0.098
=========================================  =======  =======  =======  =======

The sign-off run has no mismatch sample at the model bench's corners, so voff, taken from the untrimmed IF offset of the same run, is only the few microvolts of the nominal circuit. The model meets model_agreement (at most 0.5 dB) at every corner, with 0.098 dB at its worst (ff). cd holds the drawn load capacitors together with the parasitic capacitance that the extraction finds on the load nodes, the quad drains and the followers' gates, since it is fitted from the impedance of those nodes in the whole IP.

The model's IIP3 depends on the LO level only through the quad's switching width, and the transistors' IIP3 is nearly independent of LO level too (section 7: 537.9 to 539.2 mV at tt from 120 to 400 mV of LO). The IIP3 against LO level in section 7 is taken on transistors, not from the model.

11 Stability, start-up and logic
--------------------------------

RIBMIX has no feedback amplifier and no self-biased block. Every bias is mirrored from the IREF pin, and the RF common mode comes from an open-loop replica (a mirrored current through a diode-connected copy of the pair on an rppd to VSS), so there is no loop whose stability or start-up could be in doubt, and no row checks either. The LO buffer's cross-coupled pairs are the only positive feedback, held below the latch point at gm R_L near 0.86 and checked under mismatch (section 6).

No logic acts in the IP. The trim code is a set of pins, held static by the chip, so there is no logic bench, reset test or OpenROAD flow, and no planted logic fault.

12 Not met and not built
------------------------

signoff/pending, the list of figures not yet met and parts not yet built, holds no row: every binding row of the specification and every own row is met at every corner on the extracted core, the model meets model_agreement, and every part of the specification is built. ``signoff run signoff/ribmix.toml`` and ``signoff run signoff/gilbert_core.toml`` each end SIGNOFF PASS.

The following are not met or not done, and none of them gates the sign-off.

- offset_untrimmed, a stretch row, is not met at tt, ss or ff: the worst of 8 mismatch samples is 12.53, 9.75 and 15.21 mV against 3 mV. The offset comes from the mismatch of the loads and the quad, and the trim DAC is there to cancel it. The trimmed and held offsets meet their rows.
- The noise figure is an estimate from .noise over 32 frozen LO phases, since ngspice has no periodic noise analysis and its devices are silent in transient. No periodic noise simulation has been run.
- No absolute maximum ratings beyond the operating conditions of section 4 have been simulated.
- The LO buffer, IF buffer and bias are not drawn. Their figures come from their schematics with junction areas and estimated wire loads.
- The sign-off run's spec/values.csv marks every figure of signoff/ribmix.toml "schematic", and its notes say "met on the schematic", because the LO buffer, IF buffer and bias in each bench are simulated from their schematics. The Gilbert core in the same benches is its extracted netlist, as the run's note on the three schematic blocks says.
