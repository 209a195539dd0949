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
* depends on its own code alone. The pin levels are parameters of step
* sources, set by alterparam and reset, so each transient starts from the
* parsed circuit with its mismatch draw and solves its operating point at
* code 0 before the pins step (sources_iq.spice).
foreach code 0 1 -1 2 -2 4 -4 8 -8 15 -15 16 -16 31 -31
  let magnitude = abs($code)
  let level0 = supply * (floor(magnitude / 1) - 2 * floor(magnitude / 2))
  let level1 = supply * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let level2 = supply * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let level3 = supply * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let level4 = supply * (floor(magnitude / 16) - 2 * floor(magnitude / 32))
  let level5 = supply * ($code lt 0)
  alterparam trimi0_v = $&level0
  alterparam trimi1_v = $&level1
  alterparam trimi2_v = $&level2
  alterparam trimi3_v = $&level3
  alterparam trimi4_v = $&level4
  alterparam trimi5_v = $&level5
  alterparam trimq0_v = $&level0
  alterparam trimq1_v = $&level1
  alterparam trimq2_v = $&level2
  alterparam trimq3_v = $&level3
  alterparam trimq4_v = $&level4
  alterparam trimq5_v = $&level5
  reset
  tran 0.25n 0.34u 0 0.25n
  let ifi = v(ifip) - v(ifin)
  let ifq = v(ifqp) - v(ifqn)
  write dac_{$code}.raw ifi ifq
end
.endc
