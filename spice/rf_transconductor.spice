* ------------------------------------------------------------------------
* rf_transconductor.spice  RF differential pair on a cascoded tail
* ------------------------------------------------------------------------
* The kit's MOS subcircuits compute junction areas from w and ng, so none
* are given here.

.subckt rf_transconductor inp inn vcm outp outn tail vbn vbc vss

* Input bias
Xrbp    inp  vcm  vss       rppd         w=1u    l=19.2u b=0   $ 5 kohm, light load on the 200 ohm source
Xrbn    inn  vcm  vss       rppd         w=1u    l=19.2u b=0   $ 5 kohm

* Differential pair
Xpairp  outp inp  tail vss  sg13_hv_nmos w=140u  l=0.45u ng=14 $ Vov near 0.15 V at 0.6 mA, gm near 6.5 mS
Xpairn  outn inn  tail vss  sg13_hv_nmos w=140u  l=0.45u ng=14 $ matches Xpairp

* Cascoded tail
Xtailc  tail vbc  foot vss  sg13_hv_nmos w=1320u l=0.5u  ng=132 $ unit density of the bias tree
Xtailb  foot vbn  vss  vss  sg13_hv_nmos w=1320u l=1u    ng=132 $ 1.2 mA, 132 units since the mirror reads 9 percent low at 0.2 V

.ends rf_transconductor
