* ------------------------------------------------------------------------
* sources.spice  Sources and IF load at the RIBMIX pins
* ------------------------------------------------------------------------
* Shared by the transistor fixture and the model's deck, so that both see
* the same source impedances and the same IF amplifier input.

.param rf_amp  = 0.01
.param rf_mhz  = 19
.param rf2_amp = 0
.param rf2_mhz = 19.1
.param lo_amp  = 0.12
.param if_mhz  = 10.7

* Supply
Vdd     vdd  0     {vdd}

* Reference current
Iref    vdd  iref  20u

* RF source
* A floating 200 ohm source, so the pins keep their own common mode.
Vrf     rfa  rfm   dc 0 ac 1 sin(0 {rf_amp} {rf_mhz*1meg})
Vrf2    rfm  rfb   dc 0 sin(0 {rf2_amp} {rf2_mhz*1meg})
Rrfa    rfa  rfp   100
Rrfb    rfb  rfn   100

* LO source
Vlo     loa  lob   dc 0 sin(0 {lo_amp} {(rf_mhz+if_mhz)*1meg})
Rloa    loa  lop   50
Rlob    lob  lon   50

* Trim pins
Vtrim0  t0   0     0
Vtrim1  t1   0     0
Vtrim2  t2   0     0
Vtrim3  t3   0     0
Vtrim4  t4   0     0
Vtrim5  t5   0     0
Rtrim0  t0   trim0 10k
Rtrim1  t1   trim1 10k
Rtrim2  t2   trim2 10k
Rtrim3  t3   trim3 10k
Rtrim4  t4   trim4 10k
Rtrim5  t5   trim5 10k

* IF amplifier input
* Vifl reads the load current, so the model fit can measure the load.
Xrif    ifp  ifl   0  rppd     w=2u    l=7.47u b=0   $ 1 kohm differential
Vifl    ifl  ifn   0
Xcifp   ifp  0        cap_cmim w=36.5u l=36.5u       $ 2 pF
Xcifn   ifn  0        cap_cmim w=36.5u l=36.5u
