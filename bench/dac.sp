* RIBMIX trim DAC bench
* ------------------------------------------------------------------------
* dac.sp  IF offset at the codes that show each trim bit
* ------------------------------------------------------------------------

.include fixture.spice

.param rf_amp  = 0

.control
set num_threads=1
let supply = 0
op
let supply = v(vdd)

* Code sweep
* Each code is one transient with the LO running; the pins are stepped by
* alter, so the circuit and its mismatch draw stay as parsed.
foreach code 0 1 -1 2 -2 4 -4 8 -8 15 -15 16 -16 31 -31
  let magnitude = abs($code)
  let level0 = supply * (floor(magnitude / 1) - 2 * floor(magnitude / 2))
  let level1 = supply * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let level2 = supply * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let level3 = supply * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let level4 = supply * (floor(magnitude / 16) - 2 * floor(magnitude / 32))
  let level5 = supply * ($code lt 0)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  alter vtrim5 dc = $&level5
  tran 0.25n 0.34u 0 0.25n
  let ifdiff = v(ifp) - v(ifn)
  write dac_{$code}.raw ifdiff
end
.endc
