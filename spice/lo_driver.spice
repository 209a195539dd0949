* ------------------------------------------------------------------------
* lo_driver.spice  Level-shifting CML stage driving one quad
* ------------------------------------------------------------------------

.subckt lo_driver inp inn outp outn vbn vdd vss

* Cascode bias
Xrcas    vdd     vcas    vss      rppd         w=0.5u l=340u  b=0       $ about 10 uA, as in the LO buffer
Xmcastop vcas    vcas    vcasmid  vss  sg13_hv_nmos w=40u  l=0.45u ng=4 $ wide, keeps the tail drain near VBN
Xmcasbot vcasmid vcasmid vss      vss  sg13_hv_nmos w=10u  l=1u    ng=1 $ copy of one tail unit

* Loads
Xrshift  vdd     top     vss      rppd         w=2u   l=10.5u b=0       $ 0.5 mA x 1.40 kohm = 0.7 V high-level drop for the quad
Xrloadp  top     outp    vss      rppd         w=2u   l=9.4u  b=0       $ 1.26 kohm, 1.26 V pp at 0.5 mA and a 1.1 ns pole on the quad gates
Xrloadn  top     outn    vss      rppd         w=2u   l=9.4u  b=0

* Input pair
Xinp     outn    inp     tail     vss  sg13_hv_nmos w=100u l=0.45u ng=10 $ switches fully on the divider's 0.6 V swing, light load on its latch
Xinn     outp    inn     tail     vss  sg13_hv_nmos w=100u l=0.45u ng=10

* Tail
Xmcas    tail    vcas    tailc    vss  sg13_hv_nmos w=500u l=0.45u ng=50 $ cascode, same finger count as the mirror
Xmtail   tailc   vbn     vss      vss  sg13_hv_nmos w=500u l=1u    ng=50 $ 50 units, 0.5 mA

.ends lo_driver
