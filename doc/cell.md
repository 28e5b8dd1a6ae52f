# Bit cells

The PARVIS array is built from bitcell8t, a 6T cell in which each access transistor has a second one in parallel. The read pass (gate rd) is long and narrow, so a read with RD alone disturbs the cell little. The write pass (gate wr) is wide, and with RD and WR both high the four pass devices overpower a strong pull-up. The strong pull-up is what hardens the cell: it loads both storage nodes and raises the charge that a particle strike must remove before the cell flips.

bitcell6t is a plain 6T cell sized 4:2:1 (pull-down, access, pull-up). It is used only as the reference of the critical-charge row and is never placed in the array.

All figures below come from the schematics (xschem netlists with junction areas from the device widths) simulated in ngspice.

## Ports and nodes

| Cell | Ports, in order | Inner nodes |
|---|---|---|
| bitcell8t | bl blb rd wr vdd vss | q, qb |
| bitcell6t | bl blb wl vdd vss | q, qb |

Benches reach the storage nodes as `xNAME.q` and `xNAME.qb`. The read and write pass devices of the q side join q to bl, those of the qb side join qb to blb. Bodies are tied to vdd (pfet) and vss (nfet).

## Sizing

| Device | bitcell8t W/L (um) | Reason |
|---|---|---|
| MPD1, MPD2 pull-down | 2.4/0.15 | 1.65 times both pass devices together in W/L, for half-select SNM |
| MRD1, MRD2 read pass | 0.42/0.25 | Weak, so read SNM stays high with RD alone |
| MWR1, MWR2 write pass | 1.2/0.15 | With the read pass it overpowers the pull-up when RD and WR are both high |
| MPU1, MPU2 pull-up | 2.25/0.2 | Chosen from the sweep below: Qcrit 2.5 times the 6T at ss, leakage near 2 nA a cell at ff |

| Device | bitcell6t W/L (um) |
|---|---|
| MPD1, MPD2 pull-down | 1.68/0.15 |
| MAX1, MAX2 access | 0.84/0.15 |
| MPU1, MPU2 pull-up | 0.42/0.15 |

The first sizing had the pull-ups at 1.5/0.15 um. Only the pull-up changed. Its length went to 0.2 um for leakage and its width to 2.25 um for critical charge. The other reasons in the table were checked against the new pull-up and still hold.

## Operation

| State | RD | WR | Bitlines | What binds |
|---|---|---|---|---|
| Hold | low | low | precharged to vdd | Hold SNM, leakage, critical charge |
| Read | high | low | precharged, one side discharges through the read pass | Read SNM |
| Write | high | high | one side driven low | Write pass and read pass against the pull-up |
| Half-select | high | high | precharged (unselected column of the written row) | Half-select SNM, the pull-down against four pass devices |

## Off current and leakage budget

The ioff bench places one device of each kind, 1 um wide, with Vgs = 0 and |Vds| = vdd, and prints the drain current per um of width.

Run: `signoff sim signoff/parvis.toml ioff --corner ff` (ff, 1.98 V, 125 C, nominal devices).

| Device | L (um) | Off current (nA per um) |
|---|---|---|
| nfet_01v8 | 0.15 | 0.218 |
| nfet_01v8 | 0.25 | 0.032 |
| pfet_01v8 | 0.15 | 206 |
| pfet_01v8 | 0.18 | 12.4 |
| pfet_01v8 | 0.20 | 1.16 |
| pfet_01v8 | 0.25 | 0.049 |
| pfet_01v8 | 0.35 | 0.016 |
| pfet_01v8 | 0.50 | 0.016 |

