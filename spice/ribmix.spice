* ------------------------------------------------------------------------
* ribmix.spice  RIBMIX mixer IP top level
* ------------------------------------------------------------------------
* The top level is drawn, so its wiring comes from the extraction and no
* wire load is estimated here.

.include bias.spice
.include lo_buffer.spice
.include gilbert_core.spice
.include if_buffer.spice

.subckt ribmix vdd vss iref rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5

Xbias   iref vbn vbc vcm vbu vdd vss                                                   bias
Xlo     lop lon logp logn vbn vdd vss                                                  lo_buffer
Xcore   rfp rfn vcm logp logn loadp loadn trim0 trim1 trim2 trim3 trim4 trim5 vbn vbc vbu vdd vss tail drainp drainn gilbert_core
Xif     loadp loadn ifp ifn vbn vdd vss                                                if_buffer

.ends ribmix
