# LO buffer edge too slow at ss

## Failure

A two-stage LO buffer of plain resistor-loaded pairs, at 1.2 mA in all, gave a 10 to 90 percent edge of 3.0 to 3.3 ns at the quad gates at ss with a 120 mV peak LO at 40.7 MHz, against the 2.5 ns target, for every pair width tried. With simple 1 um tail mirrors the stage current also rose about 10 percent from 3.0 to 3.6 V, so the ff current limit capped the ss swing below 1.0 V pp.

## Cause

A 120 mV peak sine at 40.7 MHz does not drive the first pair hard, and the 0.5 to 0.6 pF quad gate load per side is large against the 1 kohm loads. Widening the pair added as much capacitance as gain.

## Fix

Each stage has a cross-coupled pair of 12 units (0.12 mA of the 0.58 mA stage current), with gm R_L of 0.86 at ff, below the latch point of 1. The tails are cascoded from a resistor-fed diode stack, which holds the tail currents within about 1 percent over the corners. The LO buffer block simulation then gave edges of 2.30, 2.48, 1.94 and 2.37 ns at tt, ss, ss_cold and ff, with swings of 1.05 to 1.27 V pp. The ss edge keeps only 0.7 percent of margin, and no mismatch run of the cross-coupled pairs has been made.
