* ------------------------------------------------------------------------
* sources_iq.spice  Sources and IF loads at the RIBMIX-IQ pins
* ------------------------------------------------------------------------

.param rf_amp    = 0.01
.param rf_mhz    = 19
.param rf2_amp   = 0
.param rf2_mhz   = 19.1
.param image_amp = 0
.param lo_amp    = 0.12
.param if_mhz    = 10.7

* Supply
Vdd     vdd  0     {vdd}

* Reference current
* The chip's reference has a finite output resistance. Without it the
* IREF node has no DC path but the bias block's 50 kohm rppd, and the
* operating point of the pair often needed source stepping.
Iref    vdd  iref  20u
Rirefo  iref 0     100meg

* RF source
* A floating 200 ohm source, so the pins keep their own common mode.
Vrf     rfa  rfm   dc 0 ac 1 sin(0 {rf_amp} {rf_mhz*1meg})
Vrf2    rfm  rfi   dc 0 sin(0 {rf2_amp} {rf2_mhz*1meg})
Vimage  rfi  rfb   dc 0 sin(0 {image_amp} {(rf_mhz+2*if_mhz+2.14)*1meg})   $ image plus two bins of the 10-period window
Rrfa    rfa  rfp   100
Rrfb    rfb  rfn   100

* LO source at twice the LO frequency
Vlo     loa  lob   dc 0 sin(0 {lo_amp} {2*(rf_mhz+if_mhz)*1meg})
Rloa    loa  lop   50
Rlob    lob  lon   50

* Trim pins
* Each pin steps to its level 1 ns into the transient, so that every
* operating point is solved at code 0. At some other codes the operating
* point failed to converge at ff, while code 0 converged at every corner
* and sample. A bench sets a code by alterparam and reset.
.param trimi0_v = 0 trimi1_v = 0 trimi2_v = 0 trimi3_v = 0 trimi4_v = 0 trimi5_v = 0
.param trimq0_v = 0 trimq1_v = 0 trimq2_v = 0 trimq3_v = 0 trimq4_v = 0 trimq5_v = 0
Vtrimi0 ti0  0     pwl(0 0 1n 0 1.1n {trimi0_v})
Vtrimi1 ti1  0     pwl(0 0 1n 0 1.1n {trimi1_v})
Vtrimi2 ti2  0     pwl(0 0 1n 0 1.1n {trimi2_v})
Vtrimi3 ti3  0     pwl(0 0 1n 0 1.1n {trimi3_v})
Vtrimi4 ti4  0     pwl(0 0 1n 0 1.1n {trimi4_v})
Vtrimi5 ti5  0     pwl(0 0 1n 0 1.1n {trimi5_v})
Vtrimq0 tq0  0     pwl(0 0 1n 0 1.1n {trimq0_v})
Vtrimq1 tq1  0     pwl(0 0 1n 0 1.1n {trimq1_v})
Vtrimq2 tq2  0     pwl(0 0 1n 0 1.1n {trimq2_v})
Vtrimq3 tq3  0     pwl(0 0 1n 0 1.1n {trimq3_v})
Vtrimq4 tq4  0     pwl(0 0 1n 0 1.1n {trimq4_v})
Vtrimq5 tq5  0     pwl(0 0 1n 0 1.1n {trimq5_v})
Rtrimi0 ti0  trimi0 10k
Rtrimi1 ti1  trimi1 10k
Rtrimi2 ti2  trimi2 10k
Rtrimi3 ti3  trimi3 10k
Rtrimi4 ti4  trimi4 10k
Rtrimi5 ti5  trimi5 10k
Rtrimq0 tq0  trimq0 10k
Rtrimq1 tq1  trimq1 10k
Rtrimq2 tq2  trimq2 10k
Rtrimq3 tq3  trimq3 10k
Rtrimq4 tq4  trimq4 10k
Rtrimq5 tq5  trimq5 10k

* IF amplifier inputs
Xrifi   ifip ifil  0  rppd     w=2u    l=7.47u b=0   $ 1 kohm differential
Vifil   ifil ifin  0
Xcifip  ifip 0        cap_cmim w=36.5u l=36.5u       $ 2 pF
Xcifin  ifin 0        cap_cmim w=36.5u l=36.5u
Xrifq   ifqp ifql  0  rppd     w=2u    l=7.47u b=0
Vifql   ifql ifqn  0
Xcifqp  ifqp 0        cap_cmim w=36.5u l=36.5u
Xcifqn  ifqn 0        cap_cmim w=36.5u l=36.5u
