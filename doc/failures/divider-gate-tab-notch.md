# Metal2 notch at the divider's hold-pair gate tabs

## Failure

The first drawing of the LO divider failed the kit's DRC with 16 errors of rule M2.b (0.21 um Metal2 space or notch), at the gate tabs that take each hold-pair half's outer gate bar to its drain rail, in both latches (`signoff run signoff/lo_divider.toml --only drawn -j 2`).

## Cause

Each tab was a 0.45 um strip of Metal2 from the edge of the gate bar, ending 0.11 um short of the Metal2 pad that the generator draws round the first gate via. The tab, the bar and that pad formed a notch narrower than the rule.

## Fix

The Metal2 of every gate tab in the pair row, inward and outward, covers the whole length of its gate bar from the bar to the pad beside the ring, while its Metal3 lane keeps its width (0.45 um beside a hold-pair drain lane). The divider then passed the kit's DRC with no error, and LVS matched as before.
