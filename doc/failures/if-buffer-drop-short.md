# IF buffer outputs shorted by abutting drops

## Failure

The first drawing of the IF buffer failed its match with the ports outp and outn shorted (``make build/extracted/if_buffer_merged.spice``).

## Cause

The Metal3 drops of the followers' A halves sat 44 um from the centre line and those of the lower sink row's drains 42.5 um from it, both 1.5 um wide. On the right side the follower drop (outp) and the sink drop (outn) touched at one edge over the span where both reach the output rails.

## Fix

The follower drops of the A halves moved to 40 and 56 um from the centre line, which leaves at least 1 um between every pair of drops that share a height. The cell then matched, passed the kit's DRC at the first run, and passed the project's rule script.
