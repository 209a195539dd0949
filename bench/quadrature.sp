* RIBMIX-IQ quadrature bench
* ------------------------------------------------------------------------
* quadrature.sp  Image rejection, gains, LO drive and current
* ------------------------------------------------------------------------

.include fixture_iq.spice
.include nodeset_iq.spice

.param image_amp = 0.01

.control
set num_threads=1
tran 0.25n 1.24u 0 0.25n

* Named probes
let emf_wanted = v(rfa) - v(rfm)
let emf_image  = v(rfi) - v(rfb)
let ifi        = v(ifip) - v(ifin)
let ifq        = v(ifqp) - v(ifqn)
let idd        = -i(vdd)
let logi       = v(xdut.logip) - v(xdut.login)
let logq       = v(xdut.logqp) - v(xdut.logqn)
write quadrature.raw emf_wanted emf_image ifi ifq idd logi logq
.endc
