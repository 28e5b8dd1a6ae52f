# Sense amplifier and output latch

Each column group reads through one StrongARM latch (sense_amp) followed by a NAND SR latch and the dout buffer (outlatch). The amplifier compares the two data lines, dl on inp and dlb on inn, when sae rises, and the latch holds the result through the next reset. A read of a cell holding 1 leaves bl high and discharges blb, so inp > inn, outn falls and q = dout = 1. The offset is trimmed by binary-weighted fingers on the input, switched onto either side by a sign-and-magnitude code.

## Ports

| Cell | Port | Dir | Function |
|---|---|---|---|
| sense_amp | inp, inn | in | Data lines dl and dlb, precharged to vdd |
| sense_amp | sae | in | Low: reset, outp = outn = vdd. Rising edge: decide |
| sense_amp | tm | in | Test mode, enables the half-unit rounding finger |
| sense_amp | t0..t3 | in | Trim magnitude, t3 is the MSB |
| sense_amp | t4 | in | Trim sign. 0 enables the fingers on the inp side, 1 those on the inn side |
| sense_amp | outp, outn | out | outp stays high when inp > inn, outn stays high when inn > inp |
| outlatch | outp, outn | in | From the sense amplifier |
| outlatch | q | out | dout. 1 when outn fell, 0 when outp fell, held while both are high |
| both | vdd, vss | supply | |

The port order above is the .subckt order: `sense_amp inp inn sae tm t0 t1 t2 t3 t4 outp outn vdd vss` and `outlatch outp outn q vdd vss`.

## Circuit

The tail is a single 1/0.5 device on sae, which limits the current, so the pair gains before the latch NMOS turn on and their share of the offset stays small (factor 0.24 at tt, on the data lines). During the precharge two 0.42/0.15 PMOS on sae pull the tail to vdd, and dp, dn, outp and outn are reset as usual. Every read therefore starts from the same state: without the tail reset the tail floats up through the pair to about 1.37 V from rest but only to about 1.18 V in the 10 ns after a read, which moved the decision by 1 mV at code +4 and by several mV at large codes (failure note "Sense amplifier: read history in the tail").

| Device | Count a side | W/L (um) | Drain, gate, source | Why |
|---|---|---|---|---|
| MINP0..3, MINN0..3 | 4 | 4/0.4 | dp, inp, tail (dn, inn, tail) | 6.4 um2 a side, 3.24 mV of Vt sigma a finger (kit factor included) |
| MTAIL | 1 | 1/0.5 | tail, sae, vss | Sets the current by its own geometry, so no bias circuit is needed |
| MRSTTAIL0, MRSTTAIL1 | 2 in all | 0.42/0.15 pfet | tail, sae, vdd | Tail reset, drawn as mirrored halves |
| MLATP0..1, MLATN0..1 | 2 | 2/0.3 | outn, outp, dp (outp, outn, dn) | 6.2 mV a device |
| MPLATP, MPLATN | 1 | 1.5/0.15 pfet | outn, outp, vdd (outp, outn, vdd) | Factor under 0.01 |
| MRSTOUTP/N, MRSTDP/N | 1 each | 0.84/0.15 pfet | outp, outn, dp, dn to vdd, gate sae | Factor under 0.01 |
| MFPk_j, MFNk_j | 2^k for bit k | 0.42/0.4 | xpk, inp, tail (xnk, inn, tail) | Unit finger, on the tail. L 0.4 makes the step flat over temperature |
| MSPk_j, MSNk_j | 2^k for bit k | 0.42/0.15 | dp, enpk, xpk (dn, ennk, xnk) | Unit switch |
| MFPH, MFNH | 1 | 0.42/0.6 | xph, inp, tail (xnh, inn, tail) | Half-unit finger |
| MSPH, MSNH | 1 | 0.42/0.15 | dp, enph, xph (dn, ennh, xnh) | Half-unit switch |
| MPIT0..4, MPITM / MNIT0..4, MNITM | 1 each | 0.42/0.15 pfet and nfet | tkb, tk | Code inverters |
| MPA_, MPB_, MNA_, MNB_ EN** | NOR2 each | pfet 0.84 x 2^k, nfet 0.42 x 2^k, L 0.15 | enable of bit k | Bit k at 2^k times the minimum, so that its enable holds while the tail falls |

