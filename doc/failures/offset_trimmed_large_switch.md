# Trimmed offset with a larger unit switch

## Symptom

This is the third attempt on the trim bench on colcore, after the failure note "Trimmed offset with wide unit fingers". The unit switch went from 0.42/0.15 to 0.84/0.3 (55 to 12.4 mV of Vt sigma by the kit's formula), the half unit's switch with it, the unit finger to 1.68/0.4 and the half-unit finger to 1.47/0.55. With no mismatch the step points of `python3 -m measure.sensitivity --steps`, on an edited copy of the schematic netlist, gave 3.94 mV/LSB at fs and 5.05 mV/LSB at sf (1.8 V, 27 C), and a half unit of 0.63 and 0.34 LSB. With a 1.26/0.4 finger over the same switch the step fell to 1.09 and 2.27 mV but the half unit turned negative, and a 0.84/0.15 switch under a 1.26/0.4 finger gave 2.26 and 3.85 mV.

On the trim bench (`signoff sim signoff/parvis.toml trim --corner C --samples 16`, schematic):

| Corner | Code range | Raw offset range (mV) | Raw sigma (mV) | Residual at 1.8 V, 27 C (mV) | offset_trimmed, worst (mV) | Over 5 mV | step_cold_mv | step_hot_mv |
|---|---|---|---|---|---|---|---|---|
| fs | -3 to +3 | -18.04 to 16.23 | 9.94 | -6.91 to 5.44 | 7.38 (sample 11, 1.62 V, -40 C) | 4 | 3.48 to 4.68 | 3.16 to 4.29 |
| tt | -3 to +2 | -18.99 to 17.29 | 10.31 | -6.91 to 5.28 | 7.75 (sample 11, 1.62 V, -40 C) | 3 | 4.18 to 5.46 | 3.57 to 4.76 |

The other corners were not run, and neither was the access time. `python3 -m measure.sensitivity --corner tt --no-groups --charge --netlist ...` on the edited netlist gives 395.0 fC for colcore and 39.4 fC for the sae driver, 434.4 fC a read against 312.8 fC for the first attempt.

## Cause

- tt sample 11 held code -1 for a raw offset of -10.93 mV, as it did in the first two attempts. Bisected again with its own draw: -10.92 mV at code 0, -6.97 mV at code -1, +3.50 mV at code -2 and +6.46 mV at code -3. Bit 0 is worth 3.95 mV and bit 1 is worth 14.4 mV, so bit 1 is 3.7 times bit 0 instead of 2. The same draw rebuilt with the first attempt's sizes reproduces that attempt's figures (-7.32 mV at code 0, -6.07 mV at code -1) and gives bit weights of 6.6 mV (bit 0) and 0.9 mV (bit 1) on the inp side, and 1.25, 8.63 and 11.1 mV (bits 0, 1 and 2) on the inn side. So single units differ by several times in weight, and the larger switch narrowed that spread (bit 1 over bit 0 on the inn side went from 6.9 to 3.7) without removing it. The unit's weight is a small difference of its current and its switch's channel charge, so a Vt shift of either moves it far. Whether the rest comes from the fingers or from the decode of each bit (its NOR2 and code inverter, whose enable droops while the tail falls, failure note "Trim decode: enable droop while the tail falls") has not been separated.
- The fingers now carry 12.6 um2 of gate a side on the data lines, and the raw sigma grew again, to 10 mV.
- The step is 3.2 to 5.5 mV on the bench, so one LSB of rounding is 1.6 to 2.7 mV. The second and third attempts traded the step's spread over the corners against its size, and neither reached 1.2 to 1.5 mV.

## Next fix

Find what sets the unit weights in sample 11 first: rerun that draw with the mismatch of the decode, the switches and the fingers turned off one group at a time. A unit whose current outweighs its switch's charge several times over, rather than by a small margin, should hold its weight under mismatch. Then bring the finger area on the data lines back towards the first attempt's 2 um2 a side, for example with a narrower finger on a longer switch, and check each candidate's step at fs and sf and the half unit before the trim bench. The first attempt's sizes stay in the design until then, because they have the lowest worst figure over every corner, the smallest gate on the lines, the least charge a read and a measured access time.
