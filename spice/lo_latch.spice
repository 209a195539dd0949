* ------------------------------------------------------------------------
* lo_latch.spice  CML D-latch of the LO divider
* ------------------------------------------------------------------------

.subckt lo_latch track hold dp dn outp outn vbn vcas vdd vss

* Loads
* Straight from VDD with no shift resistor, because three devices and the
* cascoded tail must fit under them at 3.0 V and -20 C.
Xloadp   vdd     outp    vss      rppd         w=2u   l=15.9u b=0      $ 2.1 kohm, 0.6 V a side at 0.28 mA
Xloadn   vdd     outn    vss      rppd         w=2u   l=15.9u b=0

* Tracking pair
Xtrackp  outn    dp      ctrack   vss  sg13_hv_nmos w=40u  l=0.45u ng=4 $ switches fully on the 0.6 V swing of the other latch
Xtrackn  outp    dn      ctrack   vss  sg13_hv_nmos w=40u  l=0.45u ng=4

* Hold pair
Xholdp   outn    outp    chold    vss  sg13_hv_nmos w=40u  l=0.45u ng=4 $ loop gain near 4 holds the state through a half period
Xholdn   outp    outn    chold    vss  sg13_hv_nmos w=40u  l=0.45u ng=4

* Clock pair
Xclkt    ctrack  track   tail     vss  sg13_hv_nmos w=40u  l=0.45u ng=4 $ steers the whole tail on the LO buffer's swing
Xclkh    chold   hold    tail     vss  sg13_hv_nmos w=40u  l=0.45u ng=4

* Tail
Xmcas    tail    vcas    tailc    vss  sg13_hv_nmos w=280u l=0.45u ng=28 $ cascode, same finger count as the mirror
Xmtail   tailc   vbn     vss      vss  sg13_hv_nmos w=280u l=1u    ng=28 $ 28 units, 0.28 mA

.ends lo_latch
