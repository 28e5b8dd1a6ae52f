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

The tail is a single 1/0.5 device on sae, which limits the current, so the pair gains before the latch NMOS turn on and their share of the offset stays small (factor 0.34 at tt). During the precharge two 0.42/0.15 PMOS on sae pull the tail to vdd, and dp, dn, outp and outn are reset as usual. Every read therefore starts from the same state: without the tail reset the tail floats up through the pair to about 1.37 V from rest but only to about 1.18 V in the 10 ns after a read, which moved the decision by 1 mV at code +4 and by several mV at large codes (failure note "Sense amplifier: read history in the tail").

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

Enabling a unit adds its current to one side and its switch and inner node to the node that side integrates on. The two terms nearly cancel, and the inner node only joins dp once it has fallen a switch threshold below vdd, so the step depends on the switch's threshold as much as on the finger. The finger's length sets how the two terms move with temperature: at L 0.3 the step rose from -40 to 125 C, at L 0.5 it fell, and at L 0.4 it is flat within 3% at tt (tables below). The narrow switch and finger still move with the corner far more than the 4 um pair does, so the step spans 1.3 mV at fs to 5.3 mV at sf. The arrangements that fixed the corner spread cost three times the gate area on the data lines or doubled the step over temperature (section on the arrangements studied).

The decode is static:

| Enable | Logic | Switches |
|---|---|---|
| enp0..enp3 | tk and not t4 | 2^k units on the inp side |
| enn0..enn3 | tk and t4 | 2^k units on the inn side |
| enph | tm and t4 | half unit on the inp side |
| ennh | tm and not t4 | half unit on the inn side |

The widest device is the 6.72 um PMOS of the bit 3 NOR2. The other devices stay at 5 um or less for the 12.8 um column group.

In outlatch, outp and outn each drive two minimum inverters, and these drive the NAND latch. The StrongARM then sees the same load on both outputs whatever bit the latch holds (failure note "Output latch: load that depends on the stored bit"). Two inverters (0.84/0.42 and 2.5/1.2) buffer the latch node onto q for a flop D pin and 20 fF of wire.

In outlatch, outp and outn each drive two minimum inverters, and these drive the NAND latch. The StrongARM then sees the same load on both outputs whatever bit the latch holds (failure note "Output latch: load that depends on the stored bit"). Two inverters (0.84/0.42 and 2.5/1.2) buffer the latch node onto q for a flop D pin and 20 fF of wire.

### Code convention

The signed code is +magnitude for t4 = 0 and -magnitude for t4 = 1. The fingers on the inp side strengthen inp, so a positive code corrects a positive offset, and the residual is offset - code x LSB. Offsets are quoted as the split v(inp) - v(inn) at which the decision turns over, so a positive offset means inp must be higher than inn to win.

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

