# Trim bench: the split source never settled on the data lines

## Symptom

Every offset figure of the trim bench, the sensitivity command, colcore's offset bench and the model's block runs was the voltage of the split source at which the decision turned. The sense amplifier decides on dl and dlb, which the source reaches through its split device, the bitline and the mux. With the lines saved, a 10 mV source split on tt sample 1 (colcore extracted) gave 7.50 mV between bl0 and blb0 when the split device let go at 1.7 ns, and 6.28 mV between dl and dlb as sae rose. The offsets, residuals, steps, LSB, bit weights and group factors were therefore 1.4 to 1.8 times what the amplifier sees. The ratio also moves with supply and temperature, so part of the drift of the residual over the held conditions came from the bench.

## Cause

The split device is a 0.84/0.15 PMOS on each selected bitline, on for 0.6 ns after the precharge lets go. Through its own resistance and the mux it charges the bitline, the mux and the data line only part of the way before it turns off, and the lines then float for 0.5 ns before sae, as in a read. The bench took the settled split for granted and never measured it.

## Fix

The trim bench now reads v(xcore.dl) - v(xcore.dlb) in every trial at the instant sae crosses 10% of vdd on its rise, before the tail conducts. A bisection still steps the source, and a straight line fitted over its trials gives the line split at the threshold and the ratio k of line to source split, which is printed at every supply and temperature (k_LABEL). Brackets and resolutions are given on the lines and turned into source splits through the last fit. On tt sample 2 at a 20 ps step, k was 0.673 at 1.8 V and 27 C, 0.620 at 1.62 V and -40 C, 0.621 at 1.62 V and 125 C and 0.698 at 1.98 V and 125 C. Two ngspice decks in the tests, one whose lines follow the source and one behind a divider of one half, give k = 1.000 and 0.500, and a trial that prints no line split fails. measure.sensitivity and the model's offsets take the same figures, and colcore's offset bench prints the line split and k too.

The lines also carry a split of their own with no source split at all. On tt sample 2 with zero source split, dl - dlb was +0.04 mV at 1.7 ns, -0.17 mV at 2.0 ns, -0.41 mV at 10% of sae, -1.24 mV at 50% and -1.88 mV at 90%. From 10% to 50% the lines move by -0.83 mV at any split (the same change with a 10 mV source), which is the amplifier's own kickback as its tail turns on, so it belongs to the amplifier's offset. Reading the lines at 50% of sae would have moved every offset by that much. The 10% point is the last one at which the lines still hold only what the read path gave them.

## Lesson

An offset is a voltage at one node at one instant. A bench must measure the split where the amplifier samples it, and print the ratio to what it drives, rather than take a source behind a switch for the node it feeds.
