* ------------------------------------------------------------------------
* gilbert_core.spice  RF pair, quad, loads and trim DAC
* ------------------------------------------------------------------------
* Wire loads are estimates for the drawn core, to be replaced by the
* extracted netlist once it exists.

.include rf_transconductor.spice
.include switching_quad.spice
.include load.spice
.include trim_dac.spice

.subckt gilbert_core rfp rfn vcm lop lon outp outn b0 b1 b2 b3 b4 sign vbn vbc vbu vdd vss

Xrf     rfp rfn vcm drainp drainn vbn vbc vss                      rf_transconductor
Xquad   lop lon drainp drainn outp outn vss                        switching_quad
Xload   outp outn vdd vss                                          load
Xdac    outp outn b0 b1 b2 b3 b4 sign vbu vbc vdd vss              trim_dac

* Wire loads
Xwdp    drainp vss cparasitic c=40f   $ pair drain to quad sources
Xwdn    drainn vss cparasitic c=40f
Xwop    outp   vss cparasitic c=60f   $ load node, quad drains, DAC and follower gate
Xwon    outn   vss cparasitic c=60f
Xwrp    rfp    vss cparasitic c=30f   $ RF pins to the pair gates
Xwrn    rfn    vss cparasitic c=30f

.ends gilbert_core
