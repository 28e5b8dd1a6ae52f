# colcore layout

colcore is the drawn core of one column group: four precharges, colmux4, wrdrv and sense_amp, with the same ports as the SPICE colcore. It is 12.8 um wide, so that it sits under four columns of the array at their 3.2 um pitch, and 191.0 um tall (2442 um2). One Magic Tcl script, layout/colcore.tcl, draws it from the kit's device generators, and `make layout` writes build/layout/colcore.gds together with the schematic that LVS compares against. `make layout-picture` renders doc/colcore_layout.png from the GDS.

![colcore layout](colcore_layout.png)

## Floorplan

Every transistor is drawn in single fingers with vertical gates, in rows of one device type. Each row has a channel of horizontal metal2 tracks above it for the gates and one below it for sources and drains. Every terminal reaches its track on a metal1 stub. Nets that appear in more than one channel run vertically on metal3 spines, which sit on a 0.8 um grid from x = 0.4 um. The grid repeats in every group, so spines of neighbouring groups keep their spacing. A tap stripe runs under every row (p-tap in the substrate, n-tap in the well) and is contacted wherever a supply stub crosses it. Neighbouring PMOS rows share one well.

The rows, from the array side down:

| Rows | Contents |
|---|---|
| precharge | MPBL, MPEQ and MPBLB of each column at 0.545, 1.6 and 2.655 um in the column |
| mux_p, mux_n | MPT and MPC, then MNT and MNC, at 0.8 and 2.4 um in the column |
| write_p, write_n | the write driver, PMOS and NMOS, with dl and dlb, the pull midpoints, and d and dt sharing a track each |
| latch_p1, latch_p2 | the latch PMOS with the dp and dn resets, then the output resets |
| latch_n1, latch_n2 | the latch NMOS (two fingers a side) and four dummies |
| input_a, input_b | the input pair (four fingers a side), the tail and five dummies |
| trim3a to trim3d, trim2a, trim2b, trim1 | the trim units, two per side in each row |
| trim0 | bit 0 and the half unit, one of each per side |
| decode3_p, decode3_q, decode3_n, decode2_p, decode2_n | trim decode of bits 3 and 2, and the t4 inverter |
| decode1, decode0, decodeh (p and n each) | trim decode of bits 1 and 0 and of the half unit |

The switching nets (dl, dlb, dp, dn, tail, outp and outn) only need the rows from the mux down to the lowest trim row, so all of the decode is placed below the fingers. The decode only drives the switch gates with static enables, which can run long. The trim rows are ordered so that the bits with the most rows sit highest. Their enables then cross the fewest other rows, and only the lowest row (trim0) has all ten enable spines passing. There the ten enables, dl, dlb, dp, dn, tail and vss take all sixteen places, so vdd runs on metal4 over the tail spine. The places beside dl and dlb go to the bit 0 enables, which end at the lowest trim row, so the data lines have no spine next to them over the other trim rows. A row holds at most two trim units a side, because a unit (switch, finger and their gaps) is 2.3 um wide and each side has about 6 um.

Every device size is a line in the table at the top of the script (type, total W, L and fingers). A new size is one edit, and the script places and wires the rows again. Changing a net or adding a device also needs its row and, if the net spans rows, a spine place.

## Matching

| Group | Arrangement |
|---|---|
| Input pair | Cross quad over two rows: P N (tail) N P above N P (dummy) P N, with a dummy at each row end |
| Latch NMOS | Cross quad over two rows: P N above N P, with a dummy at each row end |
| Trim units | Each finger and its switch has its mirror image on the other side of the row's centre tap |
| Amplifier and trim rows | Drawn as mirror images about the centre line, sources and drains included |
| Amplifier tracks | Each pair of amplifier rows lists its tracks in mirrored order (outn, dp, dn, outp above outp, dn, dp, outn), so each net sees the same neighbours as its twin |
| Spines | dl and dlb, dp and dn, outp and outn, and each enable pair sit at mirrored places. sae has a spine on each side. dp and dn keep one place away from the data lines. The enp3 and enn3 spines continue up to the latch between sae and outp or outn |

Dummies have gate, source and drain on vss, and LVS drops them. The amplifier is very sensitive to wiring on its inner nodes. On the schematic, 1.2 fF more on outp moves the input offset by 8 mV and 0.9 fF more on dp moves it by -4 mV. The first layout with mirrored devices but plain track orders had 17.6 mV of offset at tt from wiring alone. The sides are still not identical, because the centre line has the vss spine on one side and the tail and vdd spines on the other. outn carries 1 fF more than outp in total, which the other couplings offset to within 1.7 mV (table below).