In hold one pull-up, one pull-down and the two pass devices of the side that holds 0 are off with the full supply across them. The standby limit is 25 uA for the whole macro, and we keep the 256 cells under 10 uA, so a cell may leak 39 nA. At minimum length the pull-up alone breaks this: the first sizing (1.5/0.15) leaks 290 nA a cell, about 75 uA for the array (failure note "Pull-up leakage at minimum length"). With the pull-up at L = 0.2 um, scaling the table gives 2.25 x 1.16 = 2.6 nA for the pull-up and 3.6 x 0.218 + 0.42 x 0.032 = 0.8 nA for the nfets. A whole cell simulated in hold (sweep below) leaks 1.96 nA, lower than the scaled sum because the kit's pfet model changes with the width bin. The array then leaks 0.50 uA.

## Static noise margin

The snm bench (benches/snm.sp, post `python3 -m measure.snm`) holds both bitlines at vdd and breaks the cell's loop with a bench source on one storage node. A 1 mOhm resistor ties the source to the node being forced and a 1 TOhm resistor parks the other source on the node being read. The forced node is swept from 0 to vdd in 360 steps, then the resistors are swapped to sweep the other node, so both halves of the butterfly come from the same mismatch sample in one ngspice run. This is done for hold, read (RD high) and half-select (RD and WR high). Each curve is written to `snm_CONDITION_q.txt` or `snm_CONDITION_qb.txt` in the run folder, with the forced and read node voltages taken at the cell's own nodes. A forcing source that failed to reach its node would leave the forced column off its sweep, and the post rejects such a file.

measure/snm.py turns the q-qb plane by 45 degrees. There the diagonal of the largest square in a lobe is the largest vertical gap between the two curves, so each lobe's square is that gap over root 2. Each curve is extended flat beyond the ends of its sweep so that a stable point at a rail still counts as a crossing. The post reports the smaller of the two lobes that guard the stable states, and 0 when the curves cross only once. Gaps under 2 mV take no side.

Nominal devices, both temperature ends, run as `signoff sim signoff/parvis.toml snm --corner tt,ss,ff,sf,fs --samples 0 --at temp=-40,125 -j 2` (schematic):

| Corner | Temp (C) | Hold SNM (mV) | Read SNM (mV) | Half-select SNM (mV) |
|---|---|---|---|---|
| tt, 1.80 V | -40 | 704 | 586 | 380 |
| tt, 1.80 V | 125 | 680 | 569 | 347 |
| ss, 1.62 V | -40 | 643 | 529 | 361 |
| ss, 1.62 V | 125 | 653 | 538 | 353 |
| ff, 1.98 V | -40 | 738 | 616 | 374 |
| ff, 1.98 V | 125 | 695 | 584 | 330 |
| sf, 1.62 V | -40 | 581 | 478 | 305 |
| sf, 1.62 V | 125 | 609 | 488 | 291 |
| fs, 1.62 V | -40 | 691 | 553 | 383 |
| fs, 1.62 V | 125 | 655 | 549 | 370 |

At 27 C the tt corner gives 704, 580 and 365 mV (`signoff sim signoff/parvis.toml snm --corner tt --samples 0 -j 2`). The slow-nfet, fast-pfet corner sf is the worst for read and half-select, because the pull-down is weak there against pass devices and pull-ups. The crossings at the other supply end were also run (`--corner ff,ss --samples 0 --at vdd=1.62,1.98`): ff at 1.62 V and 125 C gives 507 mV read and 312 mV half-select, ss at 1.98 V gives 628 and 382 mV.

With mismatch at the worst corner, `signoff sim signoff/parvis.toml snm --corner sf --samples 32 -j 2` (32 samples at each temperature end, schematic):

| Row | Limit | Worst sample | Where | Sigma |
|---|---|---|---|---|
| read_snm | 150 mV min | 455.7 mV | sf, -40 C, sample 18 | 6.7 mV |
| halfselect_snm | 80 mV min | 268.4 mV | sf, 125 C, sample 4 | 6.6 mV |
| hold_snm (printed) | | 553.4 mV | sf, -40 C | 6.6 mV |
| read_snm_stretch | 220 mV min | 455.7 mV | sf, -40 C, sample 18 | |

The CI run of commit 821425f ran all 32 samples at all five corners and both temperature ends (320 runs). Its worst samples are the ones above, at sf, and hold SNM ranges from 553.4 to 743.7 mV.

