# Trimmed offset with wide unit fingers

## Symptom

This is the second attempt on the trim bench on colcore. Against the first attempt (failure note "Trimmed offset with a current-limited tail"), only the trim fingers changed: the unit finger went from 0.42/0.3 to 1.26/0.4 and the half-unit finger from 0.42/0.39 to 1.1/0.55. The unit switches stayed at 0.42/0.15.

We picked the sizes from the step points of `python3 -m measure.sensitivity --steps` (codes +8 and -8 and the half unit at 1.8 V and 27 C, codes +8 and -8 at 1.62 V and -40 C), run at fs and sf on edited copies of the schematic netlist with no mismatch.

| Unit finger (um) | Step fs (mV/LSB) | Step sf (mV/LSB) | Step fs at 1.62 V, -40 C | Step sf at 1.62 V, -40 C |
|---|---|---|---|---|
| 0.42/0.3 (first attempt) | 0.29 | 5.25 | | |
| 0.42/0.6 | -0.78 | 0.07 | | |
| 0.84/0.3 | 0.65 | 3.76 | | |
| 1.26/0.3 | 1.65 | 4.53 | 1.08 | 4.18 |
| 1.68/0.3 | 3.55 | 6.67 | 3.03 | 6.63 |
| 1.26/0.4 | 2.49 | 4.53 | 2.48 | 5.17 |
| 1.68/0.4 | 4.88 | 6.99 | 4.90 | 7.87 |
| 1.05/0.5 | 0.78 | 1.65 | 1.21 | 2.85 |
| 1.68/0.5 | 4.35 | 5.13 | 4.97 | 6.69 |
| 1.26/0.6 | 2.01 | 2.18 | 2.87 | 3.94 |
| 2.1/0.5 | 6.94 | 7.56 | 7.65 | 9.43 |

A wider finger raises the step at fs faster than at sf, and a longer one narrows the gap between the corners but lets the step grow at low supply and cold. 1.26/0.4 was the best compromise, with the step steady over supply and temperature at fs. Over the same sweep a half-unit finger of 0.42/0.39 or 0.84/0.4 gave -0.1 to 0.5 LSB at fs and 0.95 to 1.0 LSB at sf, while 1.05/0.55 gave 0.42 and 0.39 LSB and 1.26/0.55 gave 0.92 and 0.68 LSB, so we took 1.1/0.55 between them.

On the trim bench (`signoff sim signoff/parvis.toml trim --corner C --samples 16`, schematic):

| Corner | Code range | Raw offset range (mV) | Raw sigma (mV) | Residual at 1.8 V, 27 C (mV) | offset_trimmed, worst (mV) | Over 5 mV | step_cold_mv | step_hot_mv |
|---|---|---|---|---|---|---|---|---|
| fs | -5 to +4 | -15.75 to 14.51 | 8.70 | -3.66 to 4.14 | 6.11 (sample 16, 1.62 V, -40 C) | 2 | 1.94 to 2.79 | 1.91 to 2.67 |
| tt | -4 to +3 | -16.78 to 15.59 | 9.07 | -7.07 to 5.12 | 8.48 (sample 11, 1.62 V, -40 C) | 2 | 3.01 to 4.28 | 2.81 to 3.90 |

The step at fs is now 2 to 2.8 mV instead of about 0.3 mV, and fs improved from 7.79 to 6.11 mV. tt got worse (7.12 to 8.48 mV), and the raw sigma grew from about 6 to about 9 mV. The other corners were not run. `python3 -m measure.sensitivity --corner tt --no-groups --charge --netlist ...` on the edited netlist gives 330.4 fC for colcore and 39.4 fC for the sae driver, 369.8 fC a read against 312.8 fC for the first attempt. The access time was not run.

## Cause

- Every sample that missed held a code one or two LSB short of its raw offset (tt sample 11 at -1 for -9.96 mV, sample 10 at +1 for 7.64 mV, fs sample 16 at +3 for 14.51 mV, sample 9 at -1 for -7.11 mV). We bisected tt sample 11 again with its own mismatch draw, with the lines held by the split device in both modes: -9.90 mV at code 0, -9.16 mV with tm high (half unit 0.26 LSB), -7.07 mV at code -1 and +1.74 mV at code -2. Bit 0 is worth 2.8 mV there and bit 1 is worth 11.6 mV, so the bits are far from binary and the search cannot land on the right code. The first attempt stopped at the same code on the same sample.
- The unit's finger runs in triode, with its drain held by the switch, whose gate is at vdd like the finger's. The unit's current is therefore set by the switch's threshold, and a 0.42/0.15 switch has 55 mV of Vt sigma by the kit's formula (the 1.26/0.4 finger has 7.0 mV). A single unit's weight follows its switch, and bit 0 and the half unit each have only one. The third attempt cut this sigma by more than four and the same sample kept the same code, so the switch is not the whole cause (failure note "Trimmed offset with a larger unit switch").
- The unit fingers now put about 8 um2 of gate a side on the data lines, against about 2 um2 before, and the raw sigma grew with them, as the pair's factor did in the first attempt.
- The step at tt is 2.8 to 4.3 mV, so one LSB of rounding is already 1.5 to 2 mV.

## Next fix

Give the unit switch enough area that its threshold no longer sets the weight of a unit, at least 0.84/0.3 (12.4 mV), and shrink the finger again so that the step does not grow with it. The third attempt tries this (failure note "Trimmed offset with a larger unit switch").
