# Sense amplifier and output latch

Each column group reads through one StrongARM latch (sense_amp) followed by a NAND SR latch and the dout buffer (outlatch). The amplifier compares the two data lines, dl on inp and dlb on inn, when sae rises, and the latch holds the result through the next reset. A read of a cell holding 1 leaves bl high and discharges blb, so inp > inn, outn falls and q = dout = 1.

Every figure in this document comes from the schematic (xschem netlists with junction areas, no layout parasitics). The offset_trimmed row of the PARVIS specification is judged on the extracted colcore, which is not drawn yet.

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

The first amplifier had a strong tail (two 4/0.15 devices), so the pair ran at about 1 V of overdrive and had almost no gain before the latch NMOS turned on. The 2/0.15 latch NMOS then passed their mismatch to the input nearly 1:1, and they made 14.8 of the 15.6 mV of offset sigma at tt (sensitivity tables below). The present amplifier limits the tail current with a single 1/0.5 device on sae instead. The pair integrates at lower overdrive, so dp and dn split further before the latch NMOS conduct, and the latch NMOS factor falls from 0.94 to 0.41 at tt. Buying that share with latch area alone would have cost 20 to 34 uA of supply current.

| Device | Count a side | W/L (um) | Drain, gate, source | Why |
|---|---|---|---|---|
| MINP0..3, MINN0..3 | 4 | 4/0.4 | dp, inp, tail (dn, inn, tail) | 6.4 um2 a side, 3.24 mV of Vt sigma a finger (kit factor included). More area buys little, see below |
| MTAIL | 1 | 1/0.5 | tail, sae, vss | Sets the current by its own geometry, so no bias circuit is needed |
| MLATP0..1, MLATN0..1 | 2 | 2/0.3 | outn, outp, dp (outp, outn, dn) | 6.2 mV a device, against 11.2 mV for the old 2/0.15 |
| MPLATP, MPLATN | 1 | 1.5/0.15 pfet | outn, outp, vdd (outp, outn, vdd) | Factor under 0.03, left as it was |
| MRSTOUTP/N, MRSTDP/N | 1 each | 0.84/0.15 pfet | outp, outn, dp, dn to vdd, gate sae | Factor under 0.03 |
| MFPk_j, MFNk_j | 2^k for bit k | 0.42/0.3 | xpk, inp, tail (xnk, inn, tail) | Unit finger, on the tail |
| MSPk_j, MSNk_j | 2^k for bit k | 0.42/0.15 | dp, enpk, xpk (dn, ennk, xnk) | Unit switch |
| MFPH, MFNH | 1 | 0.42/0.39 | xph, inp, tail (xnh, inn, tail) | Half-unit finger |
| MSPH, MSNH | 1 | 0.42/0.15 | dp, enph, xph (dn, ennh, xnh) | Half-unit switch |
| MPIT0..4, MPITM / MNIT0..4, MNITM | 1 each | 0.42/0.15 pfet and nfet | tkb, tk | Code inverters |
| MPA_, MPB_, MNA_, MNB_ EN** | NOR2 each | pfet 0.84 x 2^k, nfet 0.42 x 2^k, L 0.15 | enable of bit k | Bit k at 2^k times the minimum, so that its enable holds while the tail falls |

Each unit is a finger from the tail to a node of its bit (xpk or xnk), switched onto dp or dn by an NMOS. Every finger and switch of one bit on one side shares its drain, gate and inner node, so the layout can draw a bit as one multi-finger finger and one multi-finger switch, and LVS merges the parallel units. The schematic keeps them as repeated instances with no m=. With the finger on the tail, every finger's channel forms as the tail falls whatever the code, so the kickback onto the lines no longer depends on the code (failure note "Trim units: switch at the tail with a current-limited tail"). The half unit is a longer finger over the same switch (failure note "Trim: half unit on a long finger").

The decode is static and unchanged:

| Enable | Logic | Switches |
|---|---|---|
| enp0..enp3 | tk and not t4 | 2^k units on the inp side |
| enn0..enn3 | tk and t4 | 2^k units on the inn side |
| enph | tm and t4 | half unit on the inp side |
| ennh | tm and not t4 | half unit on the inn side |

The widest device is the 6.72 um PMOS of the bit 3 NOR2. The other devices stay at 5 um or less for the 12.8 um column group.

