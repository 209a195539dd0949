* ------------------------------------------------------------------------
* fixture_iq_held.spice  Held-LO RIBMIX-IQ between sources and loads
* ------------------------------------------------------------------------

* Noise bench only. The LO source of sources_iq.spice drives the I path's
* pins, and Vloq drives the Q path's through the same 50 ohm a side. The
* bench holds both at DC levels.

.include ribmix_iq_held.spice

Xdut    vdd 0 iref rfp rfn lop lon lopq lonq ifip ifin ifqp ifqn
+       trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 ribmix_iq_held

.include sources_iq.spice

* Q LO source
Vloq    loqa loqb  dc 0
Rloqa   loqa lopq  50
Rloqb   loqb lonq  50
