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

The input pair is two 5/0.3 devices a side (3 um2 a side). The tail is two 4/0.15 devices on sae, the regenerative latch is 2/0.15 NMOS and 1.5/0.15 PMOS, and four 0.84/0.15 PMOS pull outp, outn and the pair's drains (dp, dn) to vdd during reset.

The trim unit is a minimum finger (0.42/0.15) with its gate on the input and its drain on dp or dn, over a 0.42/0.50 switch to the tail. The switch sets the unit's weight. Bit k has 2^k units of its own, so each side has 15 unit fingers and 15 switches, and one half unit (the same finger over a 0.42/0.65 switch). The units sit outside the pair and are repeated instances, never m=. The reasons for this arrangement, which differs from long-L fingers on the input, are in the failure note "Trim fingers: long-L finger on the input".

The static decode inside sense_amp drives the switch gates:

| Enable | Logic | Switches |
|---|---|---|
| enp0..enp3 | tk and not t4 | 2^k units on the inp side |
| enn0..enn3 | tk and t4 | 2^k units on the inn side |
| enph | tm and t4 | half unit on the inp side |
| ennh | tm and not t4 | half unit on the inn side |

Each enable is a NOR2 of the inverted inputs, sized 2^k times the minimum for bit k so that its output holds while the tail falls (failure note "Trim decode: enable droop while the tail falls").

In outlatch, outp and outn each drive two minimum inverters, and these drive the NAND latch. The StrongARM then sees the same load on both outputs whatever bit the latch holds (failure note "Output latch: load that depends on the stored bit"). Two inverters (0.84/0.42 and 2.5/1.2) buffer the latch node onto q for a flop D pin and 20 fF of wire.

### Code convention

The signed code is +magnitude for t4 = 0 and -magnitude for t4 = 1. The fingers on the inp side strengthen inp, so a positive code corrects a positive offset, and the residual is offset - code x LSB. Offsets are quoted as the split v(inp) - v(inn) at which the decision turns over, so a positive offset means inp must be higher than inn to win.

The trim search holds tm high, so the half unit sits on the side opposite the sign. The sign trial runs at magnitude 0 with t4 = 0 (half unit on inn) and takes t4 = q. Each magnitude bit from t3 down is then set and kept while q stays as it was in the sign trial. Each trial compares the offset against magnitude - 1/2 LSB, so the search rounds. The trim controller must run its sign trial with t4 = 0 to match.

## Normal operation

A read-like trial at ss (no mismatch, 8 mV split, lines floating on 70 fF) decides outn at 0.14 ns after sae crosses half supply, and q follows 0.6 ns after sae at 1.62 V, both at -40 C and at 125 C. The winning output dips to about 1.0 V before the PMOS latch restores it. These delays come from a scratch deck and are not a bench figure; the rw bench gives the read access time.

Note that the enabled side's units add kickback to that data line when the tail falls. Both lines drop by about 0.38 V in common mode as sae rises, from the pair's gate capacitance on 70 fF.

## Trim bench

The trim bench (`python3 -m measure.trim`, cells sense_amp and outlatch) runs one ngspice process in pipe mode for each corner and mismatch sample, so the mismatch draw stays the same through every trial. The data lines have 70 fF each (bitline, data line and mux estimate) and reach their precharge level through 3 kOhm switches that stand for the precharge devices. Trim pins are driven through 1 kOhm and sae through 200 Ohm with a 100 ps edge. outp and outn carry 2 fF of wire and q carries 22 fF.

1. Search at 1.8 V and 27 C with tm high and both lines held at vdd through the 3 kOhm switches.
2. Hold the code with tm low. Precharge the lines to vdd and vdd - dv, release them 0.2 ns before sae and bisect dv to 1% of the offset or 0.1 mV, whichever is larger.
3. Do this at 1.8 V and 27 C, at the corner's own supply and temperature, and at 1.62 and 1.98 V by -40 and 125 C. The largest magnitude is offset_trimmed_mv and the 1.8 V, 27 C value is residual_nominal_mv.
4. offset_raw_mv is the offset at code 0, 1.8 V and 27 C (signed).
5. step_cold_mv and step_hot_mv are (offset(-8) - offset(+8)) / 16 at -40 and 125 C at the corner's own supply. The halves from code 0 are printed as step_*_minus_mv and step_*_plus_mv, so a bank placed on the wrong side shows as a negative half.

Every decision comes from the measured outp, outn and q at 5 ns. A trial whose outputs have not separated by half the supply, or whose q disagrees with them, stops the run.

## Results

The CI run of commit 821425f (`signoff run signoff/parvis.toml`, 16 mismatch samples at each of the five corners, schematic) gives:

| Corner | Code range | Raw offset range (mV) | Raw sigma (mV) | Residual at 1.8 V, 27 C (mV) | offset_trimmed, worst (mV) | step_cold_mv | step_hot_mv |
|---|---|---|---|---|---|---|---|
| tt | -15 to +12 | -27.8 to 20.0 | 12.9 | -2.31 to 1.03 | 6.59 | 1.11 to 1.36 | 2.19 to 2.59 |
| ss | -15 to +15 | -29.6 to 21.3 | 13.8 | -9.11 to 1.61 | 11.57 | 0.74 to 0.97 | 1.03 to 1.30 |
| ff | -12 to +9 | -37.6 to 29.2 | 17.7 | -2.84 to 1.85 | 11.28 | 2.11 to 2.70 | 3.18 to 3.90 |
| sf | -14 to +10 | -40.4 to 32.0 | 19.0 | -2.72 to 1.79 | 12.48 | 1.51 to 1.87 | 2.69 to 3.22 |
| fs | -15 to +15 | -27.8 to 19.4 | 12.8 | -7.76 to 0.91 | 12.13 | 0.70 to 0.93 | 0.96 to 1.22 |

The offset_trimmed row (at most 5 mV) is missed: 16 of the 80 samples are over 5 mV, and the worst is 12.48 mV at sf, sample 15, at 1.98 V and 125 C. It stands in signoff/pending. Two causes show in the table:

- The raw offset sigma is 13 to 19 mV, four to six times the budget of 3 mV. The input pair alone (3 um2 a side, 3.356 mV um of Vt matching) accounts for about 2.7 mV, so most of the offset comes from elsewhere in the StrongARM (the latch pair, the reset devices or the trim switches). Which one has not been run yet.
- At ss and fs the step is 0.7 to 1.3 mV per LSB, so a code of 15 covers only 11 to 20 mV, and samples beyond it keep up to 9 mV at 1.8 V and 27 C, before any drift. At ff and sf the hot step is 1.5 to 1.8 times the cold one, and a large code found at 27 C overcorrects by several mV at 125 C.

The bench takes about 1.8 CPU minutes a run (doc/runtime.md), against 40 s in the plan.

## Open points

- The raw offset must come down to its 3 mV budget before the trim can meet 5 mV. The next step is a mismatch run with each device group of the StrongARM ideal in turn.
- The step per LSB tracks temperature and process poorly, from 0.70 mV at fs and -40 C to 3.90 mV at ff and 125 C. The unit's weight is the difference of its current and its channel charge, and the two scale differently with temperature.
- The half unit rounds at about 0.64 LSB instead of 0.5. A longer half-unit switch (near 0.70 um) should fix it, but was not tried.
- Every figure is from the schematic. The row is judged extracted once colcore is drawn.
