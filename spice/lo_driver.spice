* ------------------------------------------------------------------------
* lo_driver.spice  Level-shifting CML stage driving one quad
* ------------------------------------------------------------------------

.subckt lo_driver inp inn outp outn vbn vdd vss

* Cascode bias
* Xrcas is listed as its 19 drawn segments (340.1 um), since each segment
* adds its own contact heads. It feeds about 10 uA, as in the LO buffer.
Xrcas0    vdd     rcas1   vss      rppd         w=0.5u l=17.9u b=0
Xrcas1    rcas1   rcas2   vss      rppd         w=0.5u l=17.9u b=0
Xrcas2    rcas2   rcas3   vss      rppd         w=0.5u l=17.9u b=0
Xrcas3    rcas3   rcas4   vss      rppd         w=0.5u l=17.9u b=0
Xrcas4    rcas4   rcas5   vss      rppd         w=0.5u l=17.9u b=0
Xrcas5    rcas5   rcas6   vss      rppd         w=0.5u l=17.9u b=0
Xrcas6    rcas6   rcas7   vss      rppd         w=0.5u l=17.9u b=0
Xrcas7    rcas7   rcas8   vss      rppd         w=0.5u l=17.9u b=0
Xrcas8    rcas8   rcas9   vss      rppd         w=0.5u l=17.9u b=0
Xrcas9    rcas9   rcas10  vss      rppd         w=0.5u l=17.9u b=0
Xrcas10   rcas10  rcas11  vss      rppd         w=0.5u l=17.9u b=0
Xrcas11   rcas11  rcas12  vss      rppd         w=0.5u l=17.9u b=0
Xrcas12   rcas12  rcas13  vss      rppd         w=0.5u l=17.9u b=0
Xrcas13   rcas13  rcas14  vss      rppd         w=0.5u l=17.9u b=0
Xrcas14   rcas14  rcas15  vss      rppd         w=0.5u l=17.9u b=0
Xrcas15   rcas15  rcas16  vss      rppd         w=0.5u l=17.9u b=0
Xrcas16   rcas16  rcas17  vss      rppd         w=0.5u l=17.9u b=0
Xrcas17   rcas17  rcas18  vss      rppd         w=0.5u l=17.9u b=0
Xrcas18   rcas18  vcas    vss      rppd         w=0.5u l=17.9u b=0
Xmcastop  vcas    vcas    vcasmid  vss  sg13_hv_nmos w=40u  l=0.45u ng=4 $ wide, keeps the tail drain near VBN
Xmcasbot  vcasmid vcasmid vss      vss  sg13_hv_nmos w=10u  l=1u    ng=1 $ copy of one tail unit

* Loads
Xrshift   vdd     top     vss      rppd         w=2u   l=10.5u b=0       $ 0.5 mA x 1.40 kohm = 0.7 V high-level drop for the quad
* Each load is two 1 um halves in parallel as drawn, 1.26 kohm in all for
* 1.26 V pp at 0.5 mA and a 1.1 ns pole on the quad gates.
Xrloadp_a top     outp    vss      rppd         w=1u   l=9.4u  b=0
Xrloadp_b top     outp    vss      rppd         w=1u   l=9.4u  b=0
Xrloadn_a top     outn    vss      rppd         w=1u   l=9.4u  b=0
Xrloadn_b top     outn    vss      rppd         w=1u   l=9.4u  b=0

* Input pair
Xinp      outn    inp     tail     vss  sg13_hv_nmos w=100u l=0.45u ng=10 $ switches fully on the divider's 0.6 V swing, light load on its latch
Xinn      outp    inn     tail     vss  sg13_hv_nmos w=100u l=0.45u ng=10

* Tail
Xmcas     tail    vcas    tailc    vss  sg13_hv_nmos w=500u l=0.45u ng=50 $ cascode, same finger count as the mirror
Xmtail    tailc   vbn     vss      vss  sg13_hv_nmos w=500u l=1u    ng=50 $ 50 units, 0.5 mA

.ends lo_driver
