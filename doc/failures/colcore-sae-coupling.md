# colcore: sense offset from sae after the decode moved

## Symptom

With all of the trim decode moved below the fingers, the extracted colcore read a split of -4.2, -2.1, -4.8 and -4.4 mV the wrong way at tt, ss, ff and sf with no mismatch in the models, against the 3 mV limit of the offset row. Before the move it was -0.8 mV at tt.

## Cause

The enp3, enp2, enn2 and enn3 spines used to run up through the amplifier rows to the decode above them, and sat between the sae spines and the outp and outn spines. Without them sae coupled 2.1 fF into each output instead of 1.0 fF. Putting the old sae capacitors back into the new extracted netlist, and nothing else, moved the offset at tt from -4.2 to -2.3 mV. Shields between dl and dp, or between dp and outp, did not help.

## Fix

An enable pair at 4.4 and 8.4 um continues up to the latch PMOS rows as shields, and the tail and vss spines swapped places. With enp0 and enn0 there the offset came to -2.26, -0.32, -2.90 and -2.72 mV at tt, ss, ff and sf. The shields are now enp3 and enn3, with the bit 0 enables beside the data lines and the write driver rows sharing tracks, and the offset is -1.20, 0.44, -1.61 and -1.49 mV.
