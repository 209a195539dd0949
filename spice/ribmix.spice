* ------------------------------------------------------------------------
* ribmix.spice  RIBMIX mixer IP top level
* ------------------------------------------------------------------------
* Wire loads are estimates of the top-level routing between blocks.

.include bias.spice
.include lo_buffer.spice
.include gilbert_core.spice
.include if_buffer.spice

.subckt ribmix vdd vss iref rfp rfn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5

Xbias   iref vbn vbc vcm vbu vdd vss                                                   bias
Xlo     lop lon logp logn vbn vdd vss                                                  lo_buffer
Xcore   rfp rfn vcm logp logn loadp loadn trim0 trim1 trim2 trim3 trim4 trim5 vbn vbc vbu vdd vss tail drainp drainn gilbert_core
Xif     loadp loadn ifp ifn vbn vdd vss                                                if_buffer

* Wire loads
Xwlp    logp  vss cparasitic c=80f    $ LO buffer to quad gates
Xwln    logn  vss cparasitic c=80f
Xwip    loadp vss cparasitic c=40f    $ core to follower gates
Xwin    loadn vss cparasitic c=40f
Xwfp    ifp   vss cparasitic c=50f    $ follower sources to the IF pins
Xwfn    ifn   vss cparasitic c=50f
Xwbn    vbn   vss cparasitic c=100f   $ bias rails across the IP
Xwbc    vbc   vss cparasitic c=60f
Xwbu    vbu   vss cparasitic c=30f
Xwcm    vcm   vss cparasitic c=30f

.ends ribmix
