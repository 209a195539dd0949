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
* outputs stands in for their device noise: 0.72 uA RMS held for 0.1 ns
* is 10 pA/rtHz, the latch's own noise current at tt.
.param start_sigma = 0.72u
Istarti xdut.divip xdut.divin dc 0 trrandom(2 0.1n 0 {start_sigma} 0)
Istartq xdut.divqp xdut.divqn dc 0 trrandom(2 0.1n 0 {start_sigma} 0)
