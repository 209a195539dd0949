* RIBMIX test case: a known tone in ngspice raw files
* ------------------------------------------------------------------------
* tone.sp  Known 10.7 MHz tone for the raw reader tests
* ------------------------------------------------------------------------

Vtone   tone 0 dc 0.05 sin(0 0.25 10.7meg)
Rtone   tone 0 1k

.control
set num_threads=1
tran 0.1n 2.4u 0 0.1n
write tone_binary.raw v(tone)
set filetype=ascii
write tone_ascii.raw v(tone)
.endc
.end
