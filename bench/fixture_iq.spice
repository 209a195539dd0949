* ------------------------------------------------------------------------
* fixture_iq.spice  RIBMIX-IQ on transistors between sources and loads
* ------------------------------------------------------------------------

.include ../spice/ribmix_iq.spice

Xdut    vdd 0 iref rfp rfn lop lon ifip ifin ifqp ifqn
+       trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 ribmix_iq

.include sources_iq.spice
