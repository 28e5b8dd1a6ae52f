# colcore layout

colcore is the drawn core of one column group: four precharges, colmux4, wrdrv and sense_amp, with the same ports as the SPICE colcore. It is 12.8 um wide, so that it sits under four columns of the array at their 3.2 um pitch, and 133.6 um tall (1706.6 um2). One Magic Tcl script, layout/colcore.tcl, draws it from the kit's device generators, and `make layout` writes build/layout/colcore.gds together with the schematic that LVS compares against. `make layout-picture` renders doc/colcore_layout.png from the GDS.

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
| latch_p | the latch PMOS and the four resets, abutted in pairs on vdd |
| input_a, input_b | the input pair (four two-finger devices a side), the tail and five dummies |
| trim_s1, trim_f1 | the bit 3 switches and fingers |
| trim_f2, trim_s2 | the fingers and then the switches of bits 2, 1, 0 and the half unit |
| decode3_p to decodeh_n | trim decode, an inverter and two NORs per bit |

The switching nets (dl, dlb, dp, dn, tail, sae, outp and outn) only need the rows from the mux down to the trim block, so all of the decode is placed below it. The decode only drives the switch gates with static enables, which can run long. The two finger rows face each other on the data lines, which therefore end halfway down the trim block. The latch PMOS row sits at the bottom of the latch, next to the tail device, so sae only spans input_a and latch_p. Across the trim rows the ten enables, dl, dlb, dp, dn, tail and vss take all sixteen places, which is why vdd runs on metal4.

The latch stays between the write driver and the input pair. With the trim block and the input pair above the latch, the data lines would no longer pass the latch, but all ten enables would have to pass the amplifier on their way up from the decode. We tried this, and the enables beside dp and dn added as much as the data lines saved, while the offset reached -6.7 mV at ff.

Every device size is a line in the table at the top of the script (type, total W, L and fingers). A new size is one edit, and the script places and wires the rows again. Changing a net or adding a device also needs its row and, if the net spans rows, a spine place.

## Matching

| Group | Arrangement |
|---|---|
| Input pair | Cross quad over two rows: P N (tail) N P above N P (dummy) P N, with a dummy at each row end |
| Latch NMOS | Cross quad over two rows: P N above N P, with a dummy at each row end |
| Latch PMOS | One row: dp reset, outp reset, MPLATN, MPLATP, outn reset, dn reset, so that outp and outn drains share one track from opposite halves |
| Trim units | Each finger and its switch has its mirror image on the other side of the row's centre tap |
| Amplifier and trim rows | Drawn as mirror images about the centre line, sources and drains included |
| Amplifier tracks | Each pair of amplifier rows lists its tracks in mirrored order (outn, dp, dn, outp above outp, dn, dp, outn), so each net sees the same neighbours as its twin. In both input rows dl and dlb take the tracks nearest the devices |
| Spines | dl and dlb, dp and dn, outp and outn, and each enable pair sit at mirrored places. sae has a spine on each side. dp and dn keep one place away from the data lines |

Dummies have gate, source and drain on vss, and LVS drops them. The amplifier is very sensitive to wiring on its inner nodes. On the schematic, 1.2 fF more on outp moves the input offset by 8 mV and 0.9 fF more on dp moves it by -4 mV. The first layout with mirrored devices but plain track orders had 17.6 mV of offset at tt from wiring alone. The sides are still not identical, because the centre line has the vss spine on one side and the tail spine and the vdd landings on the other. outn carries 0.3 fF more than outp, and the offset is -0.1 to 1.4 mV (table below).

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

All figures come from the extracted layout (parasitics "c") unless marked as schematic. They were made with `make layout`, then `signoff run signoff/colcore.toml -j 2` and `signoff extract signoff/colcore.toml`.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS, Magic extraction and netgen | match |
| Area (colcore.area_um2) | 1706.6 um2 |
| Wiring capacitance (colcore.wiring_fF) | 434 fF |
| Planted fault (tests/faults/colcore_enn3_sign.patch) | caught by lvs |

