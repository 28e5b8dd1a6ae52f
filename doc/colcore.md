# colcore layout

colcore is the drawn core of one column group: four precharges, colmux4, wrdrv and sense_amp, with the same ports as the SPICE colcore. It is 12.8 um wide, so that it sits under four columns of the array at their 3.2 um pitch, and 134.3 um tall (1720.3 um2). One Magic Tcl script, layout/colcore.tcl, draws it from the kit's device generators, and `make layout` writes build/layout/colcore.gds together with the schematic that LVS compares against. `make layout-picture` renders doc/colcore_layout.png from the GDS.

![colcore layout](colcore_layout.png)

## Floorplan

Every transistor is drawn with vertical gates, in rows of one device type, either alone or as one multi-finger generator device (the input pair, the write driver's pull devices and the trim units). Each row has a channel of horizontal metal2 tracks on its gate side and one on its source-drain side, and every terminal reaches its track on a metal1 stub. The first track of a channel lies 0.55 um from the diffusion on the gate side and 0.6 um on the source-drain side, where it runs over the row's tap stripe. Nets that appear in more than one channel run vertically on metal3 spines, which sit on a 0.8 um grid from x = 0.4 um. The grid repeats in every group, so spines of neighbouring groups keep their spacing. dl, dlb and vdd run on metal4. A tap stripe runs along every row (p-tap in the substrate, n-tap in the well) and is contacted wherever a supply stub crosses it. Neighbouring PMOS rows share one well.

Some NMOS rows are flipped, with their gates below, so that two rows face each other across one shared channel. A net used by both rows then needs one track there instead of two. Stubs come into a shared channel from both sides, so its tracks are 0.48 um apart instead of 0.44 um.

The rows, from the array side down:

| Rows | Contents |
|---|---|
| precharge | MPBL, MPEQ and MPBLB of each column at 0.545, 1.6 and 2.655 um in the column |
| mux_p, mux_n | MPT and MPC, then MNT and MNC, on one shared source-drain channel, the devices of columns 0 and 1 (and of 2 and 3) abutted in pairs on one dl or dlb contact |
| write_p, write_n | the write driver on eight fixed columns, each pull device in two fingers and abutted to its series partner, on one shared source-drain channel |
| latch_n1, latch_n2 | the latch NMOS (two fingers a side) and four dummies |
| latch_p | the latch PMOS and the four resets, abutted in pairs on vdd, with a tail reset at each end |
| input_a, input_b | the input pair (four two-finger devices a side), the tail and five dummies |
| trim_s1, trim_f1 | the bit 3 switches and fingers |
| trim_f2, trim_s2 | the fingers and then the switches of bits 2, 1, 0 and the half unit, with no centre tap |
| decode3_p to decodeh_n | trim decode, an inverter and two NORs per bit |

The switching nets (dl, dlb, dp, dn, tail, sae, outp and outn) only need the rows from the mux down to the trim block, so all of the decode is placed below it. The decode only drives the switch gates with static enables, which can run long. The two finger rows face each other on the data lines, which therefore end halfway down the trim block. The latch PMOS row sits at the bottom of the latch, next to the tail device, so sae only spans input_a and latch_p. The two tail resets sit at the ends of that row, with tail on their outer contacts, so tail now runs up to latch_p on its spines at 5.2 and 7.6 um and has its own track there, outermost in the source-drain channel. sae therefore moved to 4.4 and 8.4 um, the places that enp3 and enn3 leave above the trim block. Across the trim rows the ten enables, dl, dlb, dp, dn, tail and vss take all sixteen places, which is why vdd runs on metal4.

With the unit fingers at L 0.4 and the half unit at L 0.6, bit 3 fills trim_f1 to within 0.12 um of each edge. Bits 2, 1 and 0 and the half unit only fit in trim_f2 as one abutted chain a side and without the centre tap, so trim_f2 and trim_s2 have none and their two halves meet at a 0.34 um gap. Their tap stripes are left without contacts, and the substrate under them is tied by the centre tap of trim_f1, no more than about 9 um from any of their devices. The gap puts the half unit's bit nodes at the same x in both rows. Elsewhere the finger pitch (0.69 um) and the switch pitch (0.57 um) bring some bit-node stubs of one net within 0.43 um of each other, and the script then joins their two vias into one via area.

The latch stays between the write driver and the input pair. With the trim block and the input pair above the latch, the data lines would no longer pass the latch, but all ten enables would have to pass the amplifier on their way up from the decode. We tried this, and the enables beside dp and dn added as much as the data lines saved, while the offset reached -6.7 mV at ff.

Every device size is a line in the table at the top of the script (type, total W, L and fingers). A new size is one edit, and the script places and wires the rows again. Changing a net or adding a device also needs its row and, if the net spans rows, a spine place.

## Matching

| Group | Arrangement |
|---|---|
| Input pair | Cross quad over two rows: P N (tail) N P above N P (dummy) P N, with a dummy at each row end |
| Latch NMOS | Cross quad over two rows: P N above N P, with a dummy at each row end |
| Latch PMOS | One row: tail reset, dp reset, outp reset, MPLATN, MPLATP, outn reset, dn reset, tail reset, so that outp and outn drains share one track from opposite halves |
| Trim units | Each finger and its switch has its mirror image on the other side of the row's centre line |
| Amplifier and trim rows | Drawn as mirror images about the centre line, sources and drains included |
| Amplifier tracks | Each pair of amplifier rows lists its tracks in mirrored order (outn, dp, dn, outp above outp, dn, dp, outn), so each net sees the same neighbours as its twin. In both input rows dl and dlb take the tracks nearest the devices |
| Spines | dl and dlb, dp and dn, outp and outn, and each enable pair sit at mirrored places. sae and tail each have a spine on each side, sae at 4.4 and 8.4 um and tail at 5.2 and 7.6 um. dp and dn keep one place away from the data lines |

Dummies have gate, source and drain on vss, and LVS drops them. The amplifier is very sensitive to wiring on its inner nodes. On the schematic, 1.2 fF more on outp moves the input offset by 8 mV and 0.9 fF more on dp moves it by -4 mV. The first layout with mirrored devices but plain track orders had 17.6 mV of offset at tt from wiring alone.

With the lines floating before sae, as in a read, the offset also takes in every coupling of sae, tail and the outputs that kicks one data line more than the other. On the layout of commit 3211c80 the floating-line bench read -2.8 to -3.3 mV, against -0.1 to 1.4 mV with held lines. Summed over build/extracted/colcore.spice (`signoff extract signoff/colcore.toml`), the twins differed as follows.

| Coupling | 3211c80 | ab9ea00 | 0e8da2e |
|---|---|---|---|
| sae to dl, dlb | 0.070, 0.178 fF | 0.075, 0.157 fF | 0.088, 0.174 fF |
| sae to dp, dn | 0.120, 0.076 fF | 0.119, 0.075 fF | 0.248, 0.175 fF |
| sae to outp, outn | 0.869, 0.824 fF | 0.869, 0.824 fF | 1.106, 1.042 fF |
| outp, outn to vss | 3.900, 4.214 fF | 4.095, 4.030 fF | 4.038, 3.966 fF |
| outp to dp, outn to dn | 1.321, 1.432 fF | 1.321, 1.448 fF | 1.287, 1.430 fF |
| outp, outn in all | 9.275, 9.646 fF | 9.630, 9.525 fF | 10.084, 9.942 fF |
| tail to dp, dn | 2.774, 2.932 fF | 3.162, 3.122 fF | 3.559, 3.552 fF |
| tail to dl, dlb | 1.550, 1.597 fF | 1.773, 1.737 fF | 2.028, 2.013 fF |
| tail to xp3, xn3 and xph, xnh | 1.561, 1.629 and 0.156, 0.184 fF | within 0.01 fF | within 0.01 fF |
| dl, dlb to vss | 9.131, 9.625 fF | 9.161, 9.682 fF | 9.280, 9.814 fF |
| dl, dlb in all | 23.260, 23.343 fF | 23.304, 23.319 fF | 23.878, 23.910 fF |
| dp, dn in all | 19.449, 19.450 fF | 19.612, 19.602 fF | 19.965, 19.972 fF |
| tail in all | 23.8 fF | 26.7 fF | 30.7 fF |
| x-nodes | within 0.04 fF of their twins | within 0.04 fF | within 0.06 fF |

To find which of these counted, we replaced the couplings of a group in the extracted netlist of 3211c80 by the mean of each and its mirror twin and ran the floating-line bench at tt (-2.84 mV as drawn, 0.03 mV with every coupling so replaced). sae to the data lines was worth -3.4 mV, the outputs to dp and dn +2.8 mV, sae to the outputs +1.8 mV, the outputs to vss -1.8 mV, the data lines' other couplings -1.1 mV, sae to dp and dn -0.5 mV and tail to dp and dn -0.3 mV. The contributions of about 3 mV each cancelled to -2.8 mV. On that netlist 0.1 fF between sae and one data line moves the offset by about 2.5 mV.

Only part of this is the centre line. The vss spine at 6.0 um and the tail spine at 6.8 um gave tail its excess on the n side, but the outputs' excess to vss came from the track orders of the latch rows: the outputs' tracks in latch_n1 cross the centre (4.1 um) and those in latch_n2 do not (2.3 um), so the mirrored track orders put outn beside vss for 6.9 um and outp for 3.8 um. sae meets dlb more than dl mostly in input_a itself, where the tail device sits between two dlb devices, and only about 0.02 fF of it was in the tracks. Commit ab9ea00 therefore (1) splits the tail spine into two mirrored halves at 5.2 and 7.6 um, the places that enph and ennh leave above the decode, (2) swaps the gate channel orders of latch_n1 and latch_n2 so that each output has one long and one short track beside vss, and (3) swaps dl and dlb in the gate channels of both input rows, so that dl is the data line nearer sae in input_a and the track coupling works against the device's. vss and the vdd landings still sit left and right of the centre: with all sixteen places taken across the trim rows, a vss spine on the centre line would leave no room on metal3 for vdd's landings. The 2.9 fF more on tail adds about 0.4 uA to the macro's supply current at the 0.15 uA per fF found below, and 15 to 31 ps to the decision.

Commit 0e8da2e draws the tail resets and the longer trim fingers of the sense amplifier of commit a8b5f49. tail gains 4.0 fF on its new track across latch_p, its spines up to it and the wider trim rows. The new track lies between dp and dn and the sae track of input_a, where dp and dn had been. With sae at 4.4 and 8.4 um, one place from outp and outn, sae carries 1.8 fF more, and sae to dp now exceeds sae to dn by 0.07 fF. The floating-line offset still stays within 0.6 mV at every corner, so these couplings were not balanced further.

The amplifier also responds to the edge of sae. While the latch PMOS filled two rows at the top of the latch, sae ran past both outputs, and the enp3 and enn3 spines were carried up as shields between them. With the latch PMOS next to the tail device, sae only meets the outputs in latch_p and the shields were dropped. sae must not run beside one data line only, which once put the offset at -5.7 mV (doc/failures/colcore-sae-data-line.md). Any change to the spines or track orders of the amplifier and the data lines should be checked with the offset row at every corner.

## Ports

| Port | Layer | Place |
|---|---|---|
| bl0..bl3, blb0..blb3 | metal3 | top edge, bl at 1.2 um and blb at 2.0 um in each column |
| sel0..sel3, selb0..selb3, preb | metal2 | tracks across the whole width, labelled at the left edge |
| vdd | metal4 | spine at x = 6.8 um |
| vss | metal3 | spine at x = 6.0 um |
| wen, d, sae, tm, t0..t4, outp, outn | metal3 | top of each net's spine |

## Results

All figures come from the extracted layout (parasitics "c") unless marked as schematic. They were made on commit 0e8da2e with `make netlists layout`, then `signoff run signoff/colcore.toml -j 2` and `signoff extract signoff/colcore.toml`.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS, Magic extraction and netgen | match |
| Area (colcore.area_um2) | 1720.3 um2 with the mux PMOS at 2 um (1707.4 um2 before, 1706.6 um2 at ab9ea00) |
| Wiring capacitance (colcore.wiring_fF) | 441.9 fF (435.8 fF at ab9ea00, 433.6 fF before the tail spine was split in that commit) |
| Planted fault (tests/faults/colcore_enn3_sign.patch) | caught by lvs |

The figures below were summed over the coupling capacitors of each net in build/extracted/colcore.spice. The first column is the 190.4 um core with the trim units in eight rows, the second the 161 um core with the trim block in four rows (commit 24ff4ea).

| Net | 190.4 um core | 161 um core | 133.6 um core | 133.5 um core (0e8da2e) |
|---|---|---|---|---|
| dl, dlb | 46.0 fF, 45.0 fF | 38.4 fF, 37.1 fF | 23.3 fF, 23.3 fF | 23.9 fF, 23.9 fF |
| dp, dn | 36.0 fF, 36.2 fF | 23.4 fF, 23.5 fF | 19.4 fF, 19.5 fF | 20.0 fF, 20.0 fF |
| tail | 50.5 fF | 30.9 fF | 23.8 fF | 30.7 fF |
| sae | 15.1 fF | 14.6 fF | 5.3 fF | 7.1 fF |
| outp, outn | 12.5 fF, 13.5 fF | 12.5 fF, 13.4 fF | 9.3 fF, 9.6 fF | 10.1 fF, 9.9 fF |

The shared channels in the mux and write driver took 5.4 fF off dl, the metal4 spine 1.5 fF, the facing finger rows 1.9 fF, the tracks closer to their rows 1.6 fF and the shared mux contacts 3.6 fF, and dlb followed within 0.5 fF. The shared mux contacts moved the bitline contacts away from their spines, which added 0.3 fF over all eight bitlines. Moving the latch PMOS next to the tail device and into one row took sae from 14.6 to 6.2 fF and about 2.5 fF off each output, and dropping the shields took sae to 5.3 fF. tail lost 2.5 fF when its tracks in the input rows moved next to the devices, because it has seven contacts in each of those rows. The third 133.6 um column is the layout before commit ab9ea00, and the last column the layout with the tail resets.

A third of each data line's capacitance (7.9 fF) now sits inside the generator devices, at the gate contacts of its 24 fingers and the drains of the mux and write driver, and about 7 fF is the substrate capacitance of its metal4 spine and tracks. tail has 9 fF inside the trim and input devices. The SPICE colcore estimates 3 fF for each data line, and in the macro this load sits on the selected bitline pair during a read, so the split at sae must be checked on the extracted colcore.

With the core before the tail resets the macro draws 156.4 uA at tt (`signoff sim signoff/parvis.toml power --corner tt`), against the limit of 150 uA. Taking the nets in the table from 160.5 to 140.6 fF lowered it from 159.8 to 156.9 uA (0.15 uA per fF), while the 7.1 fF that the shared mux contacts took off the data lines gave only 0.5 uA. A fF on the data lines is therefore worth about half the average, and at 0.15 uA per fF the remaining 6.4 uA would need about 40 fF more off dp, dn, tail, sae and the outputs. The macro's supply current was not run again on commit 0e8da2e, whose nets in the table carry 145.5 fF in all.

## Benches

benches/colcore.sp selects column 0, releases the precharge at 1 ns and lets the bitlines settle to a 60 mV split from sources behind 5 kohm. sae rises at 4 ns through an inverter, and the output latch loads outp and outn. The trim code is all zeros and the write driver is off. The figure is the time from sae at half supply to outp at half supply.

| Corner | Decision, extracted (0e8da2e) | Decision, schematic (a8b5f49) |
|---|---|---|
| tt, 1.8 V, 27 C | 1125 ps | 877 ps |
| ss, 1.62 V, 125 C | 2061 ps | 1648 ps |
| ff, 1.98 V, 125 C | 1057 ps | 798 ps |
| sf, 1.62 V, -40 C | 1020 ps | 759 ps |

The extracted column comes from `signoff run signoff/colcore.toml -j 2`, the schematic column from `signoff sim signoff/colcore.toml read --corner C --schematic`, with no mismatch in either. The limit is 3 ns, which keeps the decision well inside the 10 ns read half cycle, and ss meets it by 0.94 ns. The longer trim fingers and the tail resets of commit a8b5f49 slow the decision, which was 987, 1837, 940 and 875 ps extracted at ab9ea00. The wiring on dp, dn, outp, outn and tail adds about 0.4 ns at ss to the decision of the current-limited amplifier, which the macro's access time must absorb, so the amplifier's sizing should be judged on the extracted netlist.

benches/colcore_offset.sp reads as the macro reads, at the trim bench's timing (measure/trim.py). preb is released at 1 ns and sae rises about 1.2 ns later, both through ctrl's preb_driver and sae_driver (spice/ctrl.sp) from 100 ps edges, with the 7.7 fF sae wire. A small PMOS on each of bl0 and blb0 pulls it towards its source from 1.1 to 1.7 ns and then turns off, so the lines float for the last 0.5 ns before sae. Sixteen idle cells hold a checkerboard on the selected lines, and the bitline wire and the output latch are the same as in the read bench. The control block lowers one source by the split and bisects it in nine steps over +-16 mV to a bracket of 62.5 uV. The bench before commit 6ba15d2 held the lines through 5 kohm right through sae and drove sae from a small inverter, so it absorbed the kickback of sae, tail and the outputs onto the data lines, and saw none of the offset below (doc/failures/colcore-offset-held-lines.md).

The source reaches the data lines only in part by the time sae rises, so the offset is taken where the amplifier sees it. Every trial records the data-line split v(xdut.dl) - v(xdut.dlb) as sae passes 10% of vdd on its rise, before the tail conducts. A straight line fitted through the nine (source, line) pairs gives the line split at the bisected threshold, and that is offset_mv. It has the trim bench's sign: a positive offset is a split dl - dlb that inp must exceed to win. ratio_k is the fitted line split per unit of source split, source_offset_mv is the threshold in source units as v(blb0) - v(bl0) (the figure the bench printed before), and bracket_offset_mv is the mean of the line splits of the last trial on each side of the bracket, as a check on the fit. With no mismatch in the models the offset comes from the wiring alone, and the row holds it within 3 mV.

| Bench | offset_mv | source_offset_mv | ratio_k | bracket_offset_mv |
|---|---|---|---|---|
| Source split, bench of commit 174cbcc | -0.031 (source units, v(blb0) - v(bl0)) | | | |
| Line split, bench of commit 5d2228d | -0.302 | -0.031 | 0.672 | -0.303 |
| Line split on the schematic, bench of commit 5d2228d | 0.027 | -0.031 | 0.816 | 0.027 |

These come from `signoff sim signoff/colcore.toml offset --corner tt --out DIR` on the extracted layout of the present amplifier, and with `--schematic` for the last row, at tt only. Both benches bisect to the same source threshold. On the extracted core the lines are 0.32 mV apart (dl low) by sae when the two sources are equal, while on the schematic they are within 0.01 mV, so this split comes with the drawn core's wiring and the amplifier's own threshold on the lines is -0.30 mV. The lines follow the source less closely on the extracted core (0.67 against 0.82). The columns below are in source units with the old sign, as that bench printed them. With the mux PMOS at 2 um (commit 5a46bbe, `make netlists layout` and `signoff run signoff/colcore.toml -j 2`), the bench of the present amplifier reads, on the lines:

| Corner | offset_mv | source_offset_mv (v(blb0) - v(bl0)) | ratio_k |
|---|---|---|---|
| tt | -0.44 | 0.16 | 0.70 |
| ss | -0.80 | 0.78 | 0.60 |
| ff | -0.64 | 0.47 | 0.78 |
| sf | -0.06 | -0.41 | 0.61 |

The earlier columns, in source units:

| Corner | Held lines, 3211c80 | Floating lines, 6ba15d2 (layout of 3211c80) | Floating lines, ab9ea00 | Floating lines, 0e8da2e |
|---|---|---|---|---|
| tt | 0.32 mV | -2.84 mV | 0.84 mV | -0.03 mV |
| ss | 1.38 mV | -2.84 mV | 1.34 mV | 0.59 mV |
| ff | 0.09 mV | -3.28 mV | 0.84 mV | 0.22 mV |
| sf | -0.09 mV | -3.09 mV | 0.66 mV | -0.53 mV |

Each column comes from `make netlists layout` and `signoff run signoff/colcore.toml -j 2` on its commit, from the extracted layout. The last column includes the tail resets and trim fingers of commit a8b5f49, which the others do not. The floating-line bench on the schematic gave -0.03 mV at tt (`signoff sim signoff/colcore.toml offset --corner tt --schematic`, bench of 6ba15d2). At ab9ea00 the read bench's decisions are 987, 1837, 940 and 875 ps at tt, ss, ff and sf.
