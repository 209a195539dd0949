* ------------------------------------------------------------------------
* lo_divider.spice  CML static divider by two for I and Q
* ------------------------------------------------------------------------

.include lo_latch.spice

.subckt lo_divider clkp clkn ip in qp qn vbn vdd vss

* Cascode bias
* Xrcas is drawn as seven segments of 48.57 um in series, about 10 uA as in
* the LO buffer, and listed the same way
Xrcas1   vdd     rcas1   vss      rppd         w=0.5u l=48.57u b=0
Xrcas2   rcas1   rcas2   vss      rppd         w=0.5u l=48.57u b=0
Xrcas3   rcas2   rcas3   vss      rppd         w=0.5u l=48.57u b=0
Xrcas4   rcas3   rcas4   vss      rppd         w=0.5u l=48.57u b=0
Xrcas5   rcas4   rcas5   vss      rppd         w=0.5u l=48.57u b=0
Xrcas6   rcas5   rcas6   vss      rppd         w=0.5u l=48.57u b=0
Xrcas7   rcas6   vcas    vss      rppd         w=0.5u l=48.57u b=0
Xmcastop vcas    vcas    vcasmid  vss  sg13_hv_nmos w=40u  l=0.45u ng=4 $ wide, keeps the tail drains near VBN
Xmcasbot vcasmid vcasmid vss      vss  sg13_hv_nmos w=10u  l=1u    ng=1 $ copy of one tail unit

* Latch ring
* The master tracks while clkp is high and the slave while clkn is high,
* so Q follows I half a clock period later and lags it by 90 degrees of
* the divided LO whatever state the ring starts in. The slave's output
* returns to the master crossed, which makes the ring invert once.
Xmaster  clkp clkn qn qp ip in vbn vcas vdd vss  lo_latch
Xslave   clkn clkp ip in qp qn vbn vcas vdd vss  lo_latch

.ends lo_divider