Each unit is a finger from the tail to a node of its bit (xpk or xnk), switched onto dp or dn by an NMOS whose gate is the enable. Every finger and switch of one bit on one side shares its drain, gate and inner node, so the layout draws a bit as one multi-finger device and LVS merges the parallel units. The schematic keeps them as repeated instances with no m=. With the finger on the tail, every finger's channel forms as the tail falls whatever the code, so the kickback onto the lines hardly depends on the code.

Enabling a unit adds its current to one side and its switch and inner node to the node that side integrates on. The two terms nearly cancel, and the inner node only joins dp once it has fallen a switch threshold below vdd, so the step depends on the switch's threshold as much as on the finger. The finger's length sets how the two terms move with temperature: at L 0.3 the step rose from -40 to 125 C, at L 0.5 it fell, and at L 0.4 it is flat within 3% at tt (tables below). The narrow switch and finger still move with the corner far more than the 4 um pair does, so the step spans 0.85 mV at fs to 3.2 mV at sf on the data lines. The arrangements that fixed the corner spread cost three times the gate area on the data lines or doubled the step over temperature (section on the arrangements studied).

The decode is static:

| Enable | Logic | Switches |
|---|---|---|
| enp0..enp3 | tk and not t4 | 2^k units on the inp side |
| enn0..enn3 | tk and t4 | 2^k units on the inn side |
| enph | tm and t4 | half unit on the inp side |
| ennh | tm and not t4 | half unit on the inn side |

The widest device is the 6.72 um PMOS of the bit 3 NOR2. The other devices stay at 5 um or less for the 12.8 um column group.

In outlatch, outp and outn each drive two minimum inverters, and these drive the NAND latch. The StrongARM then sees the same load on both outputs whatever bit the latch holds (failure note "Output latch: load that depends on the stored bit"). Two inverters (0.84/0.42 and 2.5/1.2) buffer the latch node onto q for a flop D pin and 20 fF of wire.

### Code convention

The signed code is +magnitude for t4 = 0 and -magnitude for t4 = 1. The fingers on the inp side strengthen inp, so a positive code corrects a positive offset, and the residual is offset - code x LSB. Offsets are quoted as the split v(inp) - v(inn) on the data lines, as sae passes 10% of vdd, at which the decision turns over, so a positive offset means inp must be higher than inn to win.

The trim search holds tm high, so the half unit sits on the side opposite the sign. The sign trial runs at magnitude 0 with t4 = 0 (half unit on inn) and takes t4 = q. Each magnitude bit from t3 down is then set and kept while q stays as it was in the sign trial. Each trial compares the offset against magnitude - 1/2 LSB, so the search rounds. The trim controller must run its sign trial with t4 = 0 to match.

## Normal operation

The access time and the split at sae with this amplifier come from the rw and split benches of the CI run (Results below). The slower decision costs access time: colcore's own read bench decides a 60 mV split in 1125 ps at tt and 2061 ps at ss (extracted, commit 0e8da2e), against 987 and 1837 ps before the tail reset and the longer fingers.

### Charge per read

`python3 -m measure.sensitivity --corner tt --no-groups --charge --wiring` runs one full test-mode cycle of the trim deck (below) at tt, with the drawn core's wiring on the amplifier's nodes, and integrates colcore's own supply and the supply of the sae driver. The first row ran with `--netlist build/arrangements/present.spice` on commit e9020b9, where the arrangement now called previous was named present.

| Amplifier | colcore (fC) | sae driver (fC) | Sum (fC) |
|---|---|---|---|
| Before the tail reset (fingers at L 0.3) | 376.7 | 35.6 | 412.3 |
| Present | 416.6 | 37.5 | 454.1 |

The tail now swings from vdd at every read, and the longer fingers carry more gate, so a read takes 42 fC (10%) more. With four groups and a read every other cycle at 50 MHz that is about 4 uA of supply current, which the supply current row has to absorb.

## Offset sensitivity

