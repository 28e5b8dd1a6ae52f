# Pull-up leakage at minimum length

## Failure

The first sizing of bitcell8t had its pull-ups at 1.5/0.15 um. The ioff bench at ff (1.98 V, 125 C) gives 206 nA per um of off current for a pfet_01v8 at L = 0.15 um, against 0.22 nA per um for the nfet. One cell then leaks 290 nA and the 256 cells about 75 uA, three times the standby limit of 25 uA for the whole macro.

## Cause

In this kit the pfet_01v8 at its minimum length has a far lower threshold at the fast corner than at 0.18 um or more. Its off current falls to 12 nA per um at L = 0.18 um and to 1.2 nA per um at L = 0.2 um. The leakage also jumps between width bins at L = 0.15 um, so it cannot be scaled from a 1 um device.

## Fix

The pull-up length went to 0.2 um. The pull-up sweep in doc/cell.md shows that the critical charge hardly depends on this length, because the drain and gate load of the wide pull-up carries most of it. At 2.25/0.2 um the cell leaks about 2 nA at ff, 125 C.
