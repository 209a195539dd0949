* ------------------------------------------------------------------------
* if_buffer.spice  Differential source followers driving the IF pins
* ------------------------------------------------------------------------
* The kit's MOS subcircuits compute junction areas from w and ng, so none
* are given here.

.subckt if_buffer inp inn outp outn vbn vdd vss

* ------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------
Xfollowp vdd  inp  outp vss  sg13_hv_nmos w=800u  l=0.45u ng=80   $ moderate inversion at 0.8 mA for gm near 14 mS, minimum L for a light input
Xfollown vdd  inn  outn vss  sg13_hv_nmos w=800u  l=0.45u ng=80   $ matches Xfollowp

* ------------------------------------------------------------------------
* Current sinks
* ------------------------------------------------------------------------
* The sinks hold 78 units of the VBN diode density, not 80, because
* their drains sit well above VBN and draw about 3 percent more.
Xsinkp   outp vbn  vss  vss  sg13_hv_nmos w=780u  l=1u    ng=78   $ 0.8 mA at tt
Xsinkn   outn vbn  vss  vss  sg13_hv_nmos w=780u  l=1u    ng=78   $ matches Xsinkp

.ends if_buffer