In outlatch, outp and outn each drive two minimum inverters, and these drive the NAND latch. The StrongARM then sees the same load on both outputs whatever bit the latch holds (failure note "Output latch: load that depends on the stored bit"). Two inverters (0.84/0.42 and 2.5/1.2) buffer the latch node onto q for a flop D pin and 20 fF of wire.

### Code convention

The signed code is +magnitude for t4 = 0 and -magnitude for t4 = 1. The fingers on the inp side strengthen inp, so a positive code corrects a positive offset, and the residual is offset - code x LSB. Offsets are quoted as the split v(inp) - v(inn) at which the decision turns over, so a positive offset means inp must be higher than inn to win.

The trim search holds tm high, so the half unit sits on the side opposite the sign. The sign trial runs at magnitude 0 with t4 = 0 (half unit on inn) and takes t4 = q. Each magnitude bit from t3 down is then set and kept while q stays as it was in the sign trial. Each trial compares the offset against magnitude - 1/2 LSB, so the search rounds. The trim controller must run its sign trial with t4 = 0 to match.

## Normal operation

The rw bench at ss (`signoff sim signoff/parvis.toml rw --corner ss`, schematic, no mismatch) reads with 0 errors in 28 bits at both temperature ends. The access time is 4.44 ns at 125 C and 4.12 ns at -40 C, against 3.61 ns with the first amplifier, so the slower decision of the limited tail costs about 0.8 ns and leaves 0.06 ns to the 4.5 ns schematic budget. The split at sae is 68 mV at -40 C and 111 mV at 125 C (126 and 166 mV before), because the larger input gate loads the data lines. The split with a mismatched read cell has not been run.

### Charge per read

`python3 -m measure.sensitivity --corner tt --charge` runs one full test-mode cycle of the trim deck (below) at tt and integrates colcore's own supply and the supply of the sae driver.

| Amplifier | colcore (fC) | sae driver (fC) | Sum (fC) |
|---|---|---|---|
| First (two 4/0.15 tails) | 218.9 | 54.5 | 273.4 |
| Present | 273.4 | 39.4 | 312.8 |

The present amplifier takes 39 fC (14%) more a read. With four groups and one read every two cycles at 50 MHz, as in the power bench, that is about 4 uA, so the charge is not kept at today's level. The larger pair and fingers switch more gate and junction charge each cycle, and the smaller tail gives back only part of it on sae.

## Offset sensitivity

