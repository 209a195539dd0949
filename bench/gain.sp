* RIBMIX gain bench
* ------------------------------------------------------------------------
* gain.sp  Conversion gain and LO edges over the band
* ------------------------------------------------------------------------

.include fixture.spice

.control
set num_threads=1

* The LO edge is read by linear interpolation between time points, so
* this bench keeps 0.1 ns steps. With 0.25 ns steps lo_edge_ns rose by
* 0.036 ns at tt (2.054 to 2.090 ns at LO 40.7 MHz).
tran 0.1n 1.3u 0 0.1n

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
