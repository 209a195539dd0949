* ------------------------------------------------------------------------
* if_buffer.spice  Differential source followers driving the IF pins
* ------------------------------------------------------------------------
* The kit's MOS subcircuits compute junction areas from w and ng, so none
* are given here.

.subckt if_buffer inp inn outp outn vbn vdd vss

* ------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------
Xfollowp vdd  inp  outp vss  sg13_hv_nmos w=400u  l=0.45u ng=40   $ gm near 18 mS at 1.75 mA for a gain of 0.75 at ss, minimum L for a light input
Xfollown vdd  inn  outn vss  sg13_hv_nmos w=400u  l=0.45u ng=40   $ gm near 18 mS at 1.75 mA for a gain of 0.75 at ss, minimum L for a light input

* ------------------------------------------------------------------------
* Current sinks
* ------------------------------------------------------------------------
* The sinks hold 170 units of the VBN diode density, not 175, because
* their drains sit about 0.3 V above VBN at tt and draw 3 percent more.
Xsinkp   outp vbn  vss  vss  sg13_hv_nmos w=1700u l=1u    ng=170  $ 1.75 mA at tt
Xsinkn   outn vbn  vss  vss  sg13_hv_nmos w=1700u l=1u    ng=170  $ 1.75 mA at tt

.ends if_buffer
