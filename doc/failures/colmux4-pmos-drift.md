# Raw offset drift from the mux PMOS

## Symptom

The raw offset (code 0) of mismatched samples in the trim bench moved by up to about 2 mV on the data lines between 1.8 V, 27 C and 1.62 V, -40 C at sf, in either direction from sample to sample, and turned round at 125 C. A code found at 1.8 V and 27 C cannot follow such a move. The factors of the amplifier's own groups (pair, latch, resets, trim fingers) changed by only about 10% between conditions, far too little to explain it.

## Cause

During a read the lines sit near vdd, so the mux NMOS (gate at vdd) is off and the 1/0.15 mux PMOS alone joins each bitline to its data line while the amplifier draws charge from the lines as the tail falls. A threshold difference between the PMOS of dl and that of dlb moves the decision, and its weight depends on the PMOS's overdrive. With a 10 mV gate shift on the dl side, the factor went from -0.014 at 1.8 V and 27 C to -0.035 at 1.62 V and -40 C and to -0.010 at 1.62 V and 125 C on the schematic, and from -0.029 to -0.070 and -0.021 on the extracted colcore. With the PMOS's 15.1 mV of Vt sigma that is a drift sigma of 0.45 mV (schematic) and 0.87 mV (extracted) to 1.62 V and -40 C at sf. The trim switches, decode, precharge, write driver, output latch and cells showed no factor at code 0.

## Fix

The mux PMOS is 2/0.15 now, in colmux4 and in the layout script. Its factor halves and its Vt sigma falls to 10.7 mV, so its drift sigma at sf falls to 0.16 mV on the schematic and from 0.87 to 0.42 mV on the extracted core (0.50 to 0.20 mV at tt). The sense amplifier document gives the tables and the commands (section on the drift over supply and temperature).

## Cost, from the CI run of 5a46bbe

Against the runs of the same benches with the 1 um PMOS (the CI run of 74f8fc4, and the rw and split runs of commit 882de8b in the run-time document):

- supply_current rose from 160.6 to 163.2 uA at tt, from the wider gates on selb and the larger junctions on the lines.
- The data-line split at sae in the rw bench rose from 202.5 to 250.2 mV at tt and -40 C and from 169.6 to 196.6 mV at 125 C, because the line now follows its bitline more closely, while the bitline split that the split bench measures at sae fell by 106 to 158 mV on the four samples compared (ss sample 2 at -40 C: 489.9 to 383.4 mV), for the same reason. read_split still meets its 60 mV with 383.4 mV.
- access_time moved from 5.11 to 5.14 ns at ss, colcore grew by 12.9 um2, and colcore's offset bench reads -0.06 to -0.80 mV on the lines (within its 3 mV).
- The raw offset's drift on the four samples a corner that print it is at most 1.21 mV (sf sample 13), with the samples drawn anew because the extracted devices came out in another order.
