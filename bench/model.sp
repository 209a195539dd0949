* RIBMIX model deck
* ------------------------------------------------------------------------
* model.sp  The fitted model between the same sources and IF load
* ------------------------------------------------------------------------
* The model bench includes this after the corner's header and the fitted
* model card (ribmix_fit), and loads the OSDI build of model/ribmix.va.

.include sources.spice

Nmix    rfp rfn lop lon ifp ifn vdd 0 ribmix_fit
