# Real-number model

model/parvis.sv is a SystemVerilog model of the macro with its logical pins (clk, csb, web, tm, addr[5:0], din[3:0], trim[19:0], dout[3:0]) and no supply. It stores the 64 words, writes on the rising edge, and computes each read's timing and each group's decision from a handful of figures that block runs give at the corner. The trim controller's logic bench runs against it, and the model bench checks it against the transistors at every corner.

## Read timing

A read that is registered at the clock edge goes through these steps:

1. The flops register the address T_CLOCK_NS after clk, and the selected RD rises through 50% T_DECODE_NS later.
2. The cell current I_CELL_UA splits the data lines from RD at 50% until sae, T_WINDOW_NS later. The split lags RD by T_LAG_NS (the row driver's edge, the cell's onset and the mux), so

   split = I_CELL_UA x (T_WINDOW_NS - T_LAG_NS) / C_LINE_FF

   With 30 uA, a 0.35 ns window, no lag and 45 fF, that is 233 mV.
3. A cell holding 1 keeps bl high, so the split is positive on inp - inn. Each group's StrongARM sees the split less its offset after trim, and inp wins when that input is positive, which gives dout = 1.
4. The decision takes

   t_sense = T_SENSE_NS + TAU_SENSE_NS x ln(SPLIT_REF_MV / |input|)

   after sae, which is the usual regeneration law fitted at two inputs of each sign.
5. The output latch then drives dout T_LATCH_RISE_NS after outn falls (dout rising) or T_LATCH_FALL_NS after outp falls.

Each group's dout changes at its own time, so the access time of a read is that of its slowest group:

access = T_CLOCK_NS + T_DECODE_NS + T_WINDOW_NS + t_sense + t_latch

A read whose split is smaller than the residual offset of a group returns the wrong bit in that group, and the delay grows as the input falls towards zero. A write stores din and leaves dout as it was. A cycle with csb high leaves everything as it was, and an unknown csb or web, or a read of a word never written, puts x on dout.

## Trim and test mode

The code of group g is trim[5g+4:5g], with the sign in the top bit and the magnitude below it, so it runs from -15 to +15. The offset is the split inp - inn at which inp starts to win, the convention of the trim bench. A positive code enables the fingers on the inp side and corrects a positive offset:

residual = offset_raw_mv[g] - TRIM_POLARITY x code x step_mv

In test mode (tm registered high) no row opens and the lines stay equal, so each group's input is minus its residual and dout shows which side wins. The half-unit finger sits on the side opposite the sign, which takes half an LSB off the correction (adds half a step to the residual for sign 0, subtracts it for sign 1), so the controller's search rounds to the nearest code. dout is valid by the access time after the rising edge and is held until the next read.

offset_raw_mv[0:3], step_mv, i_cell_ua and c_line_ff are variables that start from the parameters and that a bench may set after time 0, for example to walk one group's offset across a code boundary or out of the code's range. split_mv, access_ns and group_ns[0:3] hold the figures of the last read.

## Parameters

Every parameter comes from a block run in the model bench (measure/model.py), at the corner's own supply and temperature, with nominal devices. The timing defaults in the file are the tt run's figures below, and the offsets (0) and the step (1.3 mV) are the trim budget's, for benches that do not set them.

