# colcore: sense offset from sae beside one data line

## Symptom

After the mux and write driver rows were compacted onto shared channels, the extracted colcore read a split of -3.78, -1.14, -4.19 and -4.37 mV the wrong way at tt, ss, ff and sf with no mismatch in the models, against the 3 mV limit of the offset row. Moving the latch PMOS rows next to the tail device made it -5.07 to -5.71 mV at tt, ff and sf. Before the compaction the offset was -2.55, -0.62, -2.96 and -2.67 mV.

## Cause

The gate channel of input_a listed vss, dl, dlb and sae from the row outwards, so sae ran beside dlb and not beside dl (0.50 fF against 0.05 fF). dlb also carried 0.9 fF more to vss and the write enable than dl carried to vss and d. Before the compaction dl was 1.3 fF heavier than dlb, which offset this by chance. We replaced the couplings of the extracted netlist by the mean of each and its mirror twin, which brought the offset to 0.0 mV at tt. Doing that for dl, dlb, bl0 and blb0 alone moved it by +7 mV, and doing it for outp, outn, dp and dn alone by less than 1 mV. On the compacted netlist, 1 fF more on dl moves the offset by +1.6 mV and 1 fF more on dlb by -1.6 mV.

## Fix

Both input rows now put dl and dlb on the tracks nearest their devices, with vss and then sae further out (dl, dlb, vss, sae in input_a and dlb, dl, vss in input_b). Each data line then has the other data line, the row and vss as neighbours, and sae touches neither. The offset came to 0.56, 1.32, 0.67 and 0.09 mV at tt, ss, ff and sf in that layout.
