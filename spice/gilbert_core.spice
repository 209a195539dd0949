* ------------------------------------------------------------------------
* gilbert_core.spice  RF pair, quad, loads and trim DAC
* ------------------------------------------------------------------------
* The nets tail, drainp and drainn are ports only so that the benches
* can probe them by one name on the schematic and on any extraction.

.include rf_transconductor.spice
.include switching_quad.spice
.include load.spice
.include trim_dac.spice

.subckt gilbert_core rfp rfn vcm lop lon outp outn b0 b1 b2 b3 b4 sign vbn vbc vbu vdd vss tail drainp drainn

Xrf     rfp rfn vcm drainp drainn tail vbn vbc vss                 rf_transconductor
Xquad   lop lon drainp drainn outp outn vss                        switching_quad
Xload   outp outn vdd vss                                          load
Xdac    outp outn b0 b1 b2 b3 b4 sign vbu vbc vdd vss              trim_dac

.ends gilbert_core
