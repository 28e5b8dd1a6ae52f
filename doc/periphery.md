# Periphery leaf cells

The periphery of PARVIS is built from eight xschem leaf cells. The row path is a flip-flop, a 2-to-4 predecoder and a row driver. The column path is a column decoder, a 4:1 transmission-gate mux, the bitline precharge and a tri-state write driver. The control uses the same flip-flop and a delay line made of long-L stages. Every cell is static CMOS on nfet_01v8 and pfet_01v8, with bodies on vdd and vss.

Every PMOS in the logic cells (dff, predec2, rowdrv, delayline, coldec, wrdrv) is drawn at L = 0.18 um instead of the minimum. At ff, 1.98 V and 125 C a pfet_01v8 at L = 0.15 um leaks 224 nA per um when off, and 8.2 nA per um at L = 0.18 um, while its on current drops by only 9%. The row drivers alone would otherwise take more than the whole standby limit (see doc/failures/periphery-leakage.md). The precharge and mux PMOS stay at 0.15 um because in standby they are either on or have no voltage across them.

## Ports

| Cell | Ports, in order | Function |
|---|---|---|
| dff | d clk clkb q qb vdd vss | Static master-slave flip-flop on the rising edge of clk. clkb must be the complement of clk |
| predec2 | a0 a1 y0b y1b y2b y3b vdd vss | ykb is low exactly when {a1,a0} = k |
| rowdrv | pa pb rden wren rd wr vdd vss | Row selected when pa and pb are both low. rd = selected and rden, wr = selected and wren |
| delayline | in out vdd vss | Non-inverting delay of about 250 ps at tt |
| coldec | a0 a1 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd vss | selK high and selbK low exactly when {a1,a0} = K |
| precharge | bl blb preb vdd | Both bitlines to vdd and equalized while preb is low |
| colmux4 | bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dl dlb vdd vss | blK to dl and blbK to dlb through transmission gates (NMOS gate selK, PMOS gate selbK) |
| wrdrv | d wen dl dlb vdd vss | dl = d and dlb = not d while wen is high, both floating while wen is low |

Inner nodes that a bench may probe: dff has the master nodes m1 and m2 and the slave nodes s1 and s2 (q follows the inverse of s1). rowdrv has sel (high when the row is selected) and the driver gates rdb and wrb. delayline has x1, x2 and x3.

## Circuits

**dff.** The flop takes both clock phases from the clock buffer in ctrl and has no clock inverters of its own. In the power bench the 13 flops and the clock buffer together draw 11 uA this way, against 17 uA when each flop made its own phases. A transmission gate passes d into the master while clk is low, and the slave takes the master while clk is high. Each latch has a weak keeper inverter closed through a clocked transmission gate. q and qb come from their own output inverters (0.84/1.68 um), so the storage nodes never see the 20 fF load. qb is taken one stage later than q and is about 100 ps slower. The flop has no reset. From a vdd ramp it comes up in either state and takes the first clocked value correctly at every corner checked.

**predec2.** Two input inverters and four NAND2 gates (NMOS 1.0 um, PMOS 1.5 um). Each output drives four rowdrv inputs and 50 um of wire.

**rowdrv.** A NOR2 of pa and pb makes sel. Two NAND2 gates combine sel with rden and with wren, and each drives its own inverter: rd at 2.0/5.0 um for 40 fF and wr at 3.6/9.0 um for 75 fF. On the global enables, each row presents one NMOS of 1.5 um and one PMOS of 0.84 um, so the 16 rows load rden (and wren) with 24 um of NMOS and 13 um of PMOS gate.

**delayline.** Four inverters: a long-L stage (N 0.42/0.36, P 1.0/0.36), a normal stage (N 0.42, P 0.55), a second long-L stage and a normal output stage (0.42/0.84 um). Each long-L stage drives only a small normal gate, which keeps the delay near 250 ps without L = 1 um devices. The wider long-L PMOS keeps rise and fall nearly equal. Its input presents 0.42 + 1.0 um of gate at L = 0.36 um (about 4.5 fF), which is what one delay line sees when it drives the next. The widths were cut from 1.4 um (long-L PMOS), 0.84 um (normal PMOS) and 0.6/1.2 um (output) to save switched charge: four in a chain at 50 MHz draw 5.8 uA instead of 7.2 uA at tt, and their delay moves by under 2.1%.

**coldec.** Input inverters and four NAND2 gates decode the address. Each sel is driven by an inverter of 1.5/3.0 um straight from its NAND. Each selb is one stage later, through a small splitter and an inverter of 1.0/2.0 um. They are sized for 4 colmux4 inputs (8 mux gates) and 60 um of wire.

