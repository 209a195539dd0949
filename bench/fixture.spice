* ------------------------------------------------------------------------
* fixture.spice  RIBMIX on transistors between its sources and IF load
* ------------------------------------------------------------------------

.include ../spice/ribmix.spice

Xdut    vdd 0 iref rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 ribmix

.include sources.spice
