# colcore: the offset bench held the lines that a read floats

## Symptom

colcore's offset row read -0.1 to 1.4 mV on the extracted core of commit 3211c80, while the 80 mismatch samples of the macro's trim bench, on the same extracted core, had a raw offset with a mean near +5.5 mV. The row passed, and the offset that a read sees was never judged against its 3 mV limit.

## Cause

benches/colcore_offset.sp held bl0 and blb0 through 5 kohm from their sources right through sae, and drove sae from a small inverter. The sources absorbed the charge that sae, tail and the outputs kick onto the data lines within about 0.2 ns, so only a difference in the amplifier's own loads could show. In a read the split device turns off 0.5 ns before sae and the lines float, so every coupling that reaches one data line more than the other adds to the offset. The trim bench floats the lines, so the two benches measured different things on one layout. On that layout 0.1 fF more between sae and one data line moves the floating-line offset by about 2.5 mV, and sae reached dlb with 0.178 fF and dl with 0.070 fF.

## Fix

The offset bench now reads as the trim bench and the macro do (commit 6ba15d2): preb and sae through ctrl's preb_driver and sae_driver with the 7.7 fF sae wire, a small PMOS split device on each selected bitline that turns off 0.5 ns before sae, and no ideal switch or resistor between the blocks. On the layout of 3211c80 it read -2.84, -2.84, -3.28 and -3.09 mV at tt, ss, ff and sf, two corners outside the row. Commit ab9ea00 split the tail spine into two mirrored halves and balanced the track orders of the latch and input rows, which brought it to 0.84, 1.34, 0.84 and 0.66 mV (doc/colcore.md).

## Lesson

A bench that holds a node through a source cannot see what is coupled onto that node. Where the block floats a node in use, its bench must float it for the same time, through the same drivers.