**precharge.** PMOS of 0.6 um from vdd to each bitline and an equalizer of 0.42 um between them, all at L = 0.15 um. They were halved from 1.2 and 0.84 um because preb switches 48 of them every cycle. At 0.6 um they still restore a written bitline and its data line within the low half cycle, and the rw bench at ss reads every bit with an access of 4.40 ns (schematic). The halving and the smaller preb and sae drivers in the control block took the supply current at tt from 134.4 to 129.8 uA on the schematic (`signoff sim signoff/parvis.toml power --corner tt --schematic`).

**colmux4.** NMOS 2.0 um and PMOS 2.0 um in each transmission gate. The wide NMOS is in series with the write driver when a bitline is pulled low. The PMOS passes the small read split near vdd, where the NMOS is off, and it alone joins the bitline to its data line while the sense amplifier draws charge from them. Its threshold mismatch therefore moves the raw offset differently at each supply and temperature, and the PMOS was widened from 1.0 um to halve that drift (sense amplifier document, section on the drift over supply and temperature). In the CI run of 5a46bbe the wider PMOS raised the supply current at tt from 160.6 to 163.2 uA and the data-line split at sae in the rw bench by 16 to 24% at tt, and lowered the bitline split that the split bench reads at sae by about 20% (failure note on the mux PMOS drift). The timing table below and the coldec row, whose selb now drives twice the PMOS gate, were measured with the 1.0 um PMOS and were not run again.

**wrdrv.** Inverters buffer d and wen, so the global wen sees only one small inverter per column group. Each output is a tri-state inverter with the enable devices next to the output: pull-down 4.0 um in series with 4.0 um, pull-up 2.0 um in series with 2.0 um.

## Timing

All figures are from the schematics (the netlists in build/xschem, junction areas from the device widths), simulated in ngspice 45 with scratch decks that are not part of the project. The decks use `.lib sky130.lib.spice` with the process corner alone (no res or cap variant), `set num_threads=1`, ideal supplies, and inputs from PWL sources with 100 ps edges. Delays are between 50% points and edges between 10% and 90%. The corners are tt (1.80 V, 27 C), ss (1.62 V, 125 C) and sf (1.62 V, -40 C). The dff and delayline rows were run again after the flop lost its clock inverters and the delay line was resized, with the kit's corner files as signoff includes them (ss with res and cap high). The other tables below, and the leakage table, predate that change.

| Cell | Path and load | tt (ps) | ss (ps) | sf (ps) |
|---|---|---|---|---|
| dff | clk to q, rise / fall, 20 fF on q and qb, clk and clkb from 2/4 um inverters with 30 fF | 210 / 231 | 301 / 335 | 299 / 338 |
| dff | clk to qb, rise / fall | 314 / 252 | 450 / 374 | 477 / 316 |
| predec2 | a0 or a1 to any output, worst, loaded with 4 rowdrv and 7.5 fF | 186 | 242 | 254 |
| predec2 | output edge, rise / fall | 190 / 130 | 238 / 210 | 293 / 112 |
| rowdrv | rden to rd, rise / fall, 40 fF on rd | 145 / 281 | 199 / 368 | 193 / 401 |
| rowdrv | wren to wr, rise / fall, 75 fF on wr | 183 / 368 | 254 / 479 | 235 / 540 |
| rowdrv | pa to rd fall (deselect with rden high) | 272 | 397 | 311 |
| rowdrv | rd edge rise / fall, 40 fF | 141 / 125 | 180 / 176 | 211 / 139 |
| rowdrv | wr edge rise / fall, 75 fF | 152 / 154 | 196 / 206 | 222 / 180 |
| rowdrv | rd edge rise / fall, 16 bitcell8t and 7.7 fF | 97 / 96 | 126 / 132 | 134 / 111 |
| rowdrv | wr edge rise / fall, 16 bitcell8t and 7.7 fF | 101 / 121 | 133 / 157 | 142 / 146 |
| delayline | in to out, rise / fall, 5 fF | 271 / 268 | 386 / 382 | 372 / 357 |
| delayline | three in a chain, rise / fall, 5 fF | 786 / 757 | 1137 / 1107 | 1068 / 1022 |
| coldec | a0 or a1 to any sel or selb, worst, loaded with 4 colmux4 and 9 fF each | 330 | 447 | 447 |
| precharge | preb fall to bl within 10 mV of vdd, bl from 0 V, 28 fF, with dl of the selected column (15 fF) behind the mux | 1145 | 1410 | 1564 |
| precharge | the same for dl | 1273 | 1577 | 1730 |
| colmux4 | rd rise to 60 mV between dl and dlb, one bitcell8t reading, 15 idle cells, 9.6 fF of wire | 93 | 135 | 100 |
| wrdrv | wen rise to bl below 10% of vdd, through colmux4, 16 cells on the bitline | 444 | 712 | 433 |
| wrdrv | wr rise to the written cell's q crossing vdd/2, writing 0 / writing 1 | 323 / 460 | 538 / 697 | 338 / 616 |

