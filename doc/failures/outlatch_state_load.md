# Output latch: load that depends on the stored bit

## Symptom

With the NAND SR latch wired straight onto outp and outn, a single trim unit on the inp side moved the offset by nothing while the same unit on the inn side moved it by 17 mV, and codes 1, 2 and 4 gave exactly the code-0 offset.

## Cause

The input capacitance of each NAND depends on its output and on the other input, so outp and outn carried different loads according to the bit the latch held from the last decision. The StrongARM resolves within about 0.2 ns, so a few fF of difference on its outputs outweighed the trim units. In a read this would make the offset depend on the previous read.

## Fix

outp and outn each drive two minimum inverters, and the NAND latch sits behind them. The StrongARM now sees one small load on each output whatever the latch holds, and the code-0 offset with no mismatch is 0.02 mV.