`python3 -m measure.sensitivity --corner tt --corner sf --wiring --at 1.62,-40 --at 1.62,125` puts a 10 mV source in series with the gates of one group on the inp side, with no mismatch, and bisects the offset in the trim deck (a read on colcore, code 0) at 1.8 V and 27 C and at the two points given. `--wiring` adds the drawn core's extracted wiring to dp, dn, tail, outp, outn and the data lines, so the schematic loads like the drawn core. The groups reach beyond the amplifier into the other leaves of colcore, the output latch and the cells of column 0. Every offset is the data-line split dl - dlb as sae passes 10% of vdd, where the amplifier samples it (section on the trim bench). The command prints the ratio k of line to source split with the offset at code 0 at each condition and beside each step (0.70 to 0.72 at tt, 1.8 V, on the schematic with the wiring; 0.66 at 1.62 V and 0.74 at 1.98 V; `python3 -m measure.sensitivity --corner tt --wiring --group "mux PMOS" --steps` on commit 3f97ea7). The factor is the offset change over 10 mV, and the offset sigma of a group is factor x sqrt(2) x the group's Vt sigma a side, from the kit's formula with its small-device factor. The trim fingers are all shifted together, although at code 0 they carry no current into dp or dn. These ran on commit 5a46bbe.

At 1.8 V and 27 C, on the schematic with the wiring (offset at code 0 with no mismatch: 0.310 mV at tt, 0.331 mV at sf). Groups whose factor is under 0.001 at every point are left out: the trim switches, the decode, the precharge, the write driver, the output latch and the cell access devices.

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor, tt | Offset sigma, tt (mV) | Factor, sf | Offset sigma, sf (mV) |
|---|---|---|---|---|---|---|---|
| input pair | 4 | 4/0.4 | 3.24 | 1.227 | 2.81 | 1.205 | 2.76 |
| latch NMOS | 2 | 2/0.3 | 6.20 | 0.236 | 1.47 | 0.239 | 1.48 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.001 | 0.01 | 0.000 | 0.00 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.003 | 0.08 | 0.004 | 0.09 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.001 | 0.03 | 0.001 | 0.01 |
| trim fingers | 16 | 0.42/0.4, 0.42/0.6 | 13.89, 19.46 | -0.238 | 1.63 | -0.228 | 1.56 |
| mux PMOS | 1 | 2/0.15 | 10.69 | 0.004 | 0.06 | 0.007 | 0.11 |
| mux NMOS | 1 | 2/0.15 | 11.21 | 0.001 | 0.01 | 0.000 | 0.00 |
| all | | | | | 3.57 | | 3.51 |

On the extracted colcore of the same commit (`--extracted` with the netlist that `signoff run signoff/colcore.toml` hands its offset bench, build/signoff/colcore/spec/offset/tt/cells.spice), whose devices are found by their nets, the pair comes out at 1.215 (tt) and 1.203 (sf), the latch NMOS at 0.297 and 0.305, the mux PMOS at 0.011 and 0.015, and the three together at 3.57 mV a corner. The offset at code 0 with no mismatch is -0.481 mV at tt and -0.438 mV at sf there.

On the lines the pair's factor is 1.19 to 1.23. In the source units of the bench before (commit e9020b9) it was 1.85 at tt and 2.03 at sf, because the lines followed the source only 0.55 to 0.70 of the way (failure note "Trim bench: the split source never settled on the data lines"). What is left above 1 is the channel charge of the pair and the fingers, drawn from the floating lines as the tail falls. The fingers' factor changed sign with the move to line units (+0.38 at tt in source units, -0.24 now); why was not looked into, and their share of the sigma is the same either way. The raw sigma of 3.5 mV that the offset budget gives sits just under the 3.5 to 3.6 mV that these groups add up to.

### Drift of the raw offset over supply and temperature

A held code follows the raw offset only as far as the raw offset stays where the search found it. The trim bench prints the raw offset at every condition on four samples a corner, and in the CI run of 5a46bbe (Results below) it moves by up to 1.21 mV from 1.8 V and 27 C (sf sample 13, to 1.62 V and -40 C). The groups above were therefore run at 1.62 V and -40 C and at 1.62 V and 125 C too. A group whose factor changes between two conditions moves the raw offset by (change of factor) x sqrt(2) x its Vt sigma a side, as a sigma over samples, in either direction from sample to sample.

