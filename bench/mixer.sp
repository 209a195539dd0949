* RIBMIX mixer bench
* ------------------------------------------------------------------------
* mixer.sp  Whole-circuit conversion gain, current and margins
* ------------------------------------------------------------------------

.include fixture.spice

.control
set num_threads=1
tran 0.25n 1.3u 0 0.25n

* Named probes
let emf    = v(rfa) - v(rfb)
let ifdiff = v(ifp) - v(ifn)
let ifcm   = (v(ifp) + v(ifn)) / 2
let idd    = -i(vdd)
let tail   = v(xdut.tail)
let drainp = v(xdut.drainp)
let drainn = v(xdut.drainn)
let loadp  = v(xdut.loadp)
let loadn  = v(xdut.loadn)
let vcm    = v(xdut.vcm)
let lodiff = v(xdut.logp) - v(xdut.logn)
write mixer.raw emf ifdiff ifcm idd tail drainp drainn loadp loadn vcm lodiff
.endc
