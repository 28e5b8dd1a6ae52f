# Crossings of the ranges

The corners of the specification pair slow process with low supply and hot, and fast process with high supply and hot. Before the corners count as closed, each block's shortest bench is run once at the two crossings that those corners leave out:

| Crossing | Process | Supply | Temperature | How it is run |
|---|---|---|---|---|
| slow and cold | ss | 1.62 V | -40 C | `--corner ss --at temp=-40` |
| fast, low supply and hot | ff | 1.62 V | 125 C | `--corner ff --at vdd=1.62 --at temp=125` |

`make crossings` runs the benches snm, qcrit, write, split, trim and rw at both, with 4 mismatch samples where the row has samples, and leaves each run in build/crossings/. It is not part of CI. The crossings of passives against transistors (ss with resistors and capacitors low, ff with them high) do not apply: the macro holds no kit resistor or capacitor, and the drawn core's extracted wiring is a fixed capacitance that no corner changes.

## Results

The runs below were made with `make crossings CROSSING_FLAGS=--schematic` on the integration of the drawn colcore, the current-limited sense amplifier and the control block with test mode as a read (the commit that follows 77db503 in the history). They are schematic figures: colcore's layout was being compacted at the time. The first split run at the fast crossing took the row's own -40 C, so it was run again with `--at temp=125`, and the Makefile now passes both. Every figure is the worst over the samples and, where the row asks for both temperature ends, over both.

| Bench | Figure | Limit | ss, 1.62 V, -40 C | ff, 1.62 V, 125 C | Status |
|---|---|---|---|---|---|
| snm | read_snm | at least 150 mV | 510.2 mV | 486.2 mV | met |
| snm | halfselect_snm | at least 80 mV | 340.8 mV | 288.9 mV | met |
| qcrit | ratio, nominal | at least 1.5 | 2.463 | 2.55 | met |
| write | write_spare | at least 30% | 82.3% | 67.5% | met |
| write | write_margin | at least 100 mV | 429.6 mV | 406.0 mV | met |
| split | read_split | at least 60 mV | 504.2 mV | 334.9 mV | met |
| trim | offset_trimmed | at most 5 mV | 7.0 mV (sample 1) | 3.8 mV | missed at ss, -40 C |
| trim | offset_raw | printed | -12.5 to 4.9 mV | -8.9 to 4.4 mV | |
| rw | bit errors | 0 | 0 of 28 | 0 of 28 | met |
| rw | access_time | at most 6 ns | 4.25 ns | 3.07 ns | met |
| rw | testmode_rows | at most 10% | 0.03% | 0.06% | met |

At ff the rw row also ran at 1.62 V and -40 C (its `at` asks for both ends), with 0 errors.

Every block works at both crossings. The trimmed offset misses 5 mV on one of four samples at the slow, cold crossing, as it does at several corners (signoff/pending, and the sense amplifier document). No new row is needed: the crossings raise no failure that the corners do not already show.