| Group | Netlist | Vt sigma a side (mV) | Factor at 1.8 V, 27 C | at 1.62 V, -40 C | at 1.62 V, 125 C | Drift sigma to 1.62 V, -40 C (mV) | to 1.62 V, 125 C (mV) |
|---|---|---|---|---|---|---|---|
| mux PMOS 1/0.15, tt | extracted, 83509f9 | 15.12 | -0.021 | -0.044 | -0.015 | 0.50 | 0.13 |
| mux PMOS 1/0.15, sf | extracted, 83509f9 | 15.12 | -0.029 | -0.070 | -0.021 | 0.87 | 0.17 |
| mux PMOS 2/0.15, tt | extracted, 5a46bbe | 10.69 | -0.011 | -0.023 | -0.007 | 0.19 | 0.05 |
| mux PMOS 2/0.15, sf | extracted, 5a46bbe | 10.69 | -0.015 | -0.042 | -0.010 | 0.41 | 0.06 |
| input pair, sf | extracted, 5a46bbe | 1.78 | +1.203 | +1.164 | +1.201 | 0.10 | 0.01 |
| latch NMOS, sf | extracted, 5a46bbe | 4.39 | +0.305 | +0.263 | +0.330 | 0.26 | 0.16 |
| all three, sf | extracted, 5a46bbe | | | | | 0.49 | 0.17 |
| input pair, sf | schematic, 5a46bbe | 1.62 | +1.205 | +1.188 | +1.191 | 0.04 | 0.03 |
| latch NMOS, sf | schematic, 5a46bbe | 4.39 | +0.239 | +0.208 | +0.261 | 0.19 | 0.14 |
| mux PMOS 2/0.15, sf | schematic, 5a46bbe | 10.69 | -0.007 | -0.017 | -0.005 | 0.15 | 0.03 |
| every group, sf | schematic, 5a46bbe | | | | | 0.25 | 0.17 |

The commands were `python3 -m measure.sensitivity --corner tt --corner sf --extracted NETLIST --at 1.62,-40 --at 1.62,125`, with `--group "mux PMOS" --group "mux NMOS"` for the 1 um rows, each on the extracted colcore of its commit, and the schematic command above. The pair's Vt sigma a side is that of its eight drawn fingers on the extracted core and of its four schematic devices.

The source of the drift is the mux PMOS. During a read the lines sit near vdd, where the mux NMOS is off, so the PMOS alone joins each bitline to its data line while the amplifier draws the pair's channel charge from the lines. How much of a PMOS threshold difference reaches the decision depends on its overdrive, which is lowest at 1.62 V and -40 C. At 1/0.15 it gave 0.87 mV of drift sigma at sf on the extracted core, the largest of any group and about twice the wiring-free schematic's figure. At 2/0.15 it gives 0.41 mV, and the latch NMOS, whose factor moves by about 10% between the conditions, gives 0.26 mV. The mux PMOS was widened on that run (failure note "Raw offset drift from the mux PMOS"); it costs 12.9 um2 of colcore and a little more charge on selb and the data lines, which the CI run's supply current includes. The pair itself hardly drifts. The drift that the groups add up to (0.49 mV at sf) is a sigma, so a sample at 3 sigma moves about 1.5 mV, and the CI run's worst move is in the Results below.

### Step per LSB

`python3 -m measure.sensitivity --corner tt --corner ss --corner ff --corner sf --corner fs --steps --no-groups --wiring` gives the step per LSB from codes +8 and -8 at 1.8 V and 27 C, at both temperature ends and both supply ends, and the half unit's weight in LSB from the offset with tm high at code 0, all in line units (commit 5a46bbe). The change is what a 12 mV correction found at 1.8 V and 27 C leaves at the other condition.