`python3 -m measure.sensitivity --corner tt --corner sf --wiring` puts a 10 mV source in series with the gates of one group on the inp side, with no mismatch, and bisects the offset to 0.01 mV in the trim deck (a read on colcore, code 0, at the corner's own supply and temperature). `--wiring` adds the drawn core's extracted wiring to dp, dn, tail, outp, outn and the data lines, so the schematic loads like the drawn core. The factor is the offset change over 10 mV, and the offset sigma of a group is factor x sqrt(2) x the group's Vt sigma a side, from the kit's formula with its small-device factor. The trim fingers are all shifted together, although at code 0 they carry no current into dp or dn, so their line is a rough bound. These ran on commit e9020b9, when the bench bisected the split at its source, so the offsets and factors of the two tables below are in source units. The data lines see only 0.55 to 0.70 of the source's split by sae, and the bench now bisects the split on the lines themselves (next section), where the pair's factor is 1.19 to 1.24.

At tt, 1.8 V, 27 C (offset at code 0 with no mismatch: 0.434 mV):

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 4 | 4/0.4 | 3.24 | 1.845 | 4.23 |
| latch NMOS | 2 | 2/0.3 | 6.20 | 0.339 | 2.10 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.001 | 0.01 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.005 | 0.13 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.002 | 0.04 |
| trim fingers | 16 | 0.42/0.4, 0.42/0.6 | 13.89, 19.46 | 0.379 | 2.60 |
| all | | | | | 5.39 |

At sf, 1.62 V, -40 C (offset at code 0: 0.410 mV):

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 4 | 4/0.4 | 3.24 | 2.034 | 4.66 |
| latch NMOS | 2 | 2/0.3 | 6.20 | 0.337 | 2.09 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.001 | 0.01 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.006 | 0.15 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.001 | 0.02 |
| trim fingers | 16 | 0.42/0.4, 0.42/0.6 | 13.89, 19.46 | 0.411 | 2.82 |
| all | | | | | 5.84 |

The pair dominates. Its factor is 1.8 to 2.0 with the drawn core's wiring, because the channel charge of the pair and the fingers is drawn from the floating data lines as the tail falls and cancels part of any split on them, while a shift in the pair's own gate stays whole. The raw sigma target of 3.5 mV therefore needs less gate on the lines or a pair that does not draw its channel charge from them, and neither was done here.

### Step per LSB

`python3 -m measure.sensitivity --corner tt --corner ss --corner ff --corner sf --corner fs --steps --no-groups --wiring` gives the step per LSB from codes +8 and -8 at 1.8 V and 27 C, at both temperature ends and both supply ends, and the half unit's weight in LSB from the offset with tm high at code 0 (commit e9020b9). The change is what a 12 mV correction found at 1.8 V and 27 C leaves at the other condition.

| Corner | 1.8 V, 27 C | 1.8 V, -40 C | 1.8 V, 125 C | 1.62 V, 27 C | 1.98 V, 27 C | Largest change at 12 mV (mV) | Half unit (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 3.089 | 3.104 | 3.128 | 3.034 | 3.204 | +0.45 | 0.65 |
| ss | 1.775 | 1.869 | 1.794 | 1.639 | 1.940 | +1.11 | 0.59 |
| ff | 4.304 | 4.291 | 4.383 | 4.308 | 4.385 | +0.23 | 0.67 |
| sf | 5.266 | 5.347 | 5.217 | 5.450 | 5.246 | +0.42 | 0.66 |
| fs | 1.319 | 1.329 | 1.401 | 1.146 | 1.505 | +1.69 | 0.54 |

A held 10 mV correction moves by at most 1.41 mV (fs, supply ends) and the step has one sign everywhere. The step spans 1.32 to 5.27 mV over the corners, 4.0 to 1, and the half unit rounds at 0.54 to 0.67 LSB, slightly above 0.65 at ff and sf.

### Arrangements studied

The arrangement of the trim units was chosen on the same table. `python3 -m measure.arrangements` writes each arrangement as a sense_amp netlist into build/arrangements, on the present pair, tail, latch and resets, and each ran (the first row as present, its name at that commit) through `python3 -m measure.sensitivity --netlist build/arrangements/NAME.spice` with the five corners, `--steps --no-groups --wiring` (commit e9020b9). The last row is the present amplifier from its own schematic.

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

1. Search at 1.8 V and 27 C in test mode by the controller's algorithm (above). Each polarity trial is two test-mode reads at the trial code, 20 ns apart as at 50 MHz, judged on the second at 25.5 ns, because the controller's judged read always follows a read one cycle earlier. That read leaves the amplifier's tail at about 1.18 V where a read from rest starts it at 1.37 V, which moves the decision by about 1 mV (failure note on the co-simulation at a rounding boundary).
2. Hold the code with tm low and bisect the residual offset in a single read from rest at 1.8 V and 27 C, at the corner's own supply and temperature, and at 1.62 and 1.98 V by -40 and 125 C, each from a bracket set by what is already known.
3. Bisect it again at 1.8 V and 27 C in the second of two reads 20 ns apart, with the same split in both as in a run of reads, bracketed within 0.5 mV of the read from rest and widened only on a side that misses. A two-read trial costs about four single reads, so the other points are judged from rest only. offset_trimmed_mv is the largest magnitude over every point and both histories where both ran. At 1.8 V and 27 C the two residuals and the raw offset are bisected to 0.0625 mV and elsewhere to 0.25 mV, because history_nominal_mv must resolve a difference of a few tenths of a millivolt.
4. At tt (WEIGHT_CORNERS in measure/trim.py), on the four samples that also give the step figures, the bench bisects, from rest at 1.8 V and 27 C and to 0.125 mV, the offset at codes +1, -1, +2, -2, +4, -4, +8 and -8, and at code 0 with tm high. A code c moves the offset by -c LSB, so (offset(0) - offset(c)) / c is one LSB seen through that bit, and the mean of the eight is the sample's LSB. A bit's weight is its own LSB over that mean, so 1 is a binary bit, 2 a bit of twice its share, and a negative weight a bit that pulls the wrong way.
5. step_cold_mv and step_hot_mv are (offset(-8) - offset(+8)) / 16 at -40 and 125 C at the corner's own supply, with the halves from code 0 as step_*_minus_mv and step_*_plus_mv. They run on one sample in four (seeds 1, 5, 9 and 13) to save time.

| Figure | Meaning |
|---|---|
| trim_code | Code found by the search |
| offset_raw_mv | Offset at code 0, 1.8 V and 27 C, from rest (signed) |
| residual_nominal_mv, residual_nominal_second_mv | Residual at 1.8 V and 27 C, from rest and in the second read |
| residual_LABEL_mv | The same at each condition from rest, with LABEL such as 1v62_m40c |
| offset_trimmed_mv | Largest magnitude over every condition and both histories where both ran |
| worst_vdd, worst_temp, worst_reads | Where it is, with 1 for the read from rest and 2 for the second read |
| history_nominal_mv | Second read minus read from rest at 1.8 V and 27 C with the sample's own code |
| history_mv | The magnitude of history_nominal_mv |
| weight_bitK_plus, weight_bitK_minus | Weight of bit K on the inp side (code +2^K) and on the inn side (code -2^K) |
| bit_weight_error_pct | Worst deviation of the eight weights from 1 |
| lsb_mean_mv | Mean of the eight LSB |
| half_unit_lsb | Offset with tm high less the offset with tm low, both at code 0, over the mean LSB |
| trials | Trials the sample took |

Every decision comes from outp, outn and q at 5.5 ns (25.5 ns after two reads). A trial whose outputs have not separated by half the supply, or whose q disagrees with them, runs again to 9.5 ns (29.5 ns), and fails the run if it is still undecided. The disagreement case matters on the drawn colcore, where the amplifier decides slowly near zero input: outp and outn fall together for about 1 ns before they part, so q can still be moving at 5.5 ns (one tt sample read q = 1.650 V with outp at 0.300 V and outn at 1.518 V). A missing or garbled figure fails the trial at once, and so does a residual, weight or history that is not a number or is missing at one condition. Trials change the sources with alter, since alterparam needs a reset, which rebuilds every device's binned model and took longer than the transient itself (2.4 s against 0.7 s a trial).

Every trial runs with a fixed 20 ps step, the idle precharge included, because a larger maximum step moves the decision. We bisected the offset at code 0 and the residual at code +4, from rest and in the second read, to 0.01 mV on the deck of tt sample 1 (extracted colcore, run of `signoff sim signoff/parvis.toml trim --corner tt --samples 4` at commit 3211c80, in an ngspice session outside signoff with signoff's start-up file). Against the 20 ps step, a maximum step of 50 ps moved them by up to 0.16 mV, 0.1 ns by up to 0.27 mV and 0.2 ns by up to 2.4 mV, while a 10 ps step moved them by under 0.05 mV. A 0.2 ns maximum step cut the iterations of a two-read trial from about 4,000 to 750, but it is not safe, so the step stays.

A two-read trial costs about four times the CPU time of a single read (about 4 s against 1 s at tt). In `signoff sim signoff/parvis.toml trim --corner tt --samples 4 -j 2` (extracted colcore), the three samples without step figures took 43 or 44 trials and 56 to 58 CPU s each on commit 3211c80, and 143 to 154 trials and 284 to 289 CPU s each with the second read and the bit weights (commit aefd1eb). Of those, the second read took 3 to 9 trials of two reads a condition away from 1.8 V and 27 C (4.4 on average) and 7 to 10 at 1.8 V and 27 C, and the weights about 75 single reads. Sample 1, which also has the step figures, took 116 and 411 CPU s. A first CI run with the second read at two points and the weights on 16 samples at tt and ss was on course for over two hours, so the second read was cut to 1.8 V and 27 C, and the weights to 0.125 mV and the four samples with steps at tt (commit 74f8fc4). The 16 samples at tt and at the corner with the largest raw sigma that the offset budget asks for were not run. The cost of the CI run is in the run-time document.

## Results

The CI run of commit 74f8fc4 (`.ci/run` on a clean clone, extracted colcore, 16 mismatch samples a corner) gave the figures below, read from the trim bench's output in its run folder.

| Corner | Samples | Code range | Raw mean (mV) | Raw sigma (mV) | offset_trimmed worst (mV) | Over 5 mV | history_nominal (mV) |
|---|---|---|---|---|---|---|---|
| tt | 16 | -2 to +2 | -1.78 | 4.77 | 6.60 (sample 11, 1.62 V, 125 C) | 2 | -1.41 to +1.34 |
| ss | 16 | -3 to +3 | -2.07 | 5.12 | 6.27 (sample 16, 1.62 V, 125 C) | 4 | -1.59 to +1.91 |
| ff | 16 | -2 to +1 | -1.52 | 4.45 | 4.94 (sample 16, 1.62 V, 125 C) | 0 | -1.34 to +1.53 |
| sf | 16 | -1 to +1 | -1.81 | 4.92 | 8.06 (sample 1, 1.62 V, -40 C) | 2 | -1.22 to +1.34 |
| fs | 16 | -3 to +3 | -1.77 | 4.62 | 6.20 (sample 16, 1.62 V, 125 C) | 2 | -1.03 to +1.28 |

offset_trimmed is above 5 mV on 10 of the 80 samples (at tt, ss, sf and fs), so the row stays in signoff/pending. Against the amplifier before it (8.8 mV worst, 15 of 80 samples over 5 mV, raw sigma 5.5 to 6.8 mV in the CI run of 8b5507c) the raw sigma fell to 4.5 to 5.1 mV and the worst sample to 8.06 mV, and three things still miss the offset budget:

- At sf the step is about 5.3 mV, so rounding alone leaves up to 2.7 mV. The step's corner spread (4.0 to 1) is the arrangement's, and the section on the arrangements studied shows what closing it would cost.
- The two read histories still differ by up to about 1.9 mV at 1.8 V and 27 C, in proportion to the code (about 0.5 mV a code, the second read weaker), so the search, which runs in a run of reads, can land a code away from the rounding of a read from rest. tt sample 11 has a raw offset of -8.16 mV and keeps code -1 with 6.60 mV left. The failure note "Sense amplifier: read history in the tail and the unit nodes" gives the cause and the next fix.
- The raw sigma is 4.5 to 5.1 mV against 3.5 mV, and the pair's factor of 1.8 to 2.0 is most of it. The raw mean is -1.79 mV over the 80 samples, just outside the 1.5 mV that the budget gives the drawn core.

The bit weights on the four tt samples with steps are 0.22 to 1.82 of their binary share (37 to 82% from 1), far outside 30%. Bit 0 is weakest, at 0.22 to 1.37. A 0.42/0.4 unit finger has 13.9 mV of Vt sigma by the kit's formula and a unit is worth only a few percent of a side's current, so a single unit's weight is dominated by its own mismatch. The half unit rounds at 0.22 to 0.52 LSB on the same samples, against 0.54 to 0.67 with no mismatch.
