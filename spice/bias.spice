* ------------------------------------------------------------------------
* bias.spice  Mirror tree, cascode bias and RF common-mode replica
* ------------------------------------------------------------------------
* The kit's MOS subcircuits compute junction areas from w and ng, so none
* are given here.

.subckt bias iref vbn vbc vcm vbu vdd vss

* Reference diode
Xrin    iref   vbn    vss         rppd         w=1u   l=193u  b=0   $ 50 kohm, lifts the IREF pin 1 V above VBN for Xsinkc
Xref    vbn    vbn    refs   vss  sg13_hv_nmos w=50u  l=1u    ng=4  $ upper half of a stack of 86 um2, a quarter of the 20/1 diode's threshold variance at the tails' L
Xrefb   refs   vbn    vss    vss  sg13_hv_nmos w=36u  l=1u    ng=4  $ width sets VBN within 1.2 percent of a 20/1 diode over the corners

* PMOS mirror feeding the local legs
Xsinkl  sinkd  vbn    sinksl vss  sg13_hv_nmos w=25u  l=1u    ng=2  $ 20 uA copy of IREF as two half stacks of the diode, drawn on either side of it
Xsinklb sinksl vbn    vss    vss  sg13_hv_nmos w=18u  l=1u    ng=2
Xsinkr  sinkd  vbn    sinksr vss  sg13_hv_nmos w=25u  l=1u    ng=2
Xsinkrb sinksr vbn    vss    vss  sg13_hv_nmos w=18u  l=1u    ng=2
Xsinkc  pgate  iref   sinkd  vss  sg13_hv_nmos w=20u  l=1u    ng=2  $ holds the copy near the diode's Vds, so CLM does not lift it
Xpdiode pgate pgate vdd vdd sg13_hv_pmos w=40u  l=2u   ng=4   $ 20 uA, long L for matching
Xpcas   vbc  pgate vdd  vdd sg13_hv_pmos w=20u  l=2u   ng=2   $ 10 uA into the cascode-bias diode
Xprep   vcm  pgate vdd  vdd sg13_hv_pmos w=60u  l=2u   ng=6   $ 30 uA into the common-mode replica
Xpdac   vbu  pgate vdd  vdd sg13_hv_pmos w=22u  l=2u   ng=2   $ 11 uA into the DAC unit reference

* Cascode bias
Xcdiode vbc  vbc  vss  vss  sg13_hv_nmos w=1.5u l=1u   ng=1   $ seven times the unit density, holds the tail bottom near 0.25 V

* RF common-mode replica
Xrep    vcm  vcm  rtop vss  sg13_hv_nmos w=7u   l=0.45u ng=1  $ one twentieth of a pair device at one twentieth of its current
Xrrep   rtop vss  vss       rppd         w=1u   l=58u   b=0   $ 15 kohm at 30 uA stands in for the 0.45 V tail top

* DAC unit reference
Xudiode vbu  vbu  vss  vss  sg13_hv_nmos w=20u  l=2u   ng=2   $ ten DAC units of w 2u l 2u at 1.1 uA each

.ends bias