| Corner | 1.8 V, 27 C | 1.8 V, -40 C | 1.8 V, 125 C | 1.62 V, 27 C | 1.98 V, 27 C | Largest change at 12 mV (mV) | Half unit (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 1.961 | 1.968 | 1.980 | 1.793 | 2.125 | -1.03, +1.01 | 0.64 |
| ss | 1.019 | 1.072 | 1.030 | 0.864 | 1.177 | -1.82, +1.86 | 0.57 |
| ff | 2.959 | 2.936 | 2.997 | 2.789 | 3.125 | -0.69, +0.67 | 0.66 |
| sf | 3.222 | 3.225 | 3.231 | 3.079 | 3.364 | -0.53, +0.53 | 0.65 |
| fs | 0.848 | 0.859 | 0.886 | 0.685 | 1.014 | -2.30, +2.35 | 0.52 |

On the schematic with the wiring the step has one sign everywhere and is flat over temperature within 5.2% (ss at -40 C). On the extracted core with mismatch it is not: the trim bench's steps fall by 12 to 39% from -40 to 125 C (Results below). It spans 0.85 mV (fs) to 3.22 mV (sf) over the corners, 3.8 to 1, and it follows the supply: a correction held from 1.8 V moves by about 8% at 1.62 or 1.98 V at tt and by 19% at fs, so a 10 mV correction moves by up to 1.96 mV at fs. In the source units of commit e9020b9 the same table read 1.32 to 5.27 mV with a largest move of 1.41 mV for 10 mV. The half unit rounds at 0.52 to 0.66 LSB.

### Arrangements studied

The arrangement of the trim units was chosen on the same table, in the source units of the bench of commit e9020b9, which are 1.4 to 1.8 times the split on the lines. `python3 -m measure.arrangements` writes each arrangement as a sense_amp netlist into build/arrangements, on the present pair, tail, latch and resets, and each ran (the first row as present, its name at that commit) through `python3 -m measure.sensitivity --netlist build/arrangements/NAME.spice` with the five corners, `--steps --no-groups --wiring` (commit e9020b9). The last row is the present amplifier from its own schematic.

| Arrangement | tt | ss | ff | sf | fs | Span | Largest move of a 10 mV correction (mV) | Half unit (LSB) |
|---|---|---|---|---|---|---|---|---|
| previous | 3.90 | 2.27 | 5.52 | 7.14 | 1.56 | 4.6 | 2.16 | 0.80 to 0.85 |
| tail_reset | 3.99 | 2.37 | 5.63 | 7.25 | 1.64 | 4.4 | 1.93 | 0.80 to 0.86 |
| nmos_balanced | 5.61 | 3.16 | 7.76 | 9.82 | 2.13 | 4.6 | 3.08 | 0.49 to 0.83 |
| pmos_balanced | 6.05 | 4.42 | 7.82 | 8.32 | 3.76 | 2.2 | 2.73 | 0.68 to 0.83 |
| pmos_balanced_wide | 10.06 | 9.42 | 10.72 | 10.72 | 9.30 | 1.2 | 2.22 | 0.09 to 0.21 |
| present amplifier (schematic) | 3.09 | 1.77 | 4.30 | 5.27 | 1.32 | 4.0 | 1.41 | 0.54 to 0.67 |

Steps are in mV/LSB at 1.8 V and 27 C. In the balanced arrangements an identical switch, over a device like the finger with its gate at vss, loads the other side on the same enable, and PMOS on sae reset every unit node.

- The step of the previous arrangement (the amplifier before this design) is a small difference between the unit's current and its load, and it follows the threshold of the 0.42 um switch and finger. In the kit's corners a narrow device's threshold moves much further than that of the 4 um pair.
- Balancing the load with an NMOS switch leaves the threshold delay, and the spread stays at 4.6 to 1. A PMOS switch on the inverted enable removes it and brings the spread to 2.2 to 1, but the step then follows the pair's I/gm and grows by about half from -40 to 125 C.
- With 1 um wide fingers at L 0.8 the balanced step tracks the pair across the corners within 1.2 to 1, but a unit is worth about 10 mV and the half unit rounds at 0.1 to 0.2 LSB. A 2 mV LSB at that width needs a finger about four times as long, about 4 um2 a unit and some 60 um2 of gate a side on the data lines, against 6.4 um2 for the pair.
- The present amplifier keeps the plain NMOS switch and sets the finger's length, which makes the step flat over temperature and supply but leaves its corner spread.

## Trim bench

The trim bench (`python3 -m measure.trim`, cells colcore, outlatch and bitcell8t) drives colcore (instance xcore) from the netlist that signoff hands it, extracted where the layout is listed, with its real precharges, mux and write driver. Column 0 is selected and carries 16 bitcell8t cells holding a checkerboard with RD and WR low, and every bitline has 9.6 fF of wire (64 um at 0.15 fF/um). outp and outn carry 1.5 fF each into outlatch, and q carries 22 fF. preb, sae and wen come through ctrl's own drivers (preb_driver, sae_driver and wen_driver in spice/ctrl.sp) from 100 ps edges. The column selects, d, tm and t0..t4 hold still through a trial, so small inverters (ctrl_inv) stand in for coldec, the flops and the code pins. The drivers have their own supply, so colcore's supply charge can be read.

A trial releases preb at 1 ns and raises sae about 1.2 ns later. In a read, a 0.84/0.15 PMOS on each bitline of column 0 pulls it to vdd - dv from a source at that level from the release until 1.7 ns, and the lines then float for 0.5 ns before sae. We chose this over a mismatched cell because it gives an exact, static split that does not depend on the cell current or on the time to sae, so the bisected value is the amplifier's offset alone, while the lines, mux and precharge stay real. The two PMOS are identical and switch together, so their charge injection falls on both lines. In test mode both stay off, the lines float at their precharged level, and tm is high, as the control block runs a read with no wordline.

Every offset is taken where the amplifier samples it. Each trial saves sae, dl and dlb and records the data-line split v(xcore.dl) - v(xcore.dlb) as sae passes 10% of vdd on its rise, before the tail conducts. A bisection still steps the source split, and a straight line fitted through its (source, line) pairs gives the line split at the bisected threshold and the ratio k of line to source split. Brackets and resolutions are given on the lines and turned into source splits through the last fit. The source reaches the lines only 0.6 to 0.7 of the way by sae, and k moves with supply and temperature, so the figures of the bench before commit 174cbcc, which were source splits, were 1.4 to 1.8 times what the amplifier sees (failure note "Trim bench: the split source never settled on the data lines"). From 10% to 50% of sae the lines move by another -0.83 mV at any split on tt sample 2, which is the amplifier's own kickback as its tail turns on, so it is part of its offset and is not taken off. Two ngspice decks in tests/cases/trim, an ideal comparator whose lines follow the source and one behind a divider of one half, give k = 1.000 and 0.500 in the tests, and a trial that prints no line split fails.

1. Search at 1.8 V and 27 C in test mode by the controller's algorithm (above). Each polarity trial is two test-mode reads at the trial code, 20 ns apart as at 50 MHz, judged on the second at 25.5 ns, because the controller's judged read always follows a read one cycle earlier (failure note on the co-simulation at a rounding boundary).
2. Hold the code with tm low and bisect the residual offset in a single read from rest at 1.8 V and 27 C, at the corner's own supply and temperature, and at 1.62 and 1.98 V by -40 and 125 C, each from a bracket set by what is already known. k is printed at every one of these conditions.
3. Bisect it again at 1.8 V and 27 C in the second of two reads 20 ns apart, with the same split in both as in a run of reads. offset_trimmed_mv is the largest magnitude over every point and both histories where both ran. At 1.8 V and 27 C the residual and the raw offset are bisected to 0.06 mV on the lines, the second read to 0.08 mV, and the other points to 0.2 mV.
4. Bisect the raw offset (code 0) at 1.8 V and 27 C, and on the four samples a corner with the step figures (seeds 1, 5, 9 and 13) at every condition of step 2 as well, so that offset_drift_mv gives the raw offset's largest move from 1.8 V and 27 C. The other samples bisect it only where their residual is worst, which is enough to split that residual into its terms. The worst residual is the sum of four printed terms: the landing at 1.8 V and 27 C from rest (the rounding of the search and the bit weights together), the read history at the worst point (second read less the read from rest, zero where the worst is a read from rest), the raw offset's drift from 1.8 V and 27 C to the worst point, and what is left, the drift of the code's correction.
5. At tt (WEIGHT_CORNERS in measure/trim.py), on the four samples with steps, the bench bisects, from rest at 1.8 V and 27 C and to 0.08 mV, the offset at codes +1, -1, +2, -2, +4, -4, +8 and -8, and at code 0 with tm high. A code c moves the offset by -c LSB, so (offset(0) - offset(c)) / c is one LSB seen through that bit, and the mean of the eight is the sample's LSB. A bit's weight is its own LSB over that mean, so 1 is a binary bit, 2 a bit of twice its share, and a negative weight a bit that pulls the wrong way.
6. step_cold_mv and step_hot_mv are (offset(-8) - offset(+8)) / 16 at -40 and 125 C at the corner's own supply, with the halves from code 0 as step_*_minus_mv and step_*_plus_mv, on the same four samples.

| Figure | Meaning |
|---|---|
| trim_code | Code found by the search |
| offset_raw_mv | Offset at code 0, 1.8 V and 27 C, from rest (signed) |
| raw_LABEL_mv | The raw offset at each condition where it ran, with LABEL such as 1v62_m40c |
| offset_drift_mv, offset_drift_vdd, offset_drift_temp | The raw offset's largest change from 1.8 V and 27 C, signed, and where it is (samples with steps) |
| residual_nominal_mv, residual_nominal_second_mv | Residual at 1.8 V and 27 C, from rest and in the second read |
| residual_LABEL_mv | The same at each condition from rest |
| k_LABEL | Line split per unit of source split at each condition |
| offset_trimmed_mv | Largest magnitude over every condition and both histories where both ran |
| worst_vdd, worst_temp, worst_reads | Where it is, with 1 for the read from rest and 2 for the second read |
| worst_landing_mv, worst_history_mv, worst_raw_drift_mv, worst_correction_drift_mv | The worst residual's four terms (step 4), which add up to it with its sign |
| lsb_nominal_mv | (raw - residual) / code at 1.8 V and 27 C, where the code is not 0 |
| history_mv | Second read minus read from rest at 1.8 V and 27 C with the sample's own code |
| weight_bitK_plus, weight_bitK_minus | Weight of bit K on the inp side (code +2^K) and on the inn side (code -2^K) |
| bit_weight_error_pct | Worst deviation of the eight weights from 1 |
| lsb_mean_mv | Mean of the eight LSB |
| half_unit_lsb | Offset with tm high less the offset with tm low, both at code 0, over the mean LSB |
| trials | Trials the sample took |

Every decision comes from outp, outn and q at 5.5 ns (25.5 ns after two reads). A trial whose outputs have not separated by half the supply, or whose q disagrees with them, runs again to 9.5 ns (29.5 ns), and fails the run if it is still undecided. The disagreement case matters on the drawn colcore, where the amplifier decides slowly near zero input: outp and outn fall together for about 1 ns before they part, so q can still be moving at 5.5 ns. A missing or garbled figure fails the trial at once, and so does a line split, residual, weight or history that is not a number or is missing at one condition. Trials change the sources with alter, since alterparam needs a reset, which rebuilds every device's binned model and took longer than the transient itself.

Every trial runs with a fixed 50 ps step, the idle precharge included. On the deck of tt sample 2 (extracted colcore, bisected on the lines outside signoff with signoff's start-up file), steps of 40 and 60 ps moved the raw offset and the residuals by at most 0.03 and 0.06 mV against 20 ps and cut the iterations by 47 and 60%; 80 ps moved them by up to 0.09 mV for 65%, and device bypass moved k and the offsets more than that, so it stays off. Earlier, on the source split, a 0.2 ns step had moved them by up to 2.4 mV (commit 3211c80).

The weights, the steps and the raw offset at every condition run on four samples a corner, and the second read at 1.8 V and 27 C only, to keep the CI run's cost down. The 16 samples at tt and at the corner with the largest raw sigma that the offset budget asks of the weights were not run. The cost of the CI run is in the run-time document.

## Results

The CI run of commit 5a46bbe (`.ci/run` on a clean clone, extracted colcore, 16 mismatch samples a corner) gave the figures below, read from the trim bench's output in its run folder. Every offset is a data-line split at sae. The samples are not the draws of earlier runs: the mux PMOS's new width changed the order of the extracted devices, so each device took a different draw.

| Corner | Samples | Code range | Raw mean (mV) | Raw sigma (mV) | offset_trimmed worst (mV) | Over 5 mV | history_mv (mV) | k |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | -3 to +2 | -1.22 | 3.51 | 3.15 (sample 6, 1.62 V, 125 C) | 0 | -0.94 to +1.46 | 0.64 to 0.74 |
| ss | 16 | -6 to +3 | -1.32 | 3.48 | 5.44 (sample 12, 1.62 V, 125 C) | 1 | -1.08 to +1.76 | 0.58 to 0.70 |
| ff | 16 | -2 to +1 | -1.11 | 3.52 | 3.81 (sample 13, 1.62 V, 125 C) | 0 | -0.94 to +1.01 | 0.70 to 0.79 |
| sf | 16 | -2 to +1 | -1.15 | 3.50 | 3.38 (sample 13, 1.62 V, 125 C) | 0 | -1.08 to +1.24 | 0.59 to 0.72 |
| fs | 16 | -6 to +3 | -1.30 | 3.49 | 5.55 (sample 12, 1.62 V, 125 C) | 1 | -0.86 to +1.31 | 0.65 to 0.77 |

offset_trimmed is above 5 mV on 2 of the 80 samples, so the row stays in signoff/pending. Both are sample 12, at ss and at fs, which is one draw: every corner draws the same seeds. Its raw offset is -9.07 mV at ss and -9.06 mV at fs, and the search kept code -3 at both, where an LSB of 1.61 and 1.49 mV (lsb_nominal_mv) asks for about -6. Its worst residual, at fs, splits as:

| Term | fs sample 12 (mV) | ss sample 12 (mV) |
|---|---|---|
| Landing at 1.8 V and 27 C, from rest (rounding and bit weights together) | -4.58 | -4.23 |
| Read history at the worst point | 0 (the worst is a read from rest) | 0 |
| Raw offset's drift to 1.62 V and 125 C | -0.02 | -0.14 |
| Drift of the code's correction to 1.62 V and 125 C | -0.94 | -1.08 |
| Residual | -5.55 | -5.44 |

So the landing is the term that misses, and not the drift. The codes next to the one found were bisected from rest at 1.8 V and 27 C on the deck of fs sample 12 from the CI run's folder, with signoff's start-up file, outside signoff (Bench.offset of measure/trim.py, to 0.08 mV):

| Code | Offset from rest (mV) | Second of two test-mode reads, half unit on (mV) |
|---|---|---|
| 0 | -9.06 (the CI run's raw offset) | -8.00 |
| -3 | -4.59 | -3.96 |
| -4 | +1.06 | +1.31 |
| -5 | +2.41 | not run |
| -6 | +3.60 | +4.36 |

Bits 0 and 1 on the inn side move the offset by 1.49 mV an LSB, as lsb_nominal_mv gives, but bit 2 alone moves it by 10.12 mV, 1.7 times its binary share of 6.0 mV. Codes -3 and -4 are therefore 5.6 mV apart, and no code comes within 1 mV of zero. The search tried bit 2, saw the polarity turn (+1.31 mV in the test-mode read), dropped it and kept bits 1 and 0, which leaves -4.59 mV; code -4 would have left +1.06 mV. The miss is the weight of one bit on this draw, the gap of the design review's finding Y3, whose answer is a change to the units: unit area chosen on the weights, or a search that also tries the code next to the one it found.

Over all 80 samples the terms of the worst residual lie within: landing -4.58 to +2.08 mV, history -1.08 to 0 mV, raw drift -0.78 to +0.45 mV, correction drift -1.96 to +0.44 mV. The worst point is 1.62 V and 125 C on every corner's worst sample, and the second read is the worse on 12 of the 80.

The raw offset's drift, on the four samples a corner that run the raw offset at every condition, is at most 0.95 mV at tt, 0.79 at ss, 0.78 at ff, 1.21 at sf (sample 13, 1.62 V and -40 C) and 0.71 at fs. In the CI run of 21b9f12 with the 1 um mux PMOS, sf samples 1 to 4 had moved by up to 1.92 mV (design review, Y2); those were other draws.

The raw sigma is 3.48 to 3.52 mV a corner, at the 3.5 mV of the offset budget and as the sensitivity groups add up, and the raw mean is -1.22 mV over the 80 samples, within the 1.5 mV that the budget gives the drawn core. The raw offsets run from -9.07 to +4.08 mV.

| Sample (tt) | bit_weight_error_pct | lsb_mean_mv | half_unit_lsb | step_cold_mv | step_hot_mv |
|---|---|---|---|---|---|
| 1 | 16.8 | 2.27 | 0.56 | 2.29 | 1.81 |
| 5 | 68.9 | 1.90 | 0.39 | 2.15 | 1.67 |
| 9 | 74.5 | 2.17 | 0.14 | 2.54 | 2.08 |
| 13 | 69.7 | 2.03 | 0.33 | 1.92 | 1.44 |

The bit weights on the four tt samples are 17 to 74% from their binary share, far outside 30%, and the half unit rounds at 0.14 to 0.56 LSB against 0.64 with no mismatch: a 0.42/0.4 unit finger has 13.9 mV of Vt sigma by the kit's formula, so a single unit's weight is dominated by its own mismatch (Y3). On the extracted core the step at the corner's own supply falls by 12 to 39% from -40 to 125 C on every sample with steps (12 to 19% at ff and sf, 18 to 25% at tt, 24 to 39% at ss and fs) (tt: 1.92 to 2.54 mV cold, 1.44 to 2.08 mV hot; sf: 2.70 to 3.46 and 2.26 to 3.04 mV; fs: 0.97 to 1.38 and 0.60 to 1.04 mV), while the schematic with the wiring (Step per LSB above) holds it within 5%. That difference was not looked into; it is what the correction drift term above carries, and it is an open point of the amplifier.