## Critical charge

The qcrit bench (`python3 -m measure.qcrit`, cells bitcell8t and bitcell6t) holds each cell with its word lines low and its bitlines at vdd, starts it with q at vdd by `.ic`, and pulls a trapezoidal current from q to ground. The pulse has 10 ps edges and a 40 ps top, so it is 50 ps wide at half height and its charge is the amplitude times 50 ps. The cell counts as flipped when, 2 ns later, q is under 0.3 vdd and qb over 0.7 vdd. It counts as held in the opposite case. A cell still between states is run again to 20 ns, and still being between states then is an error. The amplitude is bracketed by doubling from 25 uA and bisected to 1% with measure.search.bisect. Every decision comes from levels that the run prints, and a run that prints none, or a garbled one, raises.

Run: `signoff sim signoff/parvis.toml qcrit --corner ss -j 2` (ss, 1.62 V, 125 C, schematic):

| Figure | Value |
|---|---|
| q8t_fc | 26.64 fC |
| q6t_fc | 10.59 fC |
| ratio | 2.517 (row qcrit_ratio 1.5 min, met; stretch 2.5, met by 0.7%) |

The same bench at the other corners (`signoff sim signoff/parvis.toml qcrit --corner tt,ff,sf,fs -j 2`) gives ratios of 2.58 (tt), 2.65 (ff), 2.50 (sf) and 2.52 (fs). The row is set at ss only. Note that the search stops at 1%, so the ratio carries about 1% of quantisation. The stretch row at ss sits within that band.

With the pull-up shrunk to the reference's 0.42 um, the ratio falls to 1.38 (sweep below, L 0.2 um), so that slip fails the qcrit_ratio row.

## Pull-up sweep

measure/sweep.py runs each point on a copy of the bitcell8t netlist in build/sweep/ with both pull-ups changed. It writes the kit's corner models out itself in the same way signoff does. For each point it gives:

- Qcrit of the 8T at ss (1.62 V, 125 C) with the qcrit bench's code, and its ratio to the 6T reference (10.59 fC);
- read and half-select SNM from the snm bench's deck at sf, 1.62 V, the lower of -40 and 125 C, nominal devices;
- the leakage of one cell in hold at ff, 1.98 V, 125 C (all current from vdd and both bitlines), and that times 256;
- the static write margin at sf, 1.62 V, -40 C, which is the bl level at which the cell flips while bl falls slowly (1.62 V to -0.5 V in 200 ns) with RD and WR high and blb at vdd. A higher level is a larger margin. The pessimistic column repeats it with the q-side write pass 40 mV high in threshold and the q-side pull-up 40 mV stronger, both by a source in series with the gate.

Run: `python3 -m measure.sweep` (schematic, nominal devices, about 3 minutes on one core). 6T reference Qcrit at ss: 10.59 fC.

