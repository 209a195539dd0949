* ------------------------------------------------------------------------
* load.spice  Mixer loads with the IF roll-off capacitors
* ------------------------------------------------------------------------

.subckt load outp outn vdd vss

* Load resistors
Xrp     vdd  outp vss       rppd     w=2u   l=14.3u b=0   $ R_D 1.88 kohm, gain centred between ss and ff
Xrn     vdd  outn vss       rppd     w=2u   l=14.3u b=0   $ matches Xrp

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