The amplifier also responds to the edge of sae. When the decode moved below the fingers, the places between sae and the outputs became empty, sae coupled 2.1 fF into each output instead of 1.0 fF, and the offset went to -4.8 mV at ff. The enp3 and enn3 spines were carried on up through the amplifier rows as shields (at 4.4 and 8.4 um), which brought it back within 3 mV. Any change to the spines around the latch should be checked with the offset row at every corner.

## Ports

| Port | Layer | Place |
|---|---|---|
| bl0..bl3, blb0..blb3 | metal3 | top edge, bl at 1.2 um and blb at 2.0 um in each column |
| sel0..sel3, selb0..selb3, preb | metal2 | tracks across the whole width, labelled at the left edge |
| vdd | metal4 | spine at x = 6.8 um |
| vss | metal3 | spine at x = 6.0 um |
| wen, d, sae, tm, t0..t4, outp, outn | metal3 | top of each net's spine |

## Results

All figures come from the extracted layout (parasitics "c") unless marked as schematic. They were made with `make netlists layout`, then `signoff run signoff/colcore.toml` and `signoff extract signoff/colcore.toml`.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS, Magic extraction and netgen | match |
| Area (colcore.area_um2) | 2442 um2 |
| Wiring capacitance (colcore.wiring_fF) | 592 fF |
| Planted fault (tests/faults/colcore_enn3_sign.patch) | caught by lvs |

The precharge devices were halved to 0.6 um (bitline) and 0.42 um (equalizer) after these runs, to cut the supply current (periphery document). `signoff run signoff/colcore.toml` on the halved core passed DRC, LVS, extraction, its four rows and the fault again, with an area of 2434 um2. The wiring and bench figures below were not measured again.

The figures below were summed over the coupling capacitors of each net in build/extracted/colcore.spice. The first column is the earlier floorplan, with the decode of bits 3 and 2 between the write driver and the latch and the half unit in a row of its own. The SPICE colcore estimates 3 fF for each data line.

| Net | Earlier floorplan | Current floorplan |
|---|---|---|
| dl, dlb | 55.9 fF, 55.5 fF | 46.0 fF, 44.8 fF |
| dp, dn | 42.0 fF, 42.2 fF | 36.0 fF, 36.2 fF |
| tail | 50.1 fF | 50.5 fF |
| outp, outn | 13.5 fF, 14.5 fF | 12.5 fF, 13.5 fF |

The switching nets still span about 110 um, from the mux through the write driver, latch, input pair and eight trim rows. The data lines carry about 15 times their estimate because they reach the gate of every trim finger. A third of their capacitance is to vss and the substrate (16 fF), and the rest is spread over dp or dn (5.4 fF), the other data line, the bitlines, the enables and the write driver. dlb is 1.2 fF lighter than dl, a difference that came with the shared tracks in the write driver rows. tail lost its long run past the decode but gained the shields, so it stayed where it was. In the macro this load sits on the selected bitline pair during a read, so the split at sae must be checked on the extracted colcore.

Halving these nets needs a shorter stack rather than a new order. The rows that the switching nets pass are already the minimum set, so the remaining room is in the row heights. The trim rows could, for example, be drawn in mirrored pairs that share their gate and source-drain channels.

## Benches

benches/colcore.sp selects column 0, releases the precharge at 1 ns and lets the bitlines settle to a 60 mV split from sources behind 5 kohm. sae rises at 4 ns through an inverter, and the output latch loads outp and outn. The trim code is all zeros and the write driver is off. The figure is the time from sae at half supply to outp at half supply.

| Corner | Split at sae, extracted | Decision, extracted | Decision, schematic |
|---|---|---|---|
| tt, 1.8 V, 27 C | 58.9 mV | 1287 ps | 785 ps |
| ss, 1.62 V, 125 C | 58.6 mV | 2346 ps | 1485 ps |
| ff, 1.98 V, 125 C | 58.9 mV | 1207 ps | 720 ps |
| sf, 1.62 V, -40 C | 58.7 mV | 1160 ps | 663 ps |

The extracted column comes from `signoff run signoff/colcore.toml`, the schematic column from `signoff sim signoff/colcore.toml read --corner C --schematic`, with no mismatch in either. The limit is 3 ns, which keeps the decision well inside the 10 ns read half cycle, and ss meets it by 0.65 ns. The wiring on dp, dn, outp, outn and tail adds about 0.9 ns at ss to the decision of the current-limited amplifier, which the macro's access time must absorb, so the amplifier's sizing should be judged on the extracted netlist.

benches/colcore_offset.sp runs the same read ten times and bisects the split at which the column group reads the other way. With no mismatch in the models this offset comes from the wiring alone, and the row holds it within 3 mV.

| Corner | Offset, extracted |
|---|---|
| tt | -1.20 mV |
| ss | 0.44 mV |
| ff | -1.61 mV |
| sf | -1.49 mV |

These come from the same `signoff run signoff/colcore.toml`. The same bisection on the schematic gave 0.02 mV at tt.
