# Write window of one delay stage: a runt on wren

## Failure

To save supply current, the write window was cut from two delay-line stages to one, with wdone taken straight from the stage and one inverter to wdoneb. In a run of ctrl alone at tt, with its global lines loaded by lumped capacitors of the macro's estimates (56 fF on wren and rden), wrenb was low for only 0.25 ns. wren peaked at 1.30 V and rden, which follows wrenb on a write, at 0.84 V, so a write would have opened the row drivers only partly.

## Cause

The window is the stage delay (about 0.25 ns at tt) less the edge times of the enables. wren is driven by a 1.5/3 um inverter into 16 row-driver inputs and its wire, and rden by a NAND2 whose pull-up was 2 um wide. Their rise times were close to the whole window.

## Fix

The window is one stage followed by three small inverters, and wrenb comes from a NAND2 of wtrig and wdoneb with a 1.68 um pull-up. rden's NAND2 has a 4 um pull-up and a 3 um pull-down. In the same run wren reaches 1.62 V and rden 1.74 V, and in the whole macro (rw at tt) WR and RD reach the rail on every write. The row driver closes WR about 0.3 ns after wren falls, so the WR pulse at the cell is longer than the window in ctrl. The write bench at sf keeps at least 85.7% of the window to spare over 32 samples (`signoff sim signoff/parvis.toml write --corner sf --samples 32`), where the two-stage window kept 90%.

## Again with the drawn core

With colcore drawn and extracted, the write bench at sf, 1.62 V and -40 C wrote nothing: wen peaked at 1.04 V and fell back, so the write driver's went never rose, and the selected cell was read instead of written (blb0 discharged through it, bl0 stayed at 1.50 V). The bench by then wrote through all four column groups, as the macro does, and each drawn write driver adds about 5.5 fF of wiring to wen. The same bench on the schematic still flipped the cell 0.1 ns into a 0.62 ns window. The window had no room for a slower enable edge at the cold corner.

The window now has five inverters after the stage instead of three, and wen's driver is 2/4 um instead of 0.84/1.68 um. On the extracted colcore the write bench then keeps 59.9 and 64.5% of the window to spare on two samples at sf (`signoff sim signoff/parvis.toml write --corner sf --samples 2`).

## At fs and 125 C

In the CI run of the macro with the drawn core, rw at fs and 125 C read 12 of 28 bits wrong, because writes did not land. The write bench at fs (1.62 V, 125 C) showed why: with one stage and five inverters a mismatched cell flipped 0.54 ns into a 0.70 ns window on one sample and not at all on another. The fast PMOS pull-up against the slow NMOS pass at 125 C, and the drawn data line's 45 fF behind the write driver, make this the slowest write, not sf at -40 C as the write budget assumed.

The window now has two delay-line stages and five inverters. The write bench then keeps 39.4 to 77.4% of the window to spare over 4 samples at each of fs and sf (`signoff sim signoff/parvis.toml write --corner fs,sf --samples 4`, extracted colcore). The write rows stay at sf only, and fs is covered by rw at every corner.
