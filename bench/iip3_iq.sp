* RIBMIX-IQ two-tone bench
* ------------------------------------------------------------------------
* iip3_iq.sp  Input IIP3 of both outputs, tones at 18.9 and 19.1 MHz
* ------------------------------------------------------------------------

.include fixture_iq.spice
.include nodeset_iq.spice

* 2 f_LO stays at 59.4 MHz, so it is set apart from the first tone.
.param rf_mhz  = 18.9
.param rf_amp  = 0.025
.param rf2_mhz = 19.1
.param rf2_amp = 0.025
.param if_mhz  = 10.8

.control
set num_threads=1
tran 0.25n 5.5u 0 0.25n
let emf = v(rfa) - v(rfb)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
write iip3_iq.raw emf ifi ifq
.endc
