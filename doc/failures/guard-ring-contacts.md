# Guard rings that share contact strips

## Failure

While the bias block and the LO buffer were drawn, the kit's DRC found 173 to 315 errors each of CntB.a1, CntB.b, CntB.b2 and CntB.h1 where guard rings of different heights shared a contact strip, and pSD.i, pSD.i1, pSD.j and pSD.j1 errors where a MOS generator was called with botc 0 or topc 0.

## Cause

Two rings share a strip cleanly only where their contact rows line up, which holds for rings of equal height. Rings of different heights, such as MOS rings of different w or rppd rings of different l, put two contact rows side by side at a spacing that the kit's contact-bar rules refuse. With botc or topc 0 the generator draws the ring's implant too close to the gate.

## Fix

Rings of equal height share their strips, and rings of different heights stand 1 um apart and are joined on Metal1. Every ring keeps the generator's default contacts on both sides. Both blocks then passed the kit's DRC with no error (``signoff run signoff/bias.toml`` and ``signoff run signoff/lo_buffer.toml``, each SIGNOFF PASS).
