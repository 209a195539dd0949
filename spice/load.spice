* ------------------------------------------------------------------------
* load.spice  Mixer loads with the IF roll-off capacitors
* ------------------------------------------------------------------------

.subckt load outp outn vdd vss

* Load resistors
* Each side is two segments in series, so the pair can be interdigitated.
* A segment is 0.13 um shorter than half of one 14.3 um body, because the
* second pair of heads adds about 35 ohm.
Xrp1    vdd  midp vss       rppd     w=2u   l=7.02u b=0   $ R_D 1.88 kohm, gain centred between ss and ff
Xrp2    midp outp vss       rppd     w=2u   l=7.02u b=0
Xrn1    vdd  midn vss       rppd     w=2u   l=7.02u b=0   $ matches the outp segments
Xrn2    midn outn vss       rppd     w=2u   l=7.02u b=0

* Roll-off capacitors
* Each side is four 18.5 um units, because the layout generator draws at
* most 30 um a side. Together they hold the area of one 37 um plate.
Xcp1    outp vdd            cap_cmim w=18.5u l=18.5u      $ 2.1 pF a side, IF pole near 30 MHz with the node parasitics
Xcp2    outp vdd            cap_cmim w=18.5u l=18.5u
Xcp3    outp vdd            cap_cmim w=18.5u l=18.5u
Xcp4    outp vdd            cap_cmim w=18.5u l=18.5u
Xcn1    outn vdd            cap_cmim w=18.5u l=18.5u      $ matches the outp units
Xcn2    outn vdd            cap_cmim w=18.5u l=18.5u
Xcn3    outn vdd            cap_cmim w=18.5u l=18.5u
Xcn4    outn vdd            cap_cmim w=18.5u l=18.5u

.ends load
