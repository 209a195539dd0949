* RIBMIX-IQ trim DAC bench
* ------------------------------------------------------------------------
* dac_iq.sp  I and Q offsets at the codes that show each trim bit
* ------------------------------------------------------------------------

.include fixture_iq.spice
.include nodeset_iq.spice

.param rf_amp = 0

.control
set num_threads=1
let supply = 0
op
let supply = v(vdd)

* Code sweep
* Both outputs take the same code in each transient, since each offset
* depends on its own code alone. The pins are stepped by alter, so the
* circuit and its mismatch draw stay as parsed.
foreach code 0 1 -1 2 -2 4 -4 8 -8 15 -15 16 -16 31 -31
  let magnitude = abs($code)
  let level0 = supply * (floor(magnitude / 1) - 2 * floor(magnitude / 2))
  let level1 = supply * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let level2 = supply * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let level3 = supply * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let level4 = supply * (floor(magnitude / 16) - 2 * floor(magnitude / 32))
  let level5 = supply * ($code lt 0)
  alter vtrimi0 dc = $&level0
  alter vtrimi1 dc = $&level1
  alter vtrimi2 dc = $&level2
  alter vtrimi3 dc = $&level3
  alter vtrimi4 dc = $&level4
  alter vtrimi5 dc = $&level5
  alter vtrimq0 dc = $&level0
  alter vtrimq1 dc = $&level1
  alter vtrimq2 dc = $&level2
  alter vtrimq3 dc = $&level3
  alter vtrimq4 dc = $&level4
  alter vtrimq5 dc = $&level5
  tran 0.25n 0.34u 0 0.25n
  let ifi = v(ifip) - v(ifin)
  let ifq = v(ifqp) - v(ifqn)
  write dac_{$code}.raw ifi ifq
end
.endc