`python3 -m measure.sensitivity --corner tt --corner sf --corner ff` puts a 10 mV source in series with the gates of one group on the inp side, with no mismatch, and bisects the offset to 0.01 mV in the trim deck (a read on colcore, code 0, at the corner's own supply and temperature). The factor is the offset change over 10 mV. The offset sigma of a group is factor x sqrt(2) x the group's Vt sigma a side, from the kit's formula with its small-device factor. `--netlist` takes another sense_amp netlist, which is how the first amplifier's tables were made from its netlist of commit bfa57e3. The command writes a start-up file with the settings that signoff gives a sky130 run.

First amplifier at tt, 1.8 V, 27 C:

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 2 | 5/0.3 | 3.47 | 1.359 | 4.72 |
| latch NMOS | 1 | 2/0.15 | 11.21 | 0.935 | 14.82 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.003 | 0.05 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.016 | 0.38 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.004 | 0.09 |
| all | | | | | 15.56 |

Present amplifier at tt, 1.8 V, 27 C:

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 4 | 4/0.4 | 3.24 | 1.595 | 3.66 |
| latch NMOS | 2 | 2/0.3 | 6.20 | 0.405 | 2.52 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.002 | 0.03 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.009 | 0.20 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.002 | 0.04 |
| all | | | | | 4.44 |

First amplifier at sf, 1.62 V, -40 C:

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 2 | 5/0.3 | 3.47 | 1.498 | 5.20 |
| latch NMOS | 1 | 2/0.15 | 11.21 | 0.960 | 15.22 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.005 | 0.10 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.028 | 0.66 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.005 | 0.13 |
| all | | | | | 16.10 |

Present amplifier at sf, 1.62 V, -40 C:

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 4 | 4/0.4 | 3.24 | 1.623 | 3.72 |
| latch NMOS | 2 | 2/0.3 | 6.20 | 0.405 | 2.51 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.002 | 0.04 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.010 | 0.24 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.002 | 0.05 |
| all | | | | | 4.50 |

First amplifier at ff, 1.98 V, 125 C:

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 2 | 5/0.3 | 3.47 | 1.509 | 5.24 |
| latch NMOS | 1 | 2/0.15 | 11.21 | 1.369 | 21.70 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.046 | 0.80 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.002 | 0.05 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.004 | 0.09 |
| all | | | | | 22.33 |

Present amplifier at ff, 1.98 V, 125 C:

| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |
|---|---|---|---|---|---|
| input pair | 4 | 4/0.4 | 3.24 | 1.429 | 3.28 |
| latch NMOS | 2 | 2/0.3 | 6.20 | 0.399 | 2.48 |
| latch PMOS | 1 | 1.5/0.15 | 12.35 | 0.023 | 0.40 |
| reset of outp | 1 | 0.84/0.15 | 16.50 | 0.002 | 0.04 |
| reset of dp | 1 | 0.84/0.15 | 16.50 | 0.002 | 0.04 |
| all | | | | | 4.13 |

The groups add up to 4.4 mV at tt, while 16 mismatch samples on the trim bench give 6.0 mV (table below). The unit fingers and their switches, which are off at code 0 but still sit on the lines and the tail, are not a group of the command, and 16 samples leave the sigma uncertain by about 18%.

The pair's factor is well above 1 because the gate of the pair and the unit fingers (about 8 um2 a side) kicks back onto data lines of a few tens of fF. That charge cancels part of a split on the lines, while a shift in the pair's own gate stays whole. Since the factor grows with the pair's area, a larger pair lowers its share only slowly, and the pair alone stays at 3.3 to 3.7 mV over the three corners.

### Step per LSB

`--steps` adds the step per LSB from codes +8 and -8 at 1.8 V and 27 C, at both temperature ends and at both supply ends, and the half unit's weight in LSB from the offset with tm high at code 0. The change column is what a 12 mV correction found at 1.8 V and 27 C leaves at the other condition.

First amplifier at tt:

| Supply (V) | Temperature (C) | Step (mV/LSB) | Change from 1.8 V, 27 C at 12 mV (mV) |
|---|---|---|---|
| 1.8 | 27 | 0.469 | +0.00 |
| 1.8 | -40 | 0.009 | -11.78 |
| 1.8 | 125 | 1.146 | +17.29 |
| 1.62 | 27 | 0.230 | -6.12 |
| 1.98 | 27 | 0.795 | +8.33 |

half unit: 2.68 LSB

Present amplifier at tt:

| Supply (V) | Temperature (C) | Step (mV/LSB) | Change from 1.8 V, 27 C at 12 mV (mV) |
|---|---|---|---|
| 1.8 | 27 | 2.493 | +0.00 |
| 1.8 | -40 | 2.448 | -0.22 |
| 1.8 | 125 | 2.660 | +0.80 |
| 1.62 | 27 | 2.416 | -0.37 |
| 1.98 | 27 | 2.615 | +0.59 |

half unit: 0.58 LSB

First amplifier at sf:

| Supply (V) | Temperature (C) | Step (mV/LSB) | Change from 1.8 V, 27 C at 12 mV (mV) |
|---|---|---|---|
| 1.8 | 27 | 1.342 | +0.00 |
| 1.8 | -40 | 0.400 | -8.42 |
| 1.8 | 125 | 2.803 | +13.08 |
| 1.62 | 27 | 0.964 | -3.38 |
| 1.98 | 27 | 1.224 | -1.05 |

half unit: 1.94 LSB

Present amplifier at sf:

| Supply (V) | Temperature (C) | Step (mV/LSB) | Change from 1.8 V, 27 C at 12 mV (mV) |
|---|---|---|---|
| 1.8 | 27 | 5.247 | +0.00 |
| 1.8 | -40 | 5.227 | -0.04 |
| 1.8 | 125 | 5.358 | +0.26 |
| 1.62 | 27 | 5.401 | +0.35 |
| 1.98 | 27 | 5.247 | +0.00 |

half unit: 0.66 LSB

First amplifier at ff:

| Supply (V) | Temperature (C) | Step (mV/LSB) | Change from 1.8 V, 27 C at 12 mV (mV) |
|---|---|---|---|
| 1.8 | 27 | 1.290 | +0.00 |
| 1.8 | -40 | 0.511 | -7.25 |
| 1.8 | 125 | 1.801 | +4.75 |
| 1.62 | 27 | 0.856 | -4.03 |
| 1.98 | 27 | 3.403 | +19.67 |

half unit: 1.01 LSB

Present amplifier at ff:

| Supply (V) | Temperature (C) | Step (mV/LSB) | Change from 1.8 V, 27 C at 12 mV (mV) |
|---|---|---|---|
| 1.8 | 27 | 4.055 | +0.00 |
| 1.8 | -40 | 3.962 | -0.27 |
| 1.8 | 125 | 4.276 | +0.66 |
| 1.62 | 27 | 4.026 | -0.08 |
| 1.98 | 27 | 4.160 | +0.31 |

half unit: 0.70 LSB

With the present amplifier a 12 mV correction moves by at most 0.80 mV over supply and temperature at tt, sf and ff, inside the 1.5 mV budget, and the first amplifier moved by up to 17 mV. The step itself is 2.49 mV at tt, 5.25 mV at sf and 4.06 mV at ff, outside the 1.2 to 1.5 mV target at every one of them, and the half unit rounds at 0.58, 0.66 and 0.70 LSB, so only tt is within 0.5 +- 0.1 LSB.

## Trim bench

The trim bench (`python3 -m measure.trim`, cells colcore, outlatch and bitcell8t) drives colcore (instance xcore) from the netlist that signoff hands it, extracted where the layout is listed, with its real precharges, mux and write driver. Column 0 is selected and carries 16 bitcell8t cells holding a checkerboard with RD and WR low, and every bitline has 9.6 fF of wire (64 um at 0.15 fF/um). outp and outn carry 1.5 fF each into outlatch, and q carries 22 fF. preb, sae and wen come through ctrl's own drivers (preb_driver, sae_driver and wen_driver in spice/ctrl.sp) from 100 ps edges. The column selects, d, tm and t0..t4 hold still through a trial, so small inverters (ctrl_inv) stand in for coldec, the flops and the code pins. The drivers have their own supply, so colcore's supply charge can be read.

A trial releases preb at 1 ns and raises sae about 1.2 ns later. In a read, a 0.84/0.15 PMOS on each bitline of column 0 pulls it to vdd - dv from a source at that level from the release until 1.7 ns, and the lines then float for 0.5 ns before sae. We chose this over a mismatched cell because it gives an exact, static split that does not depend on the cell current or on the time to sae, so the bisected value is the amplifier's offset alone, while the lines, mux and precharge stay real. The two PMOS are identical and switch together, so their charge injection falls on both lines. In test mode both stay off, the lines float at their precharged level, and tm is high, as the control block runs a read with no wordline.

1. Search at 1.8 V and 27 C in test mode by the controller's algorithm (above). Each polarity trial is two test-mode reads at the trial code, 20 ns apart as at 50 MHz, judged on the second at 25.5 ns, because the controller's judged read always follows a read one cycle earlier. That read leaves the amplifier's tail at about 1.18 V where a read from rest starts it at 1.37 V, which moves the decision by about 1 mV (failure note on the co-simulation at a rounding boundary).
2. Hold the code with tm low and bisect the residual offset twice at each condition: in a single read from rest, and in the second of two reads 20 ns apart with the same split in both, as in a run of reads. The read from rest is bisected first, from a bracket set by what is already known. The second read is then bracketed within 0.25 mV of the read from rest plus the difference already found at 1.8 V and 27 C, and only a side that misses is widened.
3. Do this at 1.8 V and 27 C, at the corner's own supply and temperature, and at 1.62 and 1.98 V by -40 and 125 C. offset_trimmed_mv is the largest magnitude over every condition and both histories. At 1.8 V and 27 C the two residuals and the raw offset are bisected to 0.0625 mV and elsewhere to 0.25 mV, because history_nominal_mv must resolve a difference of a few tenths of a millivolt.
4. At tt and at one more corner, sf for now (WEIGHT_CORNERS in measure/trim.py), the bench also bisects, from rest at 1.8 V and 27 C and to 0.0625 mV, the offset at codes +1, -1, +2, -2, +4, -4, +8 and -8, and at code 0 with tm high. A code c moves the offset by -c LSB, so (offset(0) - offset(c)) / c is one LSB seen through that bit, and the mean of the eight is the sample's LSB. A bit's weight is its own LSB over that mean, so 1 is a binary bit, 2 a bit of twice its share, and a negative weight a bit that pulls the wrong way.
5. step_cold_mv and step_hot_mv are (offset(-8) - offset(+8)) / 16 at -40 and 125 C at the corner's own supply, with the halves from code 0 as step_*_minus_mv and step_*_plus_mv. They run on one sample in four (seeds 1, 5, 9 and 13) to save time.

| Figure | Meaning |
|---|---|
| trim_code | Code found by the search |
| offset_raw_mv | Offset at code 0, 1.8 V and 27 C, from rest (signed) |
| residual_nominal_mv, residual_nominal_second_mv | Residual at 1.8 V and 27 C, from rest and in the second read |
| residual_LABEL_mv, residual_LABEL_second_mv | The same at each condition, with LABEL such as 1v62_m40c |
| offset_trimmed_mv | Largest magnitude over every condition and both histories |
| worst_vdd, worst_temp, worst_reads | Where it is, with 1 for the read from rest and 2 for the second read |
| history_nominal_mv | Second read minus read from rest at 1.8 V and 27 C with the sample's own code |
| history_mv | Largest difference between the two histories over every condition |
| weight_bitK_plus, weight_bitK_minus | Weight of bit K on the inp side (code +2^K) and on the inn side (code -2^K) |
| bit_weight_error_pct | Worst deviation of the eight weights from 1 |
| lsb_mean_mv | Mean of the eight LSB |
| half_unit_lsb | Offset with tm high less the offset with tm low, both at code 0, over the mean LSB |
| trials | Trials the sample took |

Every decision comes from outp, outn and q at 5.5 ns (25.5 ns after two reads). A trial whose outputs have not separated by half the supply, or whose q disagrees with them, runs again to 9.5 ns (29.5 ns), and fails the run if it is still undecided. The disagreement case matters on the drawn colcore, where the amplifier decides slowly near zero input: outp and outn fall together for about 1 ns before they part, so q can still be moving at 5.5 ns (one tt sample read q = 1.650 V with outp at 0.300 V and outn at 1.518 V). A missing or garbled figure fails the trial at once, and so does a residual, weight or history that is not a number or is missing at one condition. Trials change the sources with alter, since alterparam needs a reset, which rebuilds every device's binned model and took longer than the transient itself (2.4 s against 0.7 s a trial).

Every trial runs with a fixed 20 ps step, the idle precharge included, because a larger maximum step moves the decision. We bisected the offset at code 0 and the residual at code +4, from rest and in the second read, to 0.01 mV on the deck of tt sample 1 (extracted colcore, run of `signoff sim signoff/parvis.toml trim --corner tt --samples 4` at commit 3211c80, in an ngspice session outside signoff with signoff's start-up file). Against the 20 ps step, a maximum step of 50 ps moved them by up to 0.16 mV, 0.1 ns by up to 0.27 mV and 0.2 ns by up to 2.4 mV, while a 10 ps step moved them by under 0.05 mV. A 0.2 ns maximum step cut the iterations of a two-read trial from about 4,000 to 750, but it is not safe, so the step stays.

A two-read trial costs about four times the CPU time of a single read (about 4 s against 1 s at tt). In `signoff sim signoff/parvis.toml trim --corner tt --samples 4 -j 2` (extracted colcore), the three samples without step figures took 43 or 44 trials and 56 to 58 CPU s each on commit 3211c80, and 143 to 154 trials and 284 to 289 CPU s each with the second read and the bit weights (commit aefd1eb). Of those, the second read took 3 to 9 trials of two reads a condition away from 1.8 V and 27 C (4.4 on average) and 7 to 10 at 1.8 V and 27 C, and the weights about 75 single reads. Sample 1, which also has the step figures, took 116 and 411 CPU s. From these counts a sample without the weights should cost about 210 CPU s, about 3.5 times as much as before, which was not run at the other corners.

## Results

`signoff sim signoff/parvis.toml trim --corner C --samples 16` for each corner C, schematic. tt and sf ran on commit 72cd0fc and ss on 7f03b8c, which adds the late read. fs and ff ran while that change went in, and none of their trials needed the late read.

| Corner | Samples | Code range | Raw offset range (mV) | Raw sigma (mV) | Residual at 1.8 V, 27 C (mV) | offset_trimmed, worst (mV) | Over 5 mV | step_cold_mv | step_hot_mv | Trials, mean |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | -3 to +3 | -10.64 to 10.24 | 5.97 | -6.09 to 4.79 | 7.12 (sample 11, 1.62 V, -40 C) | 2 | 1.79 to 2.69 | 2.04 to 2.94 | 56 |
| ss | 16 | -9 to +11 | -12.54 to 11.41 | 6.90 | -4.47 to 3.98 | 7.00 (sample 1, 1.62 V, -40 C) | 2 | 0.30 to 1.05 | 0.48 to 1.19 | 57 |
| ff | 16 | -2 to +2 | -8.88 to 8.93 | 5.20 | -4.96 to 3.01 | 5.42 (sample 8, 1.98 V, 125 C) | 1 | 3.34 to 4.35 | 3.64 to 4.64 | 57 |
| sf | 16 | -2 to +2 | -10.04 to 10.76 | 5.68 | -4.79 to 2.84 | 4.94 (sample 6, 1.62 V, 125 C) | 0 | 4.49 to 5.78 | 4.67 to 5.88 | 59 |
| fs | 16 | -15 to +13 | -10.71 to 9.90 | 6.17 | -4.31 to 5.44 | 7.79 (sample 16, 1.62 V, -40 C) | 3 | -0.14 to 0.39 | 0.03 to 0.63 | 58 |

Steps are from the four samples with seeds 1, 5, 9 and 13, at the corner's own supply. The bench took 773 to 834 CPU s for 16 samples, 48 to 52 CPU s a sample, with 56 to 59 trials a sample on average.

The offset_trimmed row (at most 5 mV for every sample) holds at sf but not at tt, fs, ff and ss, so it stays pending. The failure note "Trimmed offset with a current-limited tail" gives the causes and the next fix. In short:

- The step per LSB follows the corner's NMOS threshold, from about 0.3 mV at fs to 5 mV at sf. At fs and ss the code range covers too little, and at sf one LSB of rounding is already 2.5 mV.
- The raw sigma is 5 to 6 mV, against a target of 3.5 mV, mostly from the pair's factor of 1.6.
- On some draws the bits are far from binary, so the search stops a code or two off and leaves 4 to 7 mV at 1.8 V and 27 C. Sample 11 holds code -1 in every attempt. With the present sizes its bits weigh 6.6 mV (bit 0) and 0.9 mV (bit 1) on the inp side, and 1.25, 8.63 and 11.1 mV (bits 0, 1 and 2) on the inn side, bisected in a read at tt, 1.8 V and 27 C with the bench's own draw for that sample.

### Later attempts

Two more attempts changed only the trim units, each checked first with the step points of the sensitivity command at fs and sf. Both ran the trim bench at fs and tt with 16 samples, on the schematic, and neither holds 5 mV.

| Attempt | Unit finger | Unit switch | Half-unit finger | Worst tt (mV) | Worst fs (mV) | Over 5 mV, tt and fs | Raw sigma, tt (mV) | step_cold_mv, tt | Charge a read, tt (fC) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.42/0.3 | 0.42/0.15 | 0.42/0.39 | 7.12 | 7.79 | 5 | 5.97 | 1.79 to 2.69 | 312.8 |
| 2 | 1.26/0.4 | 0.42/0.15 | 1.1/0.55 | 8.48 | 6.11 | 4 | 9.07 | 3.01 to 4.28 | 369.8 |
| 3 | 1.68/0.4 | 0.84/0.3 | 1.47/0.55 | 7.75 | 7.38 | 7 | 10.31 | 4.18 to 5.46 | 434.4 |

A wider finger lifts the step at fs (2 to 2.8 mV in attempt 2 against -0.1 to 0.6 mV in attempt 1), but it adds gate on the data lines, so the raw sigma and the charge a read grow with it and the step at tt rises to 3 to 5.5 mV. The charge is from `python3 -m measure.sensitivity --corner tt --no-groups --charge`, with `--netlist` for the edited netlists of attempts 2 and 3. Their access time was not run. The design keeps the first attempt's sizes, which have the lowest worst figure over every corner, the least charge and a measured access time. The failure notes "Trimmed offset with wide unit fingers" and "Trimmed offset with a larger unit switch" have the figures, the causes and the next fix.

## Open points

- The step's spread over the corners, the half unit and the gate area on the data lines must be fixed before the trimmed offset can hold (see the failure notes).
- The spread of the unit weights on sample 11 has not been traced to a device group.
- The amplifier takes 15% more charge a read than the first one.
- The split at sae with a mismatched read cell (60 mV at ss and sf, -40 C) has not been run with this amplifier.
- Every figure is from the schematic. The row is judged extracted once colcore is drawn.
