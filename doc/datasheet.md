# PARVIS datasheet

PARVIS is a 256-bit static RAM hard macro for SKY130, organised as 64 words of 4 bits, that reads and writes one word a clock at 50 MHz from 1.62 to 1.98 V over -40 to 125 C. Its 8T cell puts a second access transistor beside each access transistor of a 6T core. RD alone opens the weak read pair, and RD with WR opens all four for a write, so the pull-up can be strong and the cell's critical charge is 2.5 times that of a 4:2:1 6T cell. Each 4-bit word is read through four StrongARM sense amplifiers, one per column group, whose offsets are trimmed by a 5-bit sign-and-magnitude code that a small controller beside the macro finds in test mode and the tester fuses.

Every figure below names the run that made it and whether it comes from the schematic, from colcore drawn and extracted (capacitance only), or from the model. Unless a row says otherwise, the run is the `.ci/run` of commit 5a46bbe on a clean clone, whose values are in build/signoff/parvis/spec/values.csv of that run. Figures that miss the specification's limit are marked **unmet**.

## Function

| clk edge | csb | web | tm | Operation |
|---|---|---|---|---|
| rising | 1 | x | x | No access. dout holds |
| rising | 0 | 0 | 0 | Write din to the word at addr. dout holds |
| rising | 0 | 1 | 0 | Read the word at addr. dout changes within the access time and holds until the next read |
| rising | 0 | x | 1 | Test-mode read: no row opens, the bitlines float at their precharged level, and each dout shows the sign of its sense amplifier's offset at the code on trim, with the half-unit finger on |

addr[5:2] selects one of 16 rows and addr[1:0] one of four columns in each group, so bit i of a word lies in column group i. All inputs are registered on the rising edge. The bitlines precharge while clk is low.

## Pins

| Pin | Dir | Function |
|---|---|---|
| clk | in | Clock. Inputs are registered on the rising edge, and the bitlines precharge while it is low |
| csb | in | Chip select, active low |
| web | in | Write enable, active low |
| tm | in | Test mode, from the trim controller |
| addr[5:0] | in | Word address. addr[5:2] row, addr[1:0] column within each group |
| din[3:0] | in | Write data |
| dout[3:0] | out | Read data, held until the next read |
| trim[19:0] | in | Sense-amplifier codes, five bits a group, unregistered. trim[5i+4] is the sign and trim[5i+3:5i] the magnitude of group i. Static in normal use (from the fuses) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Timing

Inputs were applied in every bench with 10 ns of setup and of hold to the rising edge (they change at the falling edge), from sky130_fd_sc_hd__buf_2 with 100 ps edges, and each dout drove the D pin of sky130_fd_sc_hd__dfxtp_1 with 20 fF of wire. Shorter setup and hold times were not characterised.

Read access time is taken from clk's 50% crossing to dout's 50% crossing, over the bits that the read moves, from the rw bench (extracted colcore, nominal devices) in the CI run of 5a46bbe. The specification's limit is 6 ns at ss, 1.62 V and 125 C.

| Corner | Supply (V) | -40 C (ns) | 125 C (ns) |
|---|---|---|---|
| tt | 1.80 | 3.16 | 3.65 |
| ss | 1.62 | 4.88 | 5.14 |
| ff | 1.98 | 2.28 | 2.76 |
| sf | 1.62 | 4.31 | 4.32 |
| fs | 1.62 | 3.93 | 4.46 |

![Read access time over corners](datasheet_access.png)

The data-line split at sae on the same runs is 159.8 mV or more (fs, 125 C), and with a mismatched read cell against 15 leaking cells the bitline split at sae is 383.4 mV or more at sf and ss at -40 C over 16 samples (split bench, extracted). Every rw run (five corners, both temperature ends) read 28 of 28 bits right from a vdd ramp with no initial conditions, and the march (checkerboard and inverse, 360 bits at tt) read every bit right.

## Electrical characteristics

| Parameter | Condition | Limit | Value | Source |
|---|---|---|---|---|
| Supply current | tt, 1.8 V, 27 C, 50 MHz, write and read alternating | at most 150 uA | 163.2 uA, **unmet** (CI run of 5a46bbe) | extracted. 129.5 uA on the schematic of an earlier amplifier (`signoff sim signoff/parvis.toml power --corner tt --schematic`, commit 333a78f) |
| Standby current | ff, 1.98 V, 125 C, clock stopped, csb high | at most 25 uA | 8.61 uA | extracted |
| Read SNM, worst of 32 samples | RD high, bitlines precharged, every corner and temperature end | at least 150 mV | 455.7 mV (sf, -40 C) | schematic |
| Half-selected SNM, worst of 32 samples | RD and WR high, bitlines precharged | at least 80 mV | 268.4 mV (sf, 125 C) | schematic |
| Hold SNM, worst of 32 samples | RD and WR low | printed | 553.4 mV (sf, -40 C) | schematic |
| Critical charge, 8T | ss, 1.62 V, 125 C, 50 ps pulse with 10 ps edges, node to ground | | 26.6 fC | schematic |
| Critical charge, 6T reference (4:2:1) | the same | | 10.6 fC | schematic |
| Critical charge ratio | the same | at least 1.5 | 2.52 | schematic |
| Sense offset before trim | 16 samples a corner | printed | -9.07 to 4.08 mV, mean -1.22 mV, sigma 3.48 to 3.52 mV a corner, as the data-line split at sae (CI run of 5a46bbe) | extracted |
| Sense offset after trim | code found at 1.8 V and 27 C as the controller finds it, held at the corner's own supply and temperature and at 1.62 and 1.98 V by -40 and 125 C | at most 5 mV | 5.55 mV (fs, sample 12, 1.62 V, 125 C), **unmet** in 2 of 80 samples (sample 12 at ss and fs), on the data lines (CI run of 5a46bbe) | extracted |
| Write window to spare, worst of 32 samples | sf, 1.62 V, -40 C | at least 30% | 73.4% | extracted |
| Static write margin, worst of 32 samples | sf, 1.62 V, -40 C, data-line level at which a mismatched cell flips | at least 100 mV | 569.5 mV | extracted |

