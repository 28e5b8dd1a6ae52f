# Row driver leakage at minimum PMOS length

## Failure

The first cut of the periphery drew every PMOS at L = 0.15 um. At ff, 1.98 V and 125 C one idle rowdrv then drew 2.1 uA, so the 16 row drivers alone took 34 uA against the standby limit of 25 uA for the whole macro. The flip-flop drew 0.68 uA and coldec 2.8 uA.

## Cause

In standby rd and wr are low, so the wide PMOS of both drivers (12.5 um together) are off with the full supply across them. A pfet_01v8 at L = 0.15 um leaks 224 nA per um at ff and 125 C, against 0.22 nA per um for the nfet. The same bin leaks 8.2 nA per um at L = 0.18 um and 1.2 nA per um at L = 0.2 um, while the on current falls by only 9% and 22% (ff) or 23% and 34% (ss).

## Fix

Every PMOS of dff, predec2, rowdrv, delayline, coldec and wrdrv is now at L = 0.18 um (the long-L stages of the delay line stay at 0.36 um), and the row driver PMOS were widened by about 12% to keep the edges. One rowdrv now leaks 20 nA at ff and 125 C, and the whole periphery less than 1 uA. The precharge and mux PMOS stay at 0.15 um, because in standby they are on or see no voltage.
