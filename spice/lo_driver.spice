* ------------------------------------------------------------------------
* lo_driver.spice  Level-shifting CML stage driving one quad
* ------------------------------------------------------------------------

.subckt lo_driver inp inn outp outn vbn vdd vss

* Cascode bias
Xrcas    vdd     vcas    vss      rppd         w=0.5u l=340u  b=0       $ about 10 uA, as in the LO buffer
Xmcastop vcas    vcas    vcasmid  vss  sg13_hv_nmos w=40u  l=0.45u ng=4 $ wide, keeps the tail drain near VBN
Xmcasbot vcasmid vcasmid vss      vss  sg13_hv_nmos w=10u  l=1u    ng=1 $ copy of one tail unit

* Loads
Xrshift  vdd     top     vss      rppd         w=2u   l=8.7u  b=0       $ 0.6 mA x 1.17 kohm = 0.7 V high-level drop for the quad
Xrloadp  top     outp    vss      rppd         w=2u   l=7.8u  b=0       $ 1.05 kohm, 1.26 V pp and a 0.9 ns pole on 0.65 pF of quad gates
Xrloadn  top     outn    vss      rppd         w=2u   l=7.8u  b=0

* Input pair
Xinp     outn    inp     tail     vss  sg13_hv_nmos w=100u l=0.45u ng=10 $ switches fully on the divider's 0.6 V swing, light load on its latch
Xinn     outp    inn     tail     vss  sg13_hv_nmos w=100u l=0.45u ng=10

* Tail
Xmcas    tail    vcas    tailc    vss  sg13_hv_nmos w=600u l=0.45u ng=60 $ cascode, same finger count as the mirror
Xmtail   tailc   vbn     vss      vss  sg13_hv_nmos w=600u l=1u    ng=60 $ 60 units, 0.6 mA

.ends lo_driver
