* ------------------------------------------------------------------------
* load.spice  Mixer loads with the IF roll-off capacitors
* ------------------------------------------------------------------------

.subckt load outp outn vdd vss

Xrp     vdd  outp vss       rppd     w=2u   l=14.3u b=0   $ R_D 1.88 kohm, gain centred between ss and ff
Xrn     vdd  outn vss       rppd     w=2u   l=14.3u b=0   $ matches Xrp
Xcp     outp vdd            cap_cmim w=37u  l=37u         $ 2.05 pF, IF pole near 30 MHz with the node parasitics
Xcn     outn vdd            cap_cmim w=37u  l=37u         $ matches Xcp

.ends load
