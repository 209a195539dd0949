# TopVia1 enclosure in the load

## Failure

The first drawing of the load failed the kit's DRC with 12 errors of rule TV1.d (TopMetal1 must enclose TopVia1 by 0.42 um) at the via stacks that take the capacitor buses down to Metal3.

## Cause

The via stack was painted as one rectangle for every via, as large as the TopMetal1 bus it hangs from, and Magic's cut array keeps a smaller margin than the rule.

## Fix

The TopVia1 area is drawn 0.5 to 0.6 um inside the bus on every side. The load then passed DRC with no error (`signoff run` on a configuration of the load alone, `--only drc`).
