* ------------------------------------------------------------------------
* lo_divider.spice  CML static divider by two for I and Q
* ------------------------------------------------------------------------

.include lo_latch.spice

.subckt lo_divider clkp clkn ip in qp qn vbn vdd vss

* Cascode bias
Xrcas    vdd     vcas    vss      rppd         w=0.5u l=340u  b=0       $ about 10 uA, as in the LO buffer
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
