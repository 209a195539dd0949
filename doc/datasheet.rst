RIBMIX datasheet
================

1 Description
-------------

RIBMIX is a double-balanced Gilbert-cell downconversion mixer for 8 to 30 MHz RF and a 10.7 MHz IF, built on the sg13_hv MOS devices of IHP SG13G2. An NMOS differential pair on a cascoded tail drives a quad of four NMOS switches, whose rppd loads are rolled off by cap_cmim capacitors near 30 MHz. A two-stage CML limiter turns a 120 to 400 mV peak LO sine into a square wave at the quad gates, with its high level at VDD - 0.7 V. Differential source followers drive the DC-coupled IF amplifier. A 6-bit sign-magnitude current DAC sinks a trimmed current from one load or the other to cancel the IF output offset, and its unit current is mirrored from the same IREF tree as the RF tail, so the correction follows the signal current over temperature and supply.

2 Pins
------

The IP has the following pins. Positive trim codes raise V(IFP) - V(IFN).

=============  =========  ===========================================  ==================================================
Pin            Direction  Level                                        Function
=============  =========  ===========================================  ==================================================
VDD, VSS       supply     3.0 to 3.6 V                                 single supply
IREF           input      20 uA into the pin, from VDD                 bias reference
RFP, RFN       input      self-biased near 1.3 to 1.5 V through 5 kohm RF from a floating 200 ohm differential source
LOP, LON       input      self-biased, 120 to 400 mV peak differential LO from a floating 100 ohm differential source
IFP, IFN       output     common mode 0.6 to 1.7 V                     into 1 kohm differential and 2 pF a side
TRIM0..TRIM4   input      CMOS, VSS or VDD                             trim magnitude, TRIM0 is the LSB
TRIM5          input      CMOS, VSS or VDD                             trim sign, high for negative codes
=============  =========  ===========================================  ==================================================

3 Operating conditions
----------------------

The IP is specified over the conditions below, and its benches run at the four corners of the second table.

===============  ================
Condition        Range
===============  ================
Supply           3.0 to 3.6 V
Temperature      -20 to 85 C
RF               8 to 30 MHz
LO (high side)   18.7 to 40.7 MHz
IF               10.7 MHz
===============  ================

=========  =======  ======  =====  ==========  ============
Corner     Process  Supply  Temp   rppd        cap_cmim
=========  =======  ======  =====  ==========  ============
tt         tt       3.3 V   27 C   typical     typical
ss         ss       3.0 V   85 C   bcs (low)   wcs (high)
ss_cold    ss       3.0 V   -20 C  wcs (high)  wcs (high)
ff         ff       3.6 V   -20 C  wcs (high)  bcs (low)
=========  =======  ======  =====  ==========  ============

4 Characteristics
-----------------

The figures below come from the schematic of the whole IP, every block as transistors with estimated wire loads, and no mismatch unless stated. Each row was printed by ``signoff sim signoff/ribmix.toml BENCH --corner CORNER``, run once for each bench and corner named. No figure comes from an extracted layout, because the core is not drawn yet, and none from the model, which is not built yet.

=====================================================  =============  ======  ======  =======  ======  =======
Figure                                                 Limit          tt      ss      ss_cold  ff      Bench
=====================================================  =============  ======  ======  =======  ======  =======
Conversion gain, 19 MHz RF, 120 mV LO (dB)             10 to 18       14.30   11.99   15.21    16.23   mixer
Conversion gain, 8 to 30 MHz, 120 and 400 mV LO (dB)   10 to 18               11.94           16.19   gain
                                                                              to 12.10        to 16.29
Supply current (mA)                                    at most 9      6.06    5.97    5.84     6.18    mixer
Input IIP3, peak differential per tone (mV)            at least 150   538     616     507      478     iip3
DSB noise figure, estimate (dB)                        at most 16     6.40    7.65    5.57     5.30    noise
Source share of the output noise over 2 CG^2           near 1.23      1.26    1.26    1.26     1.26    noise
IF output common mode (V)                              0.6 to 1.7     1.21    0.97    0.83     1.45    mixer
Trim LSB at the IF output (mV)                         at most 2      1.53    1.32    1.65     1.75    dac
=====================================================  =============  ======  ======  =======  ======  =======

The noise figure is an estimate. ngspice has no periodic noise analysis, so the LO is frozen at 32 DC phases, the output noise density at 10.7 MHz is averaged over them, and the average is referred to 4kT (290 K) 200 ohm 2 CG^2. The rppd resistors make thermal noise in .noise (a 1 kohm rppd gave 4.07 nV/sqrt(Hz) at 27 C).

5 Offset trim
-------------

The trim runs at 27 C with the LO at 29.7 MHz and 120 mV peak and the RF input terminated. Each measurement averages V(IFP) - V(IFN) over 10 LO periods after 0.2 us. The sign is taken from code 0, and the five magnitude bits are searched from the MSB. A trial bit is kept while the offset keeps its sign, and every trial must move the offset from the kept code by at least 0.5 mV in the direction of its step, or the trim fails. The result is compared with the next code up, except at magnitude 31, and an offset still above half an LSB at full scale ends as out of range. All runs of one sample are made in one ngspice session with the pins stepped by alter, so the mismatch draw is kept, and code 0 is measured again at the end. The trim fails if the two code 0 offsets differ by more than 10 uV. The code found is then held at -20 and 85 C.
