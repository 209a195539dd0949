* ------------------------------------------------------------------------
* trim_dac.spice  Sign-magnitude current DAC for the offset trim
* ------------------------------------------------------------------------
* The kit's MOS subcircuits compute junction areas from w and ng, so none
* are given here.

.subckt trim_dac outp outn b0 b1 b2 b3 b4 sign vbu vbc vdd vss

* ------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------
* The first inverter of each pair drives the off switch and the second
* the on switch, so a pin sees one small gate and nothing else.

Xinvn0a off0  b0    vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ minimum load on the pin
Xinvp0a off0  b0    vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ twice the NMOS for a mid-rail trip
Xinvn0b on0   off0  vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ static gate drive only
Xinvp0b on0   off0  vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as Xinvp0a

Xinvn1a off1  b1    vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ as bit 0
Xinvp1a off1  b1    vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as bit 0
Xinvn1b on1   off1  vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ as bit 0
Xinvp1b on1   off1  vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as bit 0

Xinvn2a off2  b2    vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ as bit 0
Xinvp2a off2  b2    vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as bit 0
Xinvn2b on2   off2  vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ as bit 0
Xinvp2b on2   off2  vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as bit 0

Xinvn3a off3  b3    vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ as bit 0
Xinvp3a off3  b3    vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as bit 0
Xinvn3b on3   off3  vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ as bit 0
Xinvp3b on3   off3  vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as bit 0

Xinvn4a off4  b4    vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ as bit 0
Xinvp4a off4  b4    vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as bit 0
Xinvn4b on4   off4  vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ as bit 0
Xinvp4b on4   off4  vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as bit 0

Xinvnsa pos   sign  vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ as bit 0
Xinvpsa pos   sign  vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as bit 0
Xinvnsb neg   pos   vss   vss sg13_hv_nmos w=1u    l=0.45u ng=1   $ as bit 0
Xinvpsb neg   pos   vdd   vdd sg13_hv_pmos w=2u    l=0.4u  ng=1   $ as bit 0

* ------------------------------------------------------------------------
* Binary sinks
* ------------------------------------------------------------------------
* Every bottom finger is the unit, a tenth of the VBU diode finger for
* finger, so the weights rest on finger count alone. The unit is kept at
* w 2u l 2u because a longer unit of the same W/L reads about 8 percent
* high against the l 2u diode and takes the total over 35 uA.

Xsink0  foot0 vbu   vss   vss sg13_hv_nmos w=2u    l=2u    ng=1   $ unit near 1.1 uA, 3.5 mV Vth sigma
Xsink1  foot1 vbu   vss   vss sg13_hv_nmos w=4u    l=2u    ng=2   $ 2 units
Xsink2  foot2 vbu   vss   vss sg13_hv_nmos w=8u    l=2u    ng=4   $ 4 units
Xsink3  foot3 vbu   vss   vss sg13_hv_nmos w=16u   l=2u    ng=8   $ 8 units
Xsink4  foot4 vbu   vss   vss sg13_hv_nmos w=32u   l=2u    ng=16  $ 16 units

Xcasc0  leg0  vbc   foot0 vss sg13_hv_nmos w=1.1u  l=0.5u  ng=1   $ VBC diode density, foot near 0.25 V
Xcasc1  leg1  vbc   foot1 vss sg13_hv_nmos w=2.2u  l=0.5u  ng=2   $ 2 units
Xcasc2  leg2  vbc   foot2 vss sg13_hv_nmos w=4.4u  l=0.5u  ng=4   $ 4 units
Xcasc3  leg3  vbc   foot3 vss sg13_hv_nmos w=8.8u  l=0.5u  ng=8   $ 8 units
Xcasc4  leg4  vbc   foot4 vss sg13_hv_nmos w=17.6u l=0.5u  ng=16  $ 16 units

* ------------------------------------------------------------------------
* Bit switches
* ------------------------------------------------------------------------
* An off bit dumps its current to VDD, so every sink keeps conducting and
* no cascode has to settle when the code changes.

Xon0    sum   on0   leg0  vss sg13_hv_nmos w=2u    l=0.5u  ng=1   $ small Vgs keeps the leg near the load node
Xoff0   vdd   off0  leg0  vss sg13_hv_nmos w=2u    l=0.5u  ng=1   $ matches Xon0
Xon1    sum   on1   leg1  vss sg13_hv_nmos w=2u    l=0.5u  ng=1   $ as bit 0
Xoff1   vdd   off1  leg1  vss sg13_hv_nmos w=2u    l=0.5u  ng=1   $ as bit 0
Xon2    sum   on2   leg2  vss sg13_hv_nmos w=2u    l=0.5u  ng=1   $ as bit 0
Xoff2   vdd   off2  leg2  vss sg13_hv_nmos w=2u    l=0.5u  ng=1   $ as bit 0
Xon3    sum   on3   leg3  vss sg13_hv_nmos w=4u    l=0.5u  ng=1   $ 8.8 uA
Xoff3   vdd   off3  leg3  vss sg13_hv_nmos w=4u    l=0.5u  ng=1   $ matches Xon3
Xon4    sum   on4   leg4  vss sg13_hv_nmos w=8u    l=0.5u  ng=2   $ 17.6 uA
Xoff4   vdd   off4  leg4  vss sg13_hv_nmos w=8u    l=0.5u  ng=2   $ matches Xon4

* ------------------------------------------------------------------------
* Sign steering
* ------------------------------------------------------------------------

Xsteern outn  pos   sum   vss sg13_hv_nmos w=10u   l=0.5u  ng=2   $ full scale with 70 mV drop at ss_cold
Xsteerp outp  neg   sum   vss sg13_hv_nmos w=10u   l=0.5u  ng=2   $ matches Xsteern

.ends trim_dac
