* RIBMIX-IQ model deck
* ------------------------------------------------------------------------
* model_iq.sp  The fitted pair model between the same sources and loads
* ------------------------------------------------------------------------
* The model_iq bench includes this after the corner's header and the
* fitted model card (ribmix_iq_fit), and loads the OSDI build of
* model/ribmix_iq.va.

.include sources_iq.spice

Nmix    vdd 0 iref rfp rfn lop lon ifip ifin ifqp ifqn
+       trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 ribmix_iq_fit
