* RIBMIX noise bench
* ------------------------------------------------------------------------
* noise.sp  DSB noise figure estimate over DC LO phases
* ------------------------------------------------------------------------

.include fixture.spice

.control
set num_threads=1
setplot const
let phase = 0

* Conversion gain
tran 0.1n 2.4u 0 0.1n
let emf    = v(rfa) - v(rfb)
let ifdiff = v(ifp) - v(ifn)
write noise.raw emf ifdiff
let lo_peak = vecmax(v(loa) - v(lob))
set lo_peak = "$&lo_peak"

* Source at 290 K
* The noise factor refers the source to 290 K, so the two source resistors
* are offset from the corner temperature by dtemp. An instance temp does
* not set the temperature that ngspice uses for resistor noise.
let ambient = @rrfa[temp]
let offset  = 16.85 - ambient
alter rrfa dtemp = $&offset
alter rrfb dtemp = $&offset

* Switching states
* ngspice has no periodic noise analysis, so the LO is frozen at 32 DC
* phases and the output noise of each is averaged.
while phase < 32
  let lo_level = $lo_peak * sin(2 * pi * (phase + 0.5) / 32)
  alter vlo dc = $&lo_level
  ac lin 1 10.7meg 10.7meg
  let gain = mag(v(ifp) - v(ifn))
  echo noise_gain $&phase $&gain
  noise v(ifp,ifn) vrf lin 1 10.7meg 10.7meg
  let density = onoise_spectrum
  echo noise_density $&phase $&density
  let phase = phase + 1
end

* IF pole
* With the LO held at its peak, one side of the quad carries the whole
* tail current, so the load node's roll-off shows in a plain AC sweep.
alter vlo dc = $lo_peak
ac dec 40 1meg 1g
let loaddiff = v(xdut.loadp) - v(xdut.loadn)
write noise_pole.raw loaddiff
.endc
