* RIBMIX-IQ divider start-up bench
* ------------------------------------------------------------------------
* divider.sp  Time from the operating point to full I and Q swing
* ------------------------------------------------------------------------

.include fixture_iq.spice

.param rf_amp = 0

* Probe of the latch's impedance, open in the transient
Iprobe  xdut.divip xdut.divin dc 0 ac 1

.control
set num_threads=1
op

* Latch noise current at the operating point
ac lin 1 40meg 40meg
let impedance = mag(v(xdut.divip) - v(xdut.divin))
noise v(xdut.divip, xdut.divin) vrf lin 1 40meg 40meg
setplot noise1
let latch_noise_pa = 1e12 * onoise_spectrum / ac1.impedance
print latch_noise_pa
destroy all

tran 0.25n 0.4u 0 0.25n
let logi = v(xdut.logip) - v(xdut.login)
let logq = v(xdut.logqp) - v(xdut.logqn)
write divider.raw logi logq
.endc