| Parameter | Meaning | Block run |
|---|---|---|
| T_CLOCK_NS | clk at 50% to the registered address bit ra2 at 50% | ctrl and rowdec with row 5 (16 cells) and the four column groups as their load, from the macro deck's input buffers, one idle cycle then a read of row 5 |
| T_DECODE_NS | ra2 at 50% to RD5 rising through 50% | the same run |
| T_WINDOW_NS | RD5 at 50% to sae at 50% | the same run |
| I_CELL_UA | read current of a cell holding 0 on the read side, RD and both bitlines at vdd | bitcell8t alone, 2 ns transient from an initial condition |
| C_LINE_FF | capacitance that I_CELL_UA sees: I_CELL_UA over the slope of the data-line split | colcore read run below, with the bitcell8t run |
| T_LAG_NS | lag of the data-line split behind RD at 50%, the split extrapolated back along its slope to zero | colcore with a column of 15 idle cells and a row of 16 cells, one of which reads through rowdrv, sae low. The split is taken at half the window and at the window's end |
| T_SENSE_NS, TAU_SENSE_NS | StrongARM delay (sae at 50% to the falling output at 50%) at a 100 mV input, and its time constant | colcore as the trim bench drives it (its edges, and a PMOS on each bitline that holds the split until 0.5 ns before sae), with the PMOS source 200 mV and 50 mV below vdd and both signs. The data lines reach only about 120 and 30 mV by sae, so the fit uses the split dl - dlb as sae crosses half of vdd, less the offset, least squares over the four |
| T_LATCH_RISE_NS, T_LATCH_FALL_NS | falling StrongARM output at 50% to dout at 50% | outlatch on the same runs, with a kit flop's D pin and 20 fF on dout |
| OFFSET0_MV to OFFSET3_MV | offset at code 0 in a read, as the data-line split dl - dlb when sae passes 10% of vdd | colcore in the trim bench's own deck and trials, bisected to 0.2 mV on the lines, with the ratio k of line to source split printed as trim_ratio_k. The four groups are one drawn colcore with nominal devices, so they take the same figure |
| STEP_MV, TRIM_POLARITY | offset change per LSB, and +1 when a positive code lowers the offset | the same deck at codes +8 and -8, to 0.3 mV on the lines: step = (offset(-8) - offset(+8)) / 16 |

colcore is simulated extracted (capacitance only) in every run that holds it, unless the bench runs with `--schematic`. bitcell8t, outlatch and the periphery come from their schematics.

The charged capacitance of one line (its bitline with 16 cells, the mux, the data line and the sense amplifier's input, sae low) is printed as c_charge_ff for comparison. It is the charge that a source delivers through a PMOS to move the line from vdd - 0.1 V to vdd - 0.3 V. It comes out at 86 to 96 fF, well under C_LINE_FF, because the cell current in a read is below its static figure (failure note "Model: split from the static cell current").

## The model bench

`signoff sim signoff/parvis.toml model --corner CORNER` runs, at one corner and in one process:

1. the block runs above (ctrl and rowdec, bitcell8t, the colcore trim deck, and one colcore deck with four cores for the sense, latch, capacitance and read figures),
2. the model in Icarus (`iverilog -g2012`, `vvp`) with those parameters, on the same cycles as the macro deck,
3. the whole macro on transistors: an idle cycle, a write of 0110 to row 5 column 1, then reads of that word, of 1001 in row 10 column 2 (set in its cells by an initial condition, with the checkerboard in every other cell and 0 in every output latch) and of the first word again. Every bit rises and falls at least once.

Access time in both is the rw bench's: from the clock's 50% crossing to dout's 50% crossing, on every bit that a read moves from the level that the read before left, the worst over the run. The output latches start at 0, so the first read is timed too. The bench prints every parameter, the four sense points, model_access_ns, transistor_access_ns, their difference as access_error_pct (the magnitude, in percent of the transistors' figure), the model's split at sae (model_split_mv), the transistors' smallest split at sae on group 0's data lines (transistor_split_mv), the model's split for the budgeted cell (split_budget_mv), the read core's data-line split at sae (split_sae_mv), the transient iterations of each simulation, and the CPU seconds of the run. It fails if any simulation fails, if the macro or the model reads a bit wrong, if a figure is missing, or if model_split_mv differs from split_sae_mv by more than 0.5%.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| model_access (specification) | model.access_error_pct | at most 20% | tt, ss, ff, sf, fs |
| model_split (project) | model.split_budget_mv | at least 60 mV | tt, ss, ff, sf, fs |

model_split holds the model to the read budget of the architecture, 60 mV at sae from a mismatched read cell. That figure is the split at the amplifier's inputs, dl - dlb as sae crosses half of vdd, and every split that the model takes from its block runs is read there. For the nominal cell the model's split equals the read core's data-line split at RD plus T_WINDOW_NS, because C_LINE_FF and T_LAG_NS come from that same split, and the bench checks that the two agree. The budgeted split is that split scaled by the weak cell's current over the nominal one. The budgeted cell is the bitcell8t run with RD lowered by three times the read pass's Vt sigma, from the kit's formula at the drawn W and L (92 mV for 0.42/0.25). This stands for a read pass three sigma weak.

