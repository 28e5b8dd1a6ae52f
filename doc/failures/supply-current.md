# Supply current over its limit from long sense and write delays

## Failure

The first whole-macro power run at tt drew 160.4 uA in alternating write and read at 50 MHz, against a limit of 150 uA and a plan of 111 uA. The rw bench showed why: at sae the data lines had split by 1.3 to 1.6 V, nearly the full supply, and the wordline closed only after that.

## Cause

The sense delay was four delay-line stages after the trigger and the write window six. Each stage was sized for about 250 ps at tt, so RD stayed open about 1.3 ns before sae at ss, and the twelve half-selected columns of a written row discharged their bitlines through four pass devices for the whole write window. A split of 60 mV was all that the sense amplifier needed. A breakdown by block at tt (separate supply sources on each top-level instance of a copy of the power deck) gave 56 uA in ctrl, 10 uA in the row decoder, 2.4 uA in the array and 21 uA in each column group, which includes the bitline recharge. Most of the ctrl current is the delay lines themselves, whose long-L stages drive normal inverters with slow edges.

## Fix

Attempt 1: sense delay two stages, write window three. 153.4 uA at tt, with every rw run still correct and access at ss 3.9 ns.

Attempt 2: sense delay one stage, write window two. 146.8 uA at tt and every rw run correct, with access at ss 3.51 ns, but the split at sae fell to 23 to 25 mV at -40 C (fs, sf, ss), under the 60 mV of the read budget. At -40 C the delay line is fast while the cell current is low.

Attempt 3: sense delay one stage and two small inverters, write window two. 148.8 uA at tt, met by under 1%. The split at sae is 112 to 166 mV at fs, sf and ss at both temperature ends, and access at ss is 3.61 ns. The write bench at sf keeps 90% of its window to spare. The macro document has the figures of the CI run.

Attempt 4, against the 130 uA kept on the schematic for the drawn core's wiring: a supply source on each top-level instance of a copy of the power deck gave 54.1 uA in ctrl (flops 12.7, clock 4.5, delay lines 9.4, column decoder 2.3, glue and global-line drivers 25.2), 10.2 uA in the row decoder, 2.3 uA in the array, 16.5 uA in each column group and 16.2 uA in the four sense amplifiers. The flops now take both clock phases from ctrl, rden falls five inverters after the sense trigger, the delay line is narrower at the same delay and the write window is one stage and three inverters. That gives 129.4 uA at tt, with every rw run at ss, ff and sf at both temperature ends correct. The macro document has the breakdown, and the failure notes on the write window and on the read close have the two steps that went too far.

## With colcore drawn

With colcore drawn and extracted, the power bench at tt gives 170.7 uA against 150, while the same commit with colcore's schematic gives 128.5 uA (`signoff sim signoff/parvis.toml power --corner tt`, with and without `--schematic`). An earlier extracted run gave 145.8 uA, but in it the one-stage write window left wen as a runt with the drawn write drivers' wiring, so the write drivers barely switched. Once the window was mended (failure note on the write window runt) the writes land and the figure rose to 170.7 uA.

The difference is colcore's wiring. The first drawn core was 12.8 um wide and 191 um tall, three times the array's height, and its extraction held 592 fF. dl and dlb carried 45 fF each (3 fF was estimated), dp and dn 36 fF, the tail 50 fF and each output 13 fF, and every one of them swings on each read or write in all four groups. A compaction that moved the decode below the trim rows cut the switching nets by a sixth only (colcore document).

Attempt 5 redrew colcore at 133.6 um: the trim units as multi-finger devices in four rows whose channels are shared in facing pairs, shared source-drain channels in the mux and write driver, the latch PMOS in one row beside the tail device, and dl and dlb on metal4. The eight switching nets fell from 254 to 134 fF, and the macro draws 156.4 uA at tt with colcore extracted (`signoff sim signoff/parvis.toml power --corner tt`). Over the last steps the figure moved by about 0.15 uA per fF of these nets, and by half that on the data lines, whose swing is small in a read. The remaining 6.4 uA would need about 40 fF more off dp, dn, tail, sae and the outputs, which are already within a few um of their devices, or a cut of the same size in the periphery, which was not tried. The row stands in signoff/pending with this figure.