The two precharge lines of this table were measured with the 1.2 um devices and were not run again after the halving.

The decode path as a whole was run from four dff through two predec2 to 16 rowdrv (40 and 75 fF loads), with rden held high. The table gives the clock edge to the new row's rd crossing vdd/2. The worst case is a change of a0 alone, which goes through the predecoder's input inverter.

| Path | tt (ns) | ss (ns) | sf (ns) |
|---|---|---|---|
| clk to new rd rise, all four address bits change | 0.69 | 0.99 | 0.90 |
| clk to new rd rise, a0 alone changes | 0.79 | 1.13 | 1.09 |
| clk to old rd fall | 0.59 to 0.71 | 0.85 to 1.04 | 0.74 to 0.93 |

## Timing facts for the levels above

- **rden timing.** rden must rise only after the decode has settled, at least 1.13 ns after the clock edge at ss and 1.20 ns at ss, 1.62 V and -40 C. Between the decode and the delay line the ratio of ss to tt is 1.43 for both, but at ss and -40 C the decode slows by 1.53 while the delay line slows only by 1.43. A delay-line copy of the decode therefore needs about 10% of margin.
- **rden and the closing of RD.** RD falls 0.28 ns (tt) to 0.40 ns (sf) after rden falls. The falling edge is slower than the rising one because the enable PMOS of the gating NAND is kept small.
- **dff setup and hold.** With 100 ps edges on d and clk, a d edge 10 ps before the 50% point of clk is captured at tt, ss and sf, and one 10 ps after it is not. We suggest that the levels above keep d stable from 100 ps before to 100 ps after the rising edge.
- **Column select overlap.** On an address change the new sel rises 70 to 100 ps before the old one falls, so two columns of a group are briefly connected to dl. This is harmless as long as the column address changes while the bitlines are precharged, at the rising edge.
- **Write, the high side.** During a write the cell's low node discharges the bitline that the write driver holds high, through the four pass devices. Before the cell flips, the high bitline dips to 0.31 V at tt, 0.13 V at sf and 0.17 V at ss and -40 C (dlb stays about 50 mV higher). The dip ends when the cell flips, which every corner did within 0.7 ns. Doubling the pull-up stack of wrdrv to 4 um raised the bitline minimum at sf only to 0.18 V, so it was left at 2 um. The write window must stay open for at least the flip times in the table plus margin.
- **wrdrv when disabled.** After wen falls, dl and dlb float at the level they were driven to, with about 50 mV of undershoot from the enable gate coupling, until precharge restores them.
- **Precharge** leaves less than 0.5 mV between bl and blb 2 ns after preb falls at every corner run.

## Other corners

The flip-flop, write, decode and delay-line decks were also run at ff (1.98 V, 125 C), fs (1.62 V, 125 C), ss at 1.62 V and -40 C, and ff at 1.62 V and 125 C. Every case worked. The slowest was ss at -40 C:

| Path | ff (ns) | fs (ns) | ss, -40 C (ns) | ff, 1.62 V (ns) |
|---|---|---|---|---|
| dff clk to q, worst | 0.24 | 0.42 | 0.50 | 0.32 |
| clk to new rd rise, worst | 0.58 | 0.96 | 1.20 | 0.80 |
| delayline, worst edge | 0.22 | 0.33 | 0.38 | 0.28 |
| wr rise to cell flip, worst | 0.36 | 0.64 | 0.69 | 0.47 |

## Leakage

Supply current of one idle cell, from a 10 ns transient after settling (clock low, enables low, rd and wr low).

| Cell | ff, 1.98 V, 125 C (nA) | tt (nA) |
|---|---|---|
| dff | 27 | 0.05 |
| predec2 | 16 | 0.02 |
| rowdrv | 20 | 0.01 |
| delayline | 15 | 0.01 |
| coldec | 74 | 0.07 |
| wrdrv | 15 | 0.01 |
| colmux4, bitlines and data lines at vdd | below 0.001 | below 0.001 |

With 13 flops, 2 predecoders, 16 row drivers, a column decoder, 4 write drivers and a few delay lines, the periphery leaks under 1 uA at ff.

## Not met or not done

- With the lumped 75 fF load, wr has edges of 152 and 154 ps at tt, just over the first target of 150 ps. Against 16 real bitcell8t and the wire the edges are 101 and 121 ps.
- The dff is slower than a minimum-length flop because its PMOS are at 0.18 um. Its clock to q is 0.48 ns at ss, within the 0.8 ns that the access budget gives the clock and flop.
- The timing figures come from scratch decks at the process corner alone. The res and cap variants of ss and ff, mismatch and extracted wiring were not run for these cells.
- No signoff bench of its own is written for the periphery. The cells are listed in signoff/parts/periphery.toml and are judged through the macro benches (rw, march, power, standby).