## Results

The table comes from `signoff sim signoff/parvis.toml model --corner CORNER` at each corner, one run each, on commit 5d5603c (ss on ce12655, whose bench differs only in names). Model figures come from the model in Icarus with the parameters of that run. Transistor figures come from the whole macro in the same run, with colcore drawn and extracted (capacitance only) and every other block from its schematic, nominal devices, trim code 0. The split of the transistors is the smallest over the three reads on group 0's data lines at sae.

| Corner | vdd (V), temp (C) | Model access (ns) | Transistor access (ns) | Difference | Model split (mV) | Transistor split (mV) | Budgeted split (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.80, 27 | 3.268 | 3.167 | 3.2% | 178.9 | 175.6 | 161.2 |
| ss | 1.62, 125 | 5.065 | 4.869 | 4.0% | 167.9 | 146.3 | 147.8 |
| ff | 1.98, 125 | 2.679 | 2.602 | 3.0% | 204.2 | 168.4 | 188.6 |
| sf | 1.62, -40 | 4.156 | 4.087 | 1.7% | 190.0 | 207.3 | 168.3 |
| fs | 1.62, 125 | 4.400 | 4.094 | 7.5% | 127.8 | 114.3 | 111.9 |

A rerun at ss on commit 6a8f3ab, whose model has new defaults but gets every parameter from the bench as before, gave the same figures. The model is slower than the transistors at every corner, by 0.07 to 0.31 ns. Every run read all 12 bits right on the transistors and in the model. The parameters of the same runs:

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| T_CLOCK_NS | 0.325 | 0.460 | 0.248 | 0.434 | 0.386 |
| T_DECODE_NS | 1.414 | 2.072 | 1.125 | 1.918 | 1.738 |
| T_WINDOW_NS | 0.255 | 0.357 | 0.192 | 0.353 | 0.290 |
| T_LAG_NS | 0.078 | 0.101 | 0.051 | 0.090 | 0.092 |
| I_CELL_UA | 139.1 | 78.5 | 168.9 | 139.7 | 83.2 |
| I_CELL_UA, read pass 3 sigma weak | 125.3 | 69.1 | 156.0 | 123.7 | 72.8 |
| C_LINE_FF | 137.1 | 119.5 | 115.9 | 193.0 | 129.1 |
| c_charge_ff (printed only) | 91.3 | 93.5 | 90.3 | 85.7 | 96.3 |
| T_SENSE_NS at 100 mV | 0.873 | 1.607 | 0.836 | 0.776 | 1.568 |
| TAU_SENSE_NS | 0.062 | 0.118 | 0.058 | 0.052 | 0.118 |
| T_LATCH_RISE_NS | 0.436 | 0.623 | 0.310 | 0.707 | 0.426 |
| T_LATCH_FALL_NS | 0.439 | 0.633 | 0.321 | 0.686 | 0.449 |
| OFFSETn_MV | 2.875 | 2.875 | 3.375 | 3.125 | 2.375 |
| STEP_MV | 4.211 | 2.664 | 5.867 | 7.664 | 1.867 |
| TRIM_POLARITY | 1 | 1 | 1 | 1 | 1 |

OFFSETn_MV and STEP_MV in this table are in the source units of that commit's trim deck, 1.4 to 1.8 times the split on the data lines. In the CI run of 5a46bbe, whose trim deck bisects on the lines (dl - dlb as sae passes 10% of vdd), the same runs gave:

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| OFFSETn_MV | -0.41 | -0.77 | -0.61 | -0.03 | -0.76 |
| STEP_MV | 2.059 | 0.865 | 2.712 | 3.175 | 0.793 |
| TRIM_POLARITY | 1 | 1 | 1 | 1 | 1 |
| trim_ratio_k (CI run of 6d89dd0, which gave the other figures again) | 0.701 | 0.596 | 0.771 | 0.609 | 0.659 |
| model_access (access_error_pct) | 1.7% | 2.2% | 1.2% | 0.7% | 5.6% |
| model_split (split_budget_mv) | 209.3 | 191.2 | 238.6 | 247.9 | 125.1 |

The trim sign agrees with the sense amplifier's convention at every corner, and the step follows the NMOS corner as the trim bench found. At sf and -40 C the static cell current is as high as at tt while the split grows more slowly, so C_LINE_FF comes out large there. Why the read current falls further below the static one at that corner has not been looked into.

### Cost

Each run is one process on one core. The iterations are ngspice's transient iterations (`.options acct` and `rusage traniter`) and do not depend on the machine. The CPU time is the bench's own count of its children (cpu_s), and the whole `signoff sim` command took 2 to 4 s more, on this machine shared with other runs.

| Corner | ctrl and rowdec | bitcell8t | colcore trim deck (trials) | colcore sense deck | Macro | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1,113 | 429 | 18,211 (20) | 2,160 | 3,888 | 246 |
| ss | 1,138 | 433 | 20,923 (22) | 2,076 | 3,671 | 263 |
| ff | 1,052 | 433 | 19,010 (21) | 2,194 | 3,698 | 159 |
| sf | 1,229 | 428 | 20,524 (23) | 2,160 | 4,519 | 156 |
| fs | 1,038 | 432 | 17,964 (20) | 2,107 | 3,453 | 242 |

The macro's five cycles took 88 to 190 s of each run and the block runs and the model 64 to 78 s, from the files' times. The macro's iteration counts are close at every corner, so the spread of its time comes from the load on the machine. The trim deck takes the most iterations, but on a small circuit.

### Splits at the amplifier's inputs

The sense runs used to read their held splits on bl0 and blb0 at sae. Since commit 6900de2 they read dl - dlb inside colcore as sae crosses half of vdd, where the amplifier decides, as the read core already did. One run of `signoff sim signoff/parvis.toml model --corner tt` before (21b9f12) and after (6900de2) gave:

| Figure at tt | Before | After |
|---|---|---|
| Sense inputs, 200 mV source (mV) | 121.9, -122.7 | 120.8, -123.3 |
| Sense inputs, 50 mV source (mV) | 32.0, -32.5 | 31.1, -33.2 |
| T_SENSE_NS | 1.0116 | 1.0115 |
| TAU_SENSE_NS | 0.0612 | 0.0610 |
| model_access_ns, access_error_pct | 3.411, 1.577% | 3.411, 1.577% |
| model_split_mv, split_sae_mv | 227.7, not printed | 227.7, 227.7 |
| split_budget_mv | 205.1 | 205.1 |

The sense inputs move by 0.5 to 0.9 mV and the sense fit by less than 0.5 ps, so the access time does not change at four digits. The split figures do not change, because they already came from the data lines. Both runs gave 1,142, 429, 17,301 (19 trials), 2,156 and 4,023 iterations for ctrl and rowdec, bitcell8t, the trim deck, the sense deck and the macro, and took 267 and 284 CPU seconds, the second beside two other runs.

A tstep of 50 ps in the sense deck's transients, for 20 ps, cut its iterations from 2,156 to 1,189 and the run from 284 to 224 CPU seconds at tt (a copy of 6900de2 with that change), but moved split_budget_mv from 205.1 to 196.9 mV (4%) and access_error_pct from 1.58 to 2.05%, so the step stays at 20 ps. The macro takes about two thirds of each run and shares its deck and options with the other macro benches, and the trim deck runs by the trim bench's own trials, so neither was cut.

## Planted faults

### Sense delay started from go

tests/faults/model_sense_delay_from_go.patch starts ctrl's sense delay line at go instead of the read trigger, so the trigger gate (a NAND2 and an inverter) drops out of the path to sae and go takes the delay line's gate as extra load. At tt the ctrl and rowdec run alone (the bench's control deck of the clean tt run, in ngspice with the patched ctrl) gives sae 0.093 ns earlier after the clock and RD5 0.025 ns later, so the window from RD to sae shrinks from 0.271 to 0.154 ns. At fs it shrinks from 0.309 to 0.166 ns. The slip also takes away the trigger's read or test qualification, so sae fires in write cycles and dout takes the written word there. The transistors still read every bit right in the runs below.

We applied the patch with `patch -p1` to a copy of commit 21b9f12, ran `make netlists layout` there, and ran `signoff sim signoff/parvis.toml model --corner CORNER`. The clean figures come from the same command on the unpatched commit. The rows of commit 6900de2 ran on it in the same way. Its data-line splits leave the split figures as they were (205.1 mV at tt and 125.0 mV at fs on both commits).

| Corner | Commit | T_WINDOW_NS clean, faulted | Budgeted split clean (mV) | Budgeted split faulted (mV) | Transistor split faulted (mV) | model_split |
|---|---|---|---|---|---|---|
| fs | 21b9f12 | 0.309, 0.166 | 125.0 | 40.3 | 47.8 | missed, caught |
| fs | 6900de2 | 0.309, 0.166 | 125.0 | 40.3 | 47.8 | missed, caught |
| ss | 21b9f12 | not run, 0.226 | not run | 70.4 | 64.4 | met |
| tt | 6900de2 | 0.271, 0.154 | 205.1 | 83.6 | 76.9 | met |
| ff | 6900de2 | not run, 0.109 | not run | 75.9 | 71.9 | met |
| sf | 6900de2 | not run, 0.212 | not run | 78.0 | 97.1 | met |
| tt | 5a46bbe, CI | 0.266, 0.154 | 209.3 | 86.5 | 104.1 | met |
| ss | 5a46bbe, CI | 0.380, 0.221 | 191.2 | 84.7 | 85.0 | met |
| ff | 5a46bbe, CI | 0.199, 0.109 | 238.6 | 95.6 | 94.8 | met |
| sf | 5a46bbe, CI | 0.388, 0.236 | 247.9 | 133.3 | 139.2 | met |
| fs | 5a46bbe, CI | 0.301, 0.163 | 125.1 | 41.8 | 63.2 | missed, caught |

The rows marked CI are the faults check of the CI run of 5a46bbe, with the mux PMOS at 2 um, against the clean runs of its spec check. The row misses at fs only, by 19.7 mV on 21b9f12 and by 18.2 mV in the CI run, and every run read all 12 bits right on the transistors. Under the fault model_access misses as well at every corner (88 to 93%), but for a reason of its own. dout already holds the first word after the write, so the first read moves no bit and the access measure finds a crossing in a later cycle (43 to 45 ns). The row that the fault is aimed at is model_split.

Leaving out the two small inverters after the delay line, which is how the sense delay was first drawn, is not caught by this row. It takes 0.067 ns off the window at tt and 0.086 ns at fs, and the budgeted split stays at 71.8 mV at fs, 101.2 mV at ss and 130.8 mV at sf (failure note "Model: sense-delay fault not caught").

### Read pass at twice its length

tests/faults/model_read_pass_length.patch draws the read pass at twice its length. The bench reads the longer device in two places. The cell current falls, and the budgeted shift falls from 92 to 48 mV because the longer device has less Vt sigma. With the present amplifier the row no longer catches it. At fs on a copy of 21b9f12 with the patch, the cell current fell from 83.2 to 46.5 uA and the budgeted split from 125.0 to 65.9 mV, with 60.9 mV on the transistors and model_access met (1.9%). Only fs was run. The fault stays listed as missed in signoff/pending.

On the earlier amplifier (clone of commit ce12655) the same fault was caught at fs only, by 3.9 mV:

| Corner | Cell current (uA) | Budgeted split (mV) | Model split (mV) | Transistor split (mV) | model_split |
|---|---|---|---|---|---|
| tt | 83.8 | 66.5 | 70.8 | 88.5 | met |
| ss | 43.0 | 69.5 | 74.7 | 64.8 | met |
| ff | 95.2 | 85.0 | 89.2 | 75.3 | met |
| sf | 86.3 | 104.3 | 112.3 | 118.8 | met |
| fs | 46.5 | 56.1 | 60.4 | 49.6 | missed |

## Limits of the model

- The parameters are nominal. Mismatch enters only through the offsets and the cell current that a bench sets.
- One group's figures stand for all four. They share one drawn colcore and differ in the macro only by where they sit on the control lines, which the macro run includes and the block runs do not.
- The window is fixed by the control path. A read whose RD closes before sae, or whose split saturates, is outside the equations.
- The model has no setup or hold check on its inputs and no power.
