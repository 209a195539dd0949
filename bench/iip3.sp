* RIBMIX two-tone bench
* ------------------------------------------------------------------------
* iip3.sp  Input IIP3 with tones at 18.9 and 19.1 MHz
* ------------------------------------------------------------------------

.include fixture.spice

* The LO stays at 29.7 MHz, so it is set apart from the first tone.
.param rf_mhz  = 18.9
.param rf_amp  = 0.025
.param rf2_mhz = 19.1
.param rf2_amp = 0.025
.param if_mhz  = 10.8

.control
set num_threads=1
tran 0.25n 5.5u 0 0.25n
let emf    = v(rfa) - v(rfb)
let ifdiff = v(ifp) - v(ifn)
write iip3.raw emf ifdiff
.endc