The figures below were summed over the coupling capacitors of each net in build/extracted/colcore.spice. The first column is the 190.4 um core with the trim units in eight rows, the second the 161 um core with the trim block in four rows (commit 24ff4ea).

| Net | 190.4 um core | 161 um core | 133.6 um core |
|---|---|---|---|
| dl, dlb | 46.0 fF, 45.0 fF | 38.4 fF, 37.1 fF | 23.3 fF, 23.3 fF |
| dp, dn | 36.0 fF, 36.2 fF | 23.4 fF, 23.5 fF | 19.4 fF, 19.5 fF |
| tail | 50.5 fF | 30.9 fF | 23.8 fF |
| sae | 15.1 fF | 14.6 fF | 5.3 fF |
| outp, outn | 12.5 fF, 13.5 fF | 12.5 fF, 13.4 fF | 9.3 fF, 9.6 fF |

The shared channels in the mux and write driver took 5.4 fF off dl, the metal4 spine 1.5 fF, the facing finger rows 1.9 fF, the tracks closer to their rows 1.6 fF and the shared mux contacts 3.6 fF, and dlb followed within 0.5 fF. The shared mux contacts moved the bitline contacts away from their spines, which added 0.3 fF over all eight bitlines. Moving the latch PMOS next to the tail device and into one row took sae from 14.6 to 6.2 fF and about 2.5 fF off each output, and dropping the shields took sae to 5.3 fF. tail lost 2.5 fF when its tracks in the input rows moved next to the devices, because it has seven contacts in each of those rows.

A third of each data line's capacitance (7.9 fF) now sits inside the generator devices, at the gate contacts of its 24 fingers and the drains of the mux and write driver, and about 7 fF is the substrate capacitance of its metal4 spine and tracks. tail has 9 fF inside the trim and input devices. The SPICE colcore estimates 3 fF for each data line, and in the macro this load sits on the selected bitline pair during a read, so the split at sae must be checked on the extracted colcore.

With this core the macro draws 156.4 uA at tt (`signoff sim signoff/parvis.toml power --corner tt`), against the limit of 150 uA. Taking the nets in the table from 160.5 to 140.6 fF lowered it from 159.8 to 156.9 uA (0.15 uA per fF), while the 7.1 fF that the shared mux contacts took off the data lines gave only 0.5 uA. A fF on the data lines is therefore worth about half the average, and at 0.15 uA per fF the remaining 6.4 uA would need about 40 fF more off dp, dn, tail, sae and the outputs.

## Benches

benches/colcore.sp selects column 0, releases the precharge at 1 ns and lets the bitlines settle to a 60 mV split from sources behind 5 kohm. sae rises at 4 ns through an inverter, and the output latch loads outp and outn. The trim code is all zeros and the write driver is off. The figure is the time from sae at half supply to outp at half supply.

| Corner | Decision, extracted | Decision, schematic |
|---|---|---|
| tt, 1.8 V, 27 C | 971 ps | 785 ps |
| ss, 1.62 V, 125 C | 1806 ps | 1485 ps |
| ff, 1.98 V, 125 C | 924 ps | 720 ps |
| sf, 1.62 V, -40 C | 861 ps | 663 ps |

The extracted column comes from `signoff run signoff/colcore.toml`, the schematic column from `signoff sim signoff/colcore.toml read --corner C --schematic`, with no mismatch in either. The limit is 3 ns, which keeps the decision well inside the 10 ns read half cycle, and ss meets it by 1.19 ns. The wiring on dp, dn, outp, outn and tail adds about 0.3 ns at ss to the decision of the current-limited amplifier, which the macro's access time must absorb, so the amplifier's sizing should be judged on the extracted netlist.

benches/colcore_offset.sp runs the same read ten times and bisects the split at which the column group reads the other way. With no mismatch in the models this offset comes from the wiring alone, and the row holds it within 3 mV.

| Corner | Offset, extracted |
|---|---|
| tt | 0.32 mV |
| ss | 1.38 mV |
| ff | 0.09 mV |
| sf | -0.09 mV |

These come from the same `signoff run signoff/colcore.toml -j 2`. The same bisection on the schematic gave 0.02 mV at tt.
