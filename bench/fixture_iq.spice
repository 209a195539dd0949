* ------------------------------------------------------------------------
* fixture_iq.spice  RIBMIX-IQ on transistors between sources and loads
* ------------------------------------------------------------------------

.include ../spice/ribmix_iq.spice

Xdut    vdd 0 iref rfp rfn lop lon ifip ifin ifqp ifqn
+       trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 ribmix_iq

.include sources_iq.spice

* Divider start-up
* The transient's devices are silent, so the ring would hold its
* symmetric operating point. A seeded noise current across each latch's
* outputs stands in for their device noise: 0.23 uA RMS held for 1 ns is
* 10 pA/rtHz below 500 MHz, the latch's own noise current at tt. A hold
* of 0.1 ns puts a breakpoint every 0.1 ns and makes the quadrature
* transient 2.5 times slower.
.param start_sigma = 0.23u
Istarti xdut.divip xdut.divin dc 0 trrandom(2 1n 0 {start_sigma} 0)
Istartq xdut.divqp xdut.divqn dc 0 trrandom(2 1n 0 {start_sigma} 0)