![Butterfly curves](datasheet_butterfly.png)

![Critical charge search](datasheet_qcrit.png)

The critical charge is the charge of the smallest pulse that flips the cell, found by bisection on the node that holds 1. The plot shows each trial of that search.

![Offset before and after trim](datasheet_offset.png)

The offset after trim is the largest residual over the six supply and temperature points at which the held code is checked, and at 1.8 V and 27 C the worse of a read from rest and the second of two reads. Every offset is the split dl - dlb on the data lines as sae starts to rise, which is what the amplifier samples. The step per LSB follows the NMOS threshold corner (0.85 mV at fs to 3.2 mV at sf on the schematic with no mismatch), and with mismatch one bit can weigh far from its binary share: on the sample that misses, bit 2 weighs 1.7 times its share, so the codes on either side of its offset leave -4.6 and +1.1 mV and the search lands on the first. A read that follows a read still decides differently from a read out of rest, by up to 1.8 mV at the sample's code. The sense amplifier document gives the analysis, the terms of the worst residual, the arrangements studied and the attempts at it. The plot is from the CI run of 5a46bbe.

## Model

model/parvis.sv is a real-number SystemVerilog model of the macro with its logical pins. It stores the array, writes and reads on the clock, and times each read from its own equations: clock to flop, decode to RD, the window from RD to sae with the split from the cell current over the line capacitance, the StrongARM's decision time from its input less the offset left after the code, and the output latch. A read whose split is under the offset after trim returns the wrong bit, and in test mode each dout shows its group's polarity with the half unit on. The model bench (`python3 -m measure.model`) takes every parameter from block runs at the corner, runs the model in Icarus, and runs a short read of the whole macro on transistors in the same run. The model document gives the equations and the parameters.

| Corner | Model access (ns) | Transistor access (ns) | Difference (limit 20%) | Model split, read pass 3 sigma weak (mV, project row at least 60) |
|---|---|---|---|---|
| tt | 3.399 | 3.341 | 1.7% | 209.3 |
| ss | 5.272 | 5.156 | 2.2% | 191.2 |
| ff | 2.795 | 2.763 | 1.2% | 238.6 |
| sf | 4.327 | 4.296 | 0.7% | 247.9 |
| fs | 4.612 | 4.366 | 5.6% | 125.1 |

These are from the model bench in the CI run of 5a46bbe, with colcore extracted in the transistor read, nominal devices and code 0. The transistor access here is from the model bench's own five-cycle read, so it differs a little from the rw bench's figures above.

## Trim controller

The trim controller (rtl/trim_ctrl.sv) is synthesisable SystemVerilog placed beside the macro. Its tm and trim drive the macro's tm and trim, and the macro's dout drives its sa_pol. After start it holds tm high, takes each group's sign from a trial at magnitude 0, and keeps each magnitude bit from the MSB down while the polarity holds, two clock cycles a trial, so a search takes ten cycles (200 ns at 50 MHz). It then holds the codes on trim with done high, and sets fail for a group whose trial at magnitude 15 kept its polarity. Outside a search trim follows fuse. The production trim procedure gives the tester's steps.

| Pin | Dir | Function |
|---|---|---|
| clk | in | The macro's clock |
| rst_n | in | Asynchronous reset, active low. Returns to normal mode (trim follows fuse) |
| start | in | High at a rising edge starts the search, and restarts one in progress |
| sa_pol[3:0] | in | The macro's dout |
| fuse[19:0] | in | Fused codes, in the layout of trim |
| tm | out | To the macro's tm, high during the search |
| trim[19:0] | out | To the macro's trim |
| done | out | High from the end of the search until the next start or reset |
| fail[3:0] | out | Valid with done. High for a group whose offset is beyond the code's range |

| Figure | Value | Run |
|---|---|---|
| Logic bench around the model | 0 failures in 1476 checks | the CI run of 5a46bbe |
| Reset test, outputs unknown | 0 | the same run |
| Stock flow on sky130hd, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), 5% derate | 0 routing violations, setup slack 10.30 ns, hold slack 0.105 ns | the CI run of 5a46bbe |
| Cells and area | 304 cells (30 flops, 72 taps), 2536 um2 of cells in a 5540 um2 core | the CI run of 5a46bbe (cells, flops and cell area), and `signoff sim signoff/parvis.toml flow --corner tt` on commit 61501dc (taps and core) |
| Co-simulation of the RTL on the extracted colcore, 4 samples at tt | 4 of 4 codes equal to the trim bench's search | the CI run of 5a46bbe |

## Layout

colcore, the four precharges, column mux, write driver and sense amplifier of one column group, is drawn by layout/colcore.tcl at 12.8 by 134.3 um (1720.3 um2). Its configuration (signoff/colcore.toml) passes DRC, LVS, its rows at tt, ss, ff and sf, and its planted layout fault, in the CI run of 5a46bbe. The other blocks are not drawn.

![colcore layout](colcore_layout.png)

## Plots

The four datasheet_*.png plots are generated by doc/datasheet_plots.py from the run folder of the CI run of 5a46bbe (`python3 doc/datasheet_plots.py build/signoff/parvis 5a46bbe doc/`, which needs matplotlib). colcore_layout.png is generated by layout/picture.py.
