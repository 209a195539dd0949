* RIBMIX model deck
* ------------------------------------------------------------------------
* model.sp  The fitted model between the same sources and IF load
* ------------------------------------------------------------------------
* The model bench includes this after the corner's header and the fitted
* model card (ribmix_fit), and loads the OSDI build of model/ribmix.va.

.include sources.spice

Nmix    vdd 0 iref rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 ribmix_fit
