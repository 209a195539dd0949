* ------------------------------------------------------------------------
* lo_buffer.spice  Two-stage CML limiter driving the switching quad
* ------------------------------------------------------------------------

.subckt lo_buffer inp inn outp outn vbn vdd vss

* Junction areas (as, ad, ps, pd) are left at 0 on every MOS, so the PDK
* computes them from w and ng.

* ------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------

* Every VBN mirror is cascoded, because the tail nodes follow VDD and a
* bare 1 um mirror gains about 10 percent from 3.0 to 3.6 V.
Xrcas      vdd      vcas     vss      rppd         w=0.5u l=340u  b=0      $ about 10 uA, feed current is not critical
Xmcastop   vcas     vcas     vcasmid  vss  sg13_hv_nmos w=80u  l=0.9u  ng=4  $ wide, keeps mirror drains near VBN, L of stage 1's cascodes
Xmcasbot   vcasmid  vcasmid  vss      vss  sg13_hv_nmos w=10u  l=1u    ng=1 $ copy of one tail unit

* ------------------------------------------------------------------------
* Input common-mode replica
* ------------------------------------------------------------------------

* one stage scaled to 1/58 of its current
Xrrepshift vdd      reptop   vss      rppd         w=1u   l=270.6u b=0     $ 58 x level shift
Xrrepload  reptop   repcm    vss      rppd         w=1u   l=111.3u b=0     $ 58/2 x one load
Xmrepgate  repcm    repcm    repsrc   vss  sg13_hv_nmos w=26.6u l=0.9u ng=1  $ pair density, so repsrc copies the tail node
Xmrepcas   repsrc   vcas     repsrcc  vss  sg13_hv_nmos w=20u  l=0.9u  ng=1  $ one stage 1 cascode unit
Xmrep      repsrcc  vbn      vss      vss  sg13_hv_nmos w=10u  l=1u    ng=1 $ one 10 uA unit

* bias feed to the LO pins
Xrbiasp    repcm    inp      vss      rppd         w=1u   l=38u   b=0      $ 10 kohm, light on the 100 ohm source
Xrbiasn    repcm    inn      vss      rppd         w=1u   l=38u   b=0

* ------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------

* loads
* Stage 1 drives only stage 2's gates, so its loads are 1.4 kohm for gain,
* with the cross-coupled tail cut to keep its gm R_L. The longer channel
* left less gain, and the single mixer's LO edge at ss depends on it.
Xrshift1   vdd      top1     vss      rppd         w=3u   l=14.71u b=0     $ 0.54 mA x 1.30 kohm = 0.7 V high-level drop, longer than the loads for their top node
Xrload1p   top1     midp     vss      rppd         w=2u   l=10.52u b=0     $ 1.4 kohm, 0.64 V of stage-1 swing
Xrload1n   top1     midn     vss      rppd         w=2u   l=10.52u b=0

* input pair
* The kit draws each instance's L with a fixed sigma, which at 0.45 um
* gave the pair about 1.5 mV of offset per device whatever its area. The
* offset is duty error of the 2 f_LO, so the stage runs at 0.9 um.
Xm1p       midn     inp      tail1    vss  sg13_hv_nmos w=600u l=0.9u  ng=20 $ near weak inversion for gm at 0.23 mA, L for matching
Xm1n       midp     inn      tail1    vss  sg13_hv_nmos w=600u l=0.9u  ng=20
Xmcas1     tail1    vcas     tailc1   vss  sg13_hv_nmos w=920u l=0.9u  ng=46 $ cascode, same finger count as the mirror
Xmtail1    tailc1   vbn      vss      vss  sg13_hv_nmos w=460u l=1u    ng=46 $ 46 units, 0.46 mA

* The cross-coupled pair lifts the gain at 85 C. Its gm R_L reaches about
* 0.86 at ff and -20 C, and the stage latches at 1, so do not enlarge it
* or its tail.
Xmcc1p     midp     midn     cctail1  vss  sg13_hv_nmos w=40u  l=0.9u  ng=2  $ sets the negative conductance
Xmcc1n     midn     midp     cctail1  vss  sg13_hv_nmos w=40u  l=0.9u  ng=2
Xmcccas1   cctail1  vcas     cctailc1 vss  sg13_hv_nmos w=160u l=0.9u  ng=8  $ cascode
Xmcctail1  cctailc1 vbn      vss      vss  sg13_hv_nmos w=80u  l=1u    ng=8  $ 8 units, 0.08 mA, so gm R_L stays as with 12 units on 994 ohm

* ------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------

* loads
Xrshift2   vdd      top2     vss      rppd         w=2u   l=9.04u b=0
Xrload2p   top2     outp     vss      rppd         w=2u   l=7.4u  b=0
Xrload2n   top2     outn     vss      rppd         w=2u   l=7.4u  b=0

* input pair
* Stage 2 stays at 0.45 um. At 0.9 um its gates and drains slowed the LO
* edge at the quad gates at ss from 2.4 to between 3.0 and 3.7 ns, and its
* offset is divided by the gain of stage 1.
Xm2p       outn     midp     tail2    vss  sg13_hv_nmos w=300u l=0.45u ng=30
Xm2n       outp     midn     tail2    vss  sg13_hv_nmos w=300u l=0.45u ng=30
Xmcas2     tail2    vcas     tailc2   vss  sg13_hv_nmos w=460u l=0.45u ng=46
Xmtail2    tailc2   vbn      vss      vss  sg13_hv_nmos w=460u l=1u    ng=46

* cross-coupled pair
Xmcc2p     outp     outn     cctail2  vss  sg13_hv_nmos w=20u  l=0.45u ng=2
Xmcc2n     outn     outp     cctail2  vss  sg13_hv_nmos w=20u  l=0.45u ng=2
Xmcccas2   cctail2  vcas     cctailc2 vss  sg13_hv_nmos w=120u l=0.45u ng=12
Xmcctail2  cctailc2 vbn      vss      vss  sg13_hv_nmos w=120u l=1u    ng=12

.ends lo_buffer
