* ------------------------------------------------------------------------
* contribution.spice  LO path of RIBMIX-IQ loaded by both quads
* ------------------------------------------------------------------------
* Included after the corner's models and a group netlist from
* tcl/contribution.tcl, which holds every subcircuit named here.

.param lo_amp = 0.12
.param lo_mhz = 29.7

* Supply and reference
Vdd     vdd   0      {vdd}
Iref    vdd   iref   20u
Rirefo  iref  0      100meg

* LO source at twice the LO frequency, as at the pair's pins
Vlo     loa   lob    dc 0 sin(0 {lo_amp} {2*lo_mhz*1meg})
Rloa    loa   lop    50
Rlob    lob   lon    50

* Bias and LO path
Xbias   iref vbn vbc vcm vbu vdd 0                   bias
Xlo     lop lon clkp clkn vbn vdd 0                  lo_buffer
Xdiv    clkp clkn divip divin divqp divqn vbn vdd 0  lo_divider
Xdrvi   divip divin logip login vbn vdd 0            lo_driver
Xdrvq   divqp divqn logqp logqn vbn vdd 0            lo_driver

* Quad loads
* Each driver sees its core's quad gates with the RF pair, the quad and
* the loads at their operating point. The trim DAC is left out, because
* it touches only the IF nodes.
Rrfi    rfip  rfin   200
Xrfi    rfip rfin vcm drainip drainin taili vbn vbc 0    rf_transconductor
Xquadi  logip login drainip drainin loadip loadin 0      switching_quad
Xloadi  loadip loadin vdd 0                              load
Rrfq    rfqp  rfqn   200
Xrfq    rfqp rfqn vcm drainqp drainqn tailq vbn vbc 0    rf_transconductor
Xquadq  logqp logqn drainqp drainqn loadqp loadqn 0      switching_quad
Xloadq  loadqp loadqn vdd 0                              load

* The ring starts from one latched state, as in the pair's benches.
.nodeset v(divip)={vdd} v(divin)={vdd-0.6} v(divqp)={vdd} v(divqn)={vdd-0.6}

.control
set num_threads=1
tran 0.25n 0.46u 0 0.25n
let logi = v(logip) - v(login)
let logq = v(logqp) - v(logqn)
write contribution.raw logi logq
.endc