| PU W (um) | PU L (um) | Qcrit 8T (fC) | ratio | read SNM (mV) | HS SNM (mV) | cell leakage (nA) | 256 cells (uA) | write bl (mV) | pessimistic write bl (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 14.57 | 1.38 | 427 | 234 | 16.56 | 4.24 | 770 | 741 |
| 0.6 | 0.15 | 15.70 | 1.48 | 448 | 253 | 56.96 | 14.58 | 746 | 716 |
| 0.84 | 0.15 | 17.27 | 1.63 | 463 | 269 | 145.93 | 37.36 | 725 | 692 |
| 1 | 0.15 | 18.36 | 1.73 | 470 | 277 | 207.15 | 53.03 | 714 | 680 |
| 1.25 | 0.15 | 20.08 | 1.90 | 479 | 286 | 250.62 | 64.16 | 698 | 662 |
| 1.5 | 0.15 | 21.64 | 2.04 | 486 | 294 | 292.47 | 74.87 | 684 | 647 |
| 1.75 | 0.15 | 23.36 | 2.21 | 491 | 301 | 334.02 | 85.51 | 672 | 633 |
| 2 | 0.15 | 25.08 | 2.37 | 493 | 307 | 375.61 | 96.16 | 660 | 620 |
| 2.25 | 0.15 | 26.80 | 2.53 | 495 | 312 | 417.27 | 106.82 | 648 | 607 |
| 0.42 | 0.18 | 14.57 | 1.38 | 420 | 227 | 4.60 | 1.18 | 777 | 748 |
| 0.6 | 0.18 | 15.70 | 1.48 | 437 | 243 | 7.85 | 2.01 | 763 | 733 |
| 0.84 | 0.18 | 17.27 | 1.63 | 453 | 258 | 11.73 | 3.00 | 741 | 708 |
| 1 | 0.18 | 18.36 | 1.73 | 461 | 266 | 13.53 | 3.46 | 729 | 695 |
| 1.25 | 0.18 | 19.92 | 1.88 | 470 | 275 | 12.01 | 3.07 | 716 | 680 |
| 1.5 | 0.18 | 21.64 | 2.04 | 478 | 282 | 11.16 | 2.86 | 704 | 667 |
| 1.75 | 0.18 | 23.36 | 2.21 | 481 | 288 | 10.69 | 2.74 | 693 | 655 |
| 2 | 0.18 | 24.92 | 2.35 | 483 | 294 | 10.43 | 2.67 | 682 | 643 |
| 2.25 | 0.18 | 26.64 | 2.52 | 485 | 298 | 10.31 | 2.64 | 673 | 633 |
| 0.42 | 0.2 | 14.57 | 1.38 | 415 | 223 | 2.67 | 0.68 | 782 | 755 |
| 0.6 | 0.2 | 15.70 | 1.48 | 431 | 238 | 3.01 | 0.77 | 771 | 742 |
| 0.84 | 0.2 | 17.27 | 1.63 | 447 | 252 | 2.48 | 0.64 | 749 | 717 |
| 1 | 0.2 | 18.20 | 1.72 | 454 | 260 | 2.29 | 0.59 | 738 | 704 |
| 1.25 | 0.2 | 19.92 | 1.88 | 464 | 268 | 2.12 | 0.54 | 725 | 690 |
| 1.5 | 0.2 | 21.48 | 2.03 | 471 | 275 | 2.03 | 0.52 | 714 | 678 |
| 1.75 | 0.2 | 23.20 | 2.19 | 475 | 281 | 1.99 | 0.51 | 704 | 666 |
| 2 | 0.2 | 24.92 | 2.35 | 477 | 287 | 1.97 | 0.50 | 695 | 656 |
| **2.25** | **0.2** | **26.64** | **2.52** | **478** | **291** | **1.96** | **0.50** | **686** | **646** |
| 0.42 | 0.25 | 14.73 | 1.39 | 405 | 214 | 1.50 | 0.38 | 793 | 766 |
| 0.6 | 0.25 | 15.86 | 1.50 | 419 | 227 | 1.32 | 0.34 | 785 | 756 |
| 0.84 | 0.25 | 17.27 | 1.63 | 433 | 240 | 1.19 | 0.30 | 761 | 730 |
| 1 | 0.25 | 18.20 | 1.72 | 440 | 246 | 1.18 | 0.30 | 749 | 717 |
| 1.25 | 0.25 | 19.92 | 1.88 | 449 | 255 | 1.17 | 0.30 | 739 | 704 |
| 1.5 | 0.25 | 21.48 | 2.03 | 456 | 262 | 1.17 | 0.30 | 729 | 693 |
| 1.75 | 0.25 | 23.20 | 2.19 | 463 | 268 | 1.17 | 0.30 | 720 | 684 |
| 2 | 0.25 | 24.92 | 2.35 | 467 | 273 | 1.18 | 0.30 | 712 | 674 |
| 2.25 | 0.25 | 26.64 | 2.52 | 469 | 278 | 1.18 | 0.30 | 704 | 666 |

What the sweep shows:

- Qcrit grows with the pull-up width but hardly with its length. A 50 ps strike is short against the restoring time, so the pull-up acts mostly through the drain junction it adds to one node and the gate it adds to the other. Its restoring current plays a smaller part.
- At L = 0.15 um the cell leaks far too much at any useful width. At 0.18 um it sits on the steep part of the leakage curve (10 to 14 nA a cell). At 0.2 um it is flat near 2 nA, and 0.25 um buys little more leakage while costing SNM.
- The write margin is large everywhere. Even the pessimistic sample with the widest pull-up flips with bl at about 0.6 V, so writability does not limit the pull-up in this range.

We chose 2.25/0.2 um. It is the widest point of the sweep, it meets the 2.5 stretch ratio at ss (2.52 here, 2.517 in the qcrit bench) and it raises both SNMs, at no cost in leakage. 2.0/0.2 um would give 2.35. Beyond 2.25 um the ratio keeps rising (2.68 at 2.5 um by the same sweep with `--widths 2.5 --lengths 0.2`), but the pull-up would then be wider than the pull-down and no row asks for more.

## Writability with mismatch

The write bench (benches/write.sp) writes a 0 into a cell holding 1 through the parts that do it in the macro: the row driver with the fifteen other row drivers on rden and wren, the write driver, the column mux of colcore and the precharge, with all four column groups on colcore so that wen and preb carry their real load. The written cell sits in a real row of 16 cells, with the 15 other cells of its column on the bitline and the array's bitline wire estimate. The write window is ctrl's own write_window subcircuit (two delay-line stages and five inverters from go, then the row-enable gates), so it shrinks and grows with the corner and follows every change made to it in ctrl. preb and go come through ctrl's own drivers, the column selects from coldec with column 0 addressed, and the data from a dff clocked once at 0.3 ns. The bench measures from WR crossing half supply to q and qb crossing (the flip) and to WR falling back through half supply (the close), and prints the spare part of the window, 100 (close - flip) / (close - open). The spare is printed only when the cell ends written, with q and qb apart by 0.8 vdd at the end of the cycle, so a cell that flips back or never flips leaves the row without a figure and failed.

A second cell of the same deck gives the static margin. It has RD and WR held high and its bitlines behind a copy of column 0's transmission gates (the sizes of colmux4, whose own instance is drawn inside colcore), with the data line swept down from vdd in DC, with the other data line at vdd. The margin is the data-line level at which q and qb cross. It counts the mux's own mismatch, and a cell that does not flip even at -300 mV prints that floor.

Both figures are project rows at sf, 1.62 V and -40 C, where the NMOS pass is weakest against the PMOS pull-up, with 32 mismatch samples: write_spare at least 30% (the plan's write budget) and write_margin at least 100 mV, which leaves room for the write driver's own drop and for samples beyond the 32 run.

From the CI run of commit 821425f (schematic, 32 samples at sf, 1.62 V, -40 C):

| Figure | Worst sample | Range over the 32 |
|---|---|---|
| write_spare | 90.0% (sample 12) | 90.0 to 91.1% |
| write_margin | 560.6 mV (sample 12) | 560.6 to 598.3 mV |

With the window of one stage (`signoff sim signoff/parvis.toml write --corner sf --samples 32`, schematic):

| Figure | Worst sample | Range over the 32 |
|---|---|---|
| write_spare | 85.7% (sample 13) | 85.7 to 88.2% |
| write_margin | 568.3 mV (sample 8) | 568.3 to 600.3 mV |

In the worst sample the window is 0.61 ns and the cell flips 0.09 ns after WR opens. With two stages the window was 1.26 ns and the flip 0.13 ns. The static margin is below the sweep's 686 mV for the same pull-up because the sweep drives bl directly, while here the mux sits in series. No sample comes near the floor. Writability does not bind the pull-up at this sizing.

## Open points

- The leakage figures are from one cell with nominal devices. The standby_leakage row is judged by the standby bench on the whole macro.
- The qcrit stretch ratio is met by less than the search's resolution at ss.
