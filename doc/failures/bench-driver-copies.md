# Benches with stale copies of the control drivers

## Symptom

The write bench drove rden through a NAND2 with a 2 um pull-down, while ctrl's rden gate has 3 um. The trim bench drove wen through a 0.84/1.68 um inverter where ctrl has 2/4 um. No bench failed because of this, but each figure came from a circuit that the macro no longer had.

## Cause

The write bench held a gate-by-gate copy of ctrl's write window, and both benches drove colcore through inverters whose sizes were typed in from ctrl. The write window was changed twice (failure note on the write window runt), and the copies were updated by hand, once only in part.

## Fix

ctrl now defines its write window and row-enable gates as one subcircuit (write_window), and the last stage of each line that it sends to the column groups as its own subcircuit (preb_driver, sae_driver, wen_driver, go_driver, clock_buffer). ctrl and the write bench instantiate write_window, and the write bench takes its column selects from coldec and its data from a dff. The trim bench drives preb, sae and wen through the same driver subcircuits. The flattened macro is the same circuit as before, device for device, but its devices stand in a new order, so every mismatch sample of the macro benches draws anew.

With 4 mismatch samples at sf, the write bench gives a write_spare of 72.1 to 74.7% and a write_margin of 567 to 588 mV, against 71.2 to 77.4% and 570 to 589 mV with the copies (`signoff sim signoff/parvis.toml write --corner sf --samples 4`, schematic).

## Not taken

A version of the trim bench also drove the selects from coldec and d and tm from two flops, moved colcore ahead of the drivers in the deck, and paused each trial at 5.6 ns so that an undecided one resumed instead of running again. On 4 samples at tt it gave 7.2 to 9.4 mV of trimmed offset, with residuals at the supply and temperature ends 4 to 6 mV away from the one at 1.8 V and 27 C (raw offsets -0.8 to 10.8 mV). The deck as kept gives 1.4 to 4.5 mV on its 4 samples at tt, with the ends within about 1.5 mV of the nominal residual (raw offsets 11.5 to 13.0 mV). The new deck order gave every sample a new draw, so the two runs do not hold the same samples, and the paused analysis is a suspect of its own, since a new tran after a pause may not restart cleanly once the temperature has changed. Neither was isolated. The selects, d and tm hold still through a trial, so the trim bench keeps small inverters for them (`signoff sim signoff/parvis.toml trim --corner tt --samples 4` on both decks, colcore extracted).
