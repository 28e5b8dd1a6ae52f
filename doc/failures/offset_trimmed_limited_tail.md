# Trimmed offset with a current-limited tail

## Symptom

This is the first attempt on the trim bench on colcore. The amplifier has a 1/0.5 tail, a pair of four 4/0.4 fingers a side, two 2/0.3 latch NMOS a side, and trim units of a 0.42/0.3 finger on the tail over a 0.42/0.15 switch to dp or dn. offset_trimmed held 5 mV at sf (worst 4.94 mV) but not at tt (2 of 16 over, worst 7.12 mV), fs (3 of 16 over, worst 7.79 mV) or ff (worst 5.42 mV). The raw offset sigma was 5.7 to 6.2 mV over 16 samples against the 3.5 mV target. The sense amplifier document has the table and the runs.

## Figures

`signoff sim signoff/parvis.toml trim --corner C --samples 16` for each corner C, schematic. tt and sf ran on commit 72cd0fc and ss on 7f03b8c, which adds the late read. fs and ff ran while that change went in, and none of their trials needed the late read.

| Corner | Samples | Code range | Raw offset range (mV) | Raw sigma (mV) | Residual at 1.8 V, 27 C (mV) | offset_trimmed, worst (mV) | Over 5 mV | step_cold_mv | step_hot_mv | Trials, mean |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | -3 to +3 | -10.64 to 10.24 | 5.97 | -6.09 to 4.79 | 7.12 (sample 11, 1.62 V, -40 C) | 2 | 1.79 to 2.69 | 2.04 to 2.94 | 56 |
| ss | 16 | -9 to +11 | -12.54 to 11.41 | 6.90 | -4.47 to 3.98 | 7.00 (sample 1, 1.62 V, -40 C) | 2 | 0.30 to 1.05 | 0.48 to 1.19 | 57 |
| ff | 16 | -2 to +2 | -8.88 to 8.93 | 5.20 | -4.96 to 3.01 | 5.42 (sample 8, 1.98 V, 125 C) | 1 | 3.34 to 4.35 | 3.64 to 4.64 | 57 |
| sf | 16 | -2 to +2 | -10.04 to 10.76 | 5.68 | -4.79 to 2.84 | 4.94 (sample 6, 1.62 V, 125 C) | 0 | 4.49 to 5.78 | 4.67 to 5.88 | 59 |
| fs | 16 | -15 to +13 | -10.71 to 9.90 | 6.17 | -4.31 to 5.44 | 7.79 (sample 16, 1.62 V, -40 C) | 3 | -0.14 to 0.39 | 0.03 to 0.63 | 58 |

Steps are from the four samples with seeds 1, 5, 9 and 13, at the corner's own supply. The bench took 773 to 834 CPU s for 16 samples, 48 to 52 CPU s a sample, with 56 to 59 trials a sample on average.

The offset_trimmed row held at sf but not at tt, fs, ff and ss.

- The step per LSB follows the corner's NMOS threshold, from about 0.3 mV at fs to 5 mV at sf. At fs and ss the code range covers too little, and at sf one LSB of rounding is already 2.5 mV.
- The raw sigma is 5 to 6 mV, against a target of 3.5 mV, mostly from the pair's factor of 1.6.
- On some draws the bits are far from binary, so the search stops a code or two off and leaves 4 to 7 mV at 1.8 V and 27 C. Sample 11 holds code -1 in every attempt. With those sizes its bits weigh 6.6 mV (bit 0) and 0.9 mV (bit 1) on the inp side, and 1.25, 8.63 and 11.1 mV (bits 0, 1 and 2) on the inn side, bisected in a read at tt, 1.8 V and 27 C with the bench's own draw for that sample.


## Cause

Three causes show in the runs.

- The step per LSB follows the corner's NMOS threshold. With no mismatch it is 2.49 mV at tt. On the trim bench it is 4.5 to 5.9 mV at sf, 3.3 to 4.6 mV at ff and -0.1 to 0.6 mV at fs, and the kit's continuous corners shift the nfet_01v8 threshold by -27 mV (sf), -15 mV (ff), +15 mV (ss) and +27 mV (fs). At fs the code hardly moves the offset, so samples run to code 15 and keep 5 to 8 mV. Changing the latch PMOS (0.75 to 3 um), the reset PMOS (0.42 to 2 um), the decode (four times wider) or the tail (1 to 4 um) each moved the step at ss and sf by under 15% in a scratch deck. A wider unit switch (1.26 um against 0.42 um) moved the step at 1.8 V and 27 C from +0.22 to -1.20 mV at fs and from 3.82 to 2.51 mV at sf in the same deck, so the switch's own channel charge is the term that opposes the unit's current. Once dp falls, the enabled switch fills its channel from dp and its inner node and slows the side that it should help. A higher threshold lowers the unit's current while that charge stays, so the step falls towards zero and then changes sign. A 0.42/0.15 finger, which carries more current, did not help: it gave 0.03 mV at tt, 3.74 mV at sf and -0.96 mV at fs in the same deck, so the balance is not set by the unit's current alone.
- The pair's factor is 1.6, against 1.36 for the first amplifier on the same deck. The pair and the unit fingers put about 8 um2 of gate a side on data lines of a few tens of fF, and the kickback of that gate cancels part of any split on the lines while a shift in the pair's own gate stays whole. More pair area buys little, because the factor grows with it.
- The half unit's weight is a balance of its current against its channel charge (failure note "Trim: half unit on a long finger"). It rounds at 0.58 LSB at tt with no mismatch (0.66 at sf and 0.70 at ff). On tt sample 11 the search stopped at code -1 for a raw offset of -7.3 mV, two codes short, and the held code left -6.1 mV at 1.8 V and 27 C. A test-mode trial differs from a read only in tm, which turns on the half unit, and in the idle split device, so the half unit's mismatch is the likely cause. The two have not been separated yet. The same draw rebuilt later shows single units differing by several times in weight, which accounts for this code without the half unit (failure note "Trimmed offset with a larger unit switch").

## Next fix

Find the terms of the step first, with node charges of an enabled and a disabled unit through the decision at fs and sf, and then size the unit so that its current outweighs the charge of its switch at every corner. Each candidate should pass the sensitivity command's step table at fs and sf before it goes to the trim bench. Then make the half unit a copy of the unit's own devices so that its weight tracks the unit, for example by making the LSB two unit fingers and the half unit one. The gate area on the data lines should shrink before the pair grows again.
