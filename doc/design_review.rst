PARVIS design review
====================

The plan was reviewed twice by reading, before any simulation. The first review raised findings R1 to R12, and the plan was corrected for each one. The second review raised three more cases (W1 to W3 below). After the first circuit ran whole, a third review read the circuit and its runs and raised V1 to V14. After the drawn core, the model and the trim controller, a fourth review read the netlists and failure notes with the step table run on edited amplifiers, and raised X1 to X3 for the sense amplifier. A fifth review read the amplifier, its benches and failure notes, ran the trim bench with the data lines saved, split every trim sample of a CI run into its terms, and raised Y1 to Y6. This table keeps the failing case of each, what was done about it in the design, and the test or run that now covers it. Where the covering part is not built yet, the case stands in signoff/pending under the key named here.

Runs named here are the configuration signoff/parvis.toml, run with ``signoff sim`` for one bench or ``signoff run`` for all of it. Figures are from the schematic unless the row says extracted (colcore drawn and extracted with capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A search that keeps a bit while the polarity holds truncates, so a sample can keep almost a whole LSB of offset.
     - serious
     - sense_amp has a half-unit finger on the side opposite the sign, on only while tm is high, so the search rounds. With the current half-unit switch it rounds at about 0.64 LSB, not 0.5 (sense amplifier document, open points).
     - trim bench (residual at 1.8 V and 27 C printed as residual_nominal_mv); tests/test_trim.py, offsets on both sides of a code boundary.
   * - R2
     - A finger's correction scales with the input overdrive, the mismatch does not, so a held code drifts over supply and temperature.
     - serious
     - Input pair at 3 um2 a side. The trim bench holds the code and bisects the residual at 1.62 and 1.98 V by -40 and 125 C. The step per LSB still moves from 0.83 to 3.05 mV over corners and temperature, which is an open point of the sense amplifier.
     - trim bench, row offset_trimmed at every corner with 16 samples. The row is missed (8.8 mV worst on the extracted colcore in the CI run of 8b5507c, in signoff/pending), because the raw offset sigma is 5.5 to 6.8 mV against its 3.5 mV budget, the step follows the NMOS corner (V1, V2), and a read after a read decides differently from a read out of rest (R7).
   * - R3
     - A minimum unit finger at the pair's own L is worth 100 mV or more, so no code lands within 5 mV.
     - serious
     - Each unit is a minimum finger on the input over a long-L switch to the tail, outside the pair, and the switch length sets its weight (failure note on long-L fingers).
     - trim bench; step_cold_mv and step_hot_mv from codes -8 and +8 at both temperature ends.
   * - R4
     - A pull-up at twice the reference's strength gives Qcrit only 1.2 to 1.4 times the 6T reference.
     - serious
     - Off current per um measured first, then the pull-up swept against Qcrit, half-select SNM, leakage and static write margin. Chosen 2.25/0.2 um, ratio 2.52 at ss.
     - qcrit bench at ss (row qcrit_ratio); sweep table in the bit cell document (``python3 -m measure.sweep``); planted fault tests/faults/pullup_reference_width.patch.
   * - R5
     - Cells started at their symmetric point stay near mid-rail in transient and draw tens of uA each at ff.
     - serious
     - power and standby set a checkerboard into every cell and output latch with .ic, print the smallest q-qb split, and give no current unless every split exceeds 0.9 vdd.
     - power bench (split_v, idd_ua); standby bench (split_v, leak_ua).
   * - R6
     - Taking the largest square of the whole butterfly passes a sample on its larger lobe, and a monostable curve still reports a square.
     - serious
     - measure/snm.py takes the largest square in each lobe, reports the smaller, and reports 0 unless the curves cross three times.
     - tests/test_snm.py: known square, swapped order, unequal lobes in both orders, one crossing, truncated and garbled input.
   * - R7
     - The trim RTL is checked only against the model, so fingers on the wrong side of sense_amp pass every check.
     - serious
     - The trim bench prints the step from each side of code 0 separately, so a bank on the wrong side shows as a negative half. The model takes its trim sign and step from colcore runs at codes +8 and -8. The cosim bench runs rtl/trim_ctrl.sv in Icarus through d_cosim against the extracted colcore and compares its code with the trim bench's search on the same draw. An RTL copy with the sign bit inverted ended at -15 against +3 there. A first run parted by one code on one sample of four, at 3.51 codes against a rounding boundary of 3.5, because a read that follows a read leaves the amplifier's tail at 1.18 V where a read from rest starts it at 1.37 V. The trim bench's polarity trial is now two reads 20 ns apart, judged on the second as the controller reads, and the four samples agree (failure note on the co-simulation at a rounding boundary).
     - trim bench (step_*_minus_mv, step_*_plus_mv); model bench (trim sign and step); cosim bench, row cosim_codes.
   * - R8
     - A 256-cycle march takes 35 to 100 minutes, beyond its budget and the default run limit.
     - serious
     - The march writes all 64 words, reads them, then inverts row 0 and column address 0, with the extra reads of W2. Decks save only measured nodes and use KLU with the default tolerances and device bypass (loosened tolerances broke the delay-line timing, failure note on loose tolerances). A 10-cycle run was timed first and the bench has ``minutes = 90``.
     - doc/runtime.md.
   * - R9
     - The wordline closes only after sae runs back through the decode, so read bitlines swing to the rail.
     - minor
     - rden falls five inverters after the sense trigger, so RD closes at each row driver close to the time sae rises. The swing at close at tt fell from 894 to 366 mV and the supply current with it.
     - rw bench: split_mv at sae and swing_mv at wordline close.
   * - R10
     - The read delay line also fires on writes, so dout follows din during a write.
     - minor
     - sae fires only on a registered read or in test mode, and only the write delay line ends a write.
     - rw bench: dout checked unchanged across a write (four bits of bits_checked).
   * - R11
     - A drawn colgroup and the SPICE colgroup would be two circuits with one name.
     - minor
     - The block to be drawn is colcore (sense_amp, four precharges, colmux4, wrdrv). colgroup stays a SPICE level with outlatch.
     - colcore is drawn by layout/colcore.tcl and judged in signoff/colcore.toml (DRC, LVS, extraction, its rows and a layout fault). In signoff/parvis.toml colcore is a listed cell with its layout, and spice/colgroup.sp stays a SPICE level.
   * - R12
     - An offset beyond the code's range ends the search at magnitude 15 with nothing on the pins.
     - minor
     - rtl/trim_ctrl.sv raises fail for a group whose trial at magnitude 15 keeps its polarity, and the production trim procedure rejects a part with any fail bit.
     - logic bench (benches/logic/trim_ctrl_tb.sv): one group beyond the range with the other three in range, +-14.6 LSB against +-14.4 LSB, and all four groups at +-60 and +-100 mV; row logic_failures.
   * - W1
     - Only march and rw write cells, both with nominal devices, so a mismatched cell that cannot be written when cold passes every row.
     - serious
     - A write bench writes a mismatched cell through the row driver, the mux and the write driver, in the window of its own two delay-line stages and five inverters, at sf, 1.62 V, -40 C, with its controls driven through inverters. The spare is printed only when the cell ends written. A second cell gives the static margin through a mux. The pull-up sweep includes the static margin with a pessimistic sample.
     - write bench, project rows write_spare (30% min) and write_margin (100 mV min), 32 samples at sf.
   * - W2
     - A row decoder that ignores an address bit aliases rows r and r+8, and the checkerboard reads back correctly from 128 cells.
     - serious
     - After the inverse on row 0, the march reads an unchanged word in rows 1, 2, 4 and 8. After the inverse on column address 0, it reads column addresses 1 and 2 of row 5. Each address bit is thus covered once. rw uses rows 5 and 10 (every row bit differs) and columns 1, 2 and 3 with words of unequal bits.
     - march bench (360 bits); tests/test_stimulus.py replays the march against a decoder that ignores each address bit in turn. measure/stimulus.py generates both benches.
   * - W3
     - The trim could be judged on driven inputs while a read senses floating bitlines, where kickback through the enabled fingers shifts the offset.
     - serious
     - The trim bench runs on colcore with its own precharge, mux and write driver and one column of cells. It finds the code in test mode, which is a read with no wordline, and bisects the residual in a read with the split put on the floating bitlines (V4, V12).
     - trim bench, row offset_trimmed.
   * - V1
     - Raw offset sigma 13 to 19 mV against 3 mV. The 2/0.15 latch NMOS pass their mismatch to the input almost 1:1, because the pair integrates at about 1 V of overdrive and gives no gain before the latch turns on.
     - serious
     - A single 1/0.5 tail limits the current, so the pair (four 4/0.4 fingers a side) integrates at low overdrive. The latch NMOS factor fell from 0.94 to 0.41 and the group sum from 15.6 to 4.4 mV at tt (sensitivity command). The raw sigma on the trim bench is 5.2 to 6.9 mV over 16 samples a corner, over the 3.5 mV budget, because the pair's factor rose to 1.6: its gate charge on the floating lines cancels part of any split.
     - ``python3 -m measure.sensitivity`` (tables at tt, sf and ff in the sense amplifier document); trim bench, offset_raw at every corner.
   * - V2
     - At ss and fs the step is 0.7 to 1.3 mV, so 15 LSB cover too little, and the step doubles from -40 to 125 C.
     - serious
     - Not met. The step now drifts by at most 0.8 mV at a 12 mV correction over supply and temperature, within 1.5 mV, but it follows the NMOS threshold corner (2.5 mV at tt, 4.5 to 5.9 mV at sf, -0.1 to 0.6 mV at fs), because the enabled switch's channel charge opposes the unit's current. Two more sizings (wider fingers, larger switches) lifted the step at fs but raised the raw sigma and the charge (failure notes on the three attempts).
     - trim bench, step_cold_mv and step_hot_mv on one sample in four; row offset_trimmed, pending with its best figure.
   * - V3
     - Supply current met by 0.8%, with the drawn core's wiring still to come.
     - serious
     - A breakdown with a supply source on each instance (macro document). The flops take both clock phases from the control block, RD closes at sae, the write window is one delay stage, the delay line is narrower, the precharge devices are halved and their driver and the sae driver are sized down. 129.8 uA at tt on the schematic, against 130.
     - power bench (supply_current), schematic and extracted; breakdown in the macro document.
   * - V4
     - The trim bench precharged 70 fF lumped lines through ideal 3 kOhm switches, which stand for the precharge devices.
     - serious
     - The trim bench drives colcore with its own precharge, mux and write driver, one column of sixteen cells and the bitline wire, with preb, sae, sel, tm and the trim pins through the control block's inverters. It reads the drawn and extracted colcore in CI.
     - trim bench (measure/trim.py), extracted colcore.
   * - V5
     - The standby bench averaged from one period after the last falling edge while its docstring said 1.5.
     - minor
     - The docstring and the failure note now say one period, as the bench does.
     - standby bench.
   * - V6
     - The write bench printed written with no row, so a cell that crossed and fell back still had a spare, and its controls came from ideal sources.
     - minor
     - The spare is printed only when the cell ends written, so a cell that flips back fails the row. preb, go, the selects and the data come through inverters sized as their drivers.
     - write bench, write_spare.
   * - V7
     - The power deck uses device bypass, checked only on a delay chain, with 1.2 uA of margin.
     - minor
     - One run with bypass off and reltol 1e-4 gave 1.0 uA (0.8%) less than the deck's settings (macro document).
     - power bench, recorded once.
   * - V8
     - The replica comment gave 0.79 ns at tt where the chain measured 1.01 and 0.95 ns.
     - minor
     - The comment gives the chain's delay as measured in the macro at tt with the resized delay line, 1.09 ns rising and 1.04 ns falling.
     - none needed.
   * - V9
     - The 60 mV split at the slowest sample was never run with mismatch, and the read pass has about 31 mV of Vt sigma.
     - serious
     - A read of a mismatched cell against fifteen leaking cells through the real control block, row decoder and column groups, 16 samples at sf and ss at -40 C.
     - split bench, project rows read_split (60 mV min) and read_split_wrong.
   * - V10
     - Latch NMOS as large as the pair would add 20 to 34 uA of supply current.
     - serious
     - Gain before the latch instead of latch area (V1). The amplifiers' charge per read is 313 fC at tt on the schematic, 14% more than before, and is counted in the power bench.
     - power bench; ``python3 -m measure.sensitivity --charge``.
   * - V11
     - The raw sigma budget used group factors from tt only, while sf gave 1.5 times the offset on the same seeds.
     - serious
     - The sensitivity command runs at any corner, and its tables at tt, sf and ff are recorded. The trim bench prints offset_raw at every corner.
     - sensitivity tables; trim bench, offset_raw.
   * - V12
     - The search held the lines through the precharge while a read floats them, so the residual at the search's own conditions was 1.0 to 1.7 LSB.
     - serious
     - Test mode is a read with no wordline: preb rises, the lines float, sae fires on the read timing with the half unit on, and rden and wren stay low. The rw bench ends with a test-mode cycle after a read and prints the largest RD or WR level in it.
     - rw bench, project row testmode_rows (at most 10% of vdd on any row); trim bench.
   * - V13
     - At the first machine's rates CI would take about 600 CPU minutes with the later parts.
     - serious
     - The march's transient iterations fell 17% (175 cycles, inputs on the falling edge, vntol 1e-4 and abstol 1e-10), with no control delay or access moving more than 0.92%. That is short of the 40% cut in the run-time budget. Trapezoidal integration cut 32% but moved dout by up to 13%. The trim bench bisects to 0.25 mV from bracketed starts and runs its steps on one sample in four, and the configurations run side by side.
     - run times of the CI run in the run-time document.
   * - V14
     - The passives crossing changes nothing here.
     - minor
     - The design holds no kit resistor or capacitor, and extracted wiring is a fixed capacitance, so the crossing of passives against transistors does not apply. The two transistor crossings were run (crossings document).
     - ``make crossings``, crossings document.
   * - X1
     - Enabling a trim unit adds current to one side and its switch and inner node to the node that side integrates on, so the step is a near-cancelling difference that follows the narrow switch's threshold (0.29 to 5.25 mV/LSB over the corners). Balancing the load gave one sign but a step that doubles from -40 to 125 C.
     - serious
     - Six unit arrangements were run on the five-corner step table with the drawn core's wiring (sense amplifier document, arrangements studied). The unit finger went to L 0.4, which makes the step flat over temperature: a held 10 mV correction moves at most 1.41 mV over supply and temperature at every corner, the step has one sign everywhere, and the half unit rounds at 0.54 to 0.67 LSB. The step still spans 1.32 to 5.27 mV over the corners (4:1, against 2:1), so the LSB is 5.3 mV at sf against 1.5 to 2.5 mV. Load-balanced units of 1 um width track the pair within 1.2:1 over the corners, but need about three times the gate area on the data lines for a 2 mV LSB. The raw sigma is 4 to 5 mV against 3.5 mV, mostly from the pair's factor of 1.8 to 2.0. offset_trimmed stays in signoff/pending.
     - ``python3 -m measure.sensitivity --steps --wiring`` at five corners; ``python3 -m measure.arrangements``; trim bench, bit weights on four samples at tt, offset_trimmed.
   * - X2
     - colcore's offset bench held the lines through 5 kOhm through sae, which absorbed the kickback, so it read -0.1 to 1.4 mV while the floating-line trim bench saw a mean near +5.5 mV on the same core.
     - serious
     - The bench now floats the lines 0.5 ns before sae and drives preb and sae through ctrl's drivers. On the old layout it read -2.8 to -3.3 mV. The tail spine was split into mirrored halves and the track orders of the latch and input rows were balanced against vss and sae, which brought it to 0.7 to 1.3 mV, and the redrawn core reads -0.5 to 0.6 mV (colcore document).
     - colcore offset row (signoff/colcore.toml); offset_raw mean over the 80 trim samples.
   * - X3
     - A read that follows a read started the tail and finger nodes at about 1.18 V against 1.37 V from rest, worth 1 mV at code +4 and several mV at large codes, and the residual was judged from rest only.
     - serious
     - Two PMOS on sae reset the tail to vdd during the precharge, so the unit nodes charge through their fingers to the same level before every read. The trim bench bisects the residual from rest at every condition and in the second of two reads 20 ns apart at 1.8 V and 27 C, and judges the worse of the two where both ran.
     - trim bench, history_mv (second read less read from rest at 1.8 V and 27 C, signed) and the worst residual's history term worst_history_mv; offset_trimmed.
   * - Y1
     - The trim bench's split device (a 0.84/0.15 PMOS on each bitline, on until 1.7 ns) did not settle the lines through the mux: with a 10 mV source split, dl - dlb was 6.28 mV as sae rose on tt sample 1 (extracted). Every offset, step, weight and factor was in source units, 1.4 to 1.8 times the split that the amplifier sees, and the ratio's own change with supply and temperature showed as drift.
     - serious
     - Every offset is now the data-line split dl - dlb as sae passes 10% of vdd. The trim bench records it in every trial and fits it over each bisection, printing the ratio k to the source split at every condition (0.58 to 0.79 over every sample and condition in the CI run of 5a46bbe). measure.sensitivity and the model's offsets take the same figure, and colcore's offset bench prints its line split, source split and k. The pair's factor is 1.19 to 1.23 on the lines, against 1.85 to 2.03 before (failure note on the unsettled split).
     - tests/test_trim.py: a deck whose lines follow the source gives k = 1.000, one behind a divider of one half 0.500, and a trial with no line split fails; trim bench k_* figures; colcore offset row.
   * - Y2
     - The raw offset itself drifted over supply and temperature (sf samples 1 to 4: -1.72 to +1.92 mV in line units from 1.8 V, 27 C to 1.62 V, -40 C), in both directions, and no bench printed it.
     - serious
     - The trim bench prints the raw offset at every condition on four samples a corner and its largest change as offset_drift_mv (at most 1.21 mV, sf sample 13 to 1.62 V and -40 C, in the CI run of 5a46bbe). Sensitivity groups now reach the unit switches, decode, precharge, mux, write driver, output latch and cells, at 1.62 V and both temperature ends, on the schematic and on the extracted core. The source is the mux PMOS, which alone joins bitline and data line near vdd: 0.87 mV of drift sigma at sf extracted at 1/0.15. It was widened to 2/0.15 (0.41 mV); the latch NMOS gives 0.26 mV, the pair 0.10 mV (sense amplifier document, drift of the raw offset; failure note on the mux PMOS drift).
     - trim bench raw_*_mv and offset_drift_mv; ``python3 -m measure.sensitivity --corner tt --corner sf --extracted NETLIST --at 1.62,-40 --at 1.62,125`` on commits 83509f9 and 5a46bbe.
   * - Y3
     - The search lands in gaps at the bottom of the code: with mismatch the half unit weighs 0.22 to 0.78 LSB and bit 0 -0.1 to 1.6 LSB, so sf sample 1 (raw -0.83 LSB) kept code 0.
     - serious
     - Not changed in the design here: the answer (bit 0 and the half unit from the same unit devices, every unit node reset before each read) belongs to the sense amplifier's next design. The weights, half unit and LSB are now printed in line units, and the worst residual of each sample is split into its landing, history, raw drift and correction drift. In the CI run of 5a46bbe the two samples over 5 mV are one draw (sample 12 at ss and fs), whose bit 2 on the inn side weighs 1.7 times its binary share, so codes -3 and -4 leave -4.59 and +1.06 mV and the search keeps -3 (sense amplifier document, results). The weights on the four tt samples are 17 to 74% from binary and the half unit 0.14 to 0.56 LSB.
     - trim bench weight_*, half_unit_lsb and worst_*_mv figures; offset_trimmed, in signoff/pending as parvis:spec:offset_trimmed.
   * - Y4
     - The model's planted fault, a read pass at twice its length, left model_split met, because the read has about three times the split it needs. The row guards the sense timing, not the cell current.
     - serious
     - A second planted fault starts ctrl's sense delay line at go instead of the read trigger, which takes the trigger gate out of the path and shrinks the window from RD to sae from 0.301 to 0.163 ns at fs. model_split falls to 41.8 mV there against 60 in the faults check of the CI run of 5a46bbe (clean 125.1 mV), and the row fails. The read-pass fault stays in the configuration as a listed miss in signoff/pending (model document, planted fault).
     - faults of signoff/parvis.toml (tests/faults/model_sense_delay_from_go.patch); signoff/pending row parvis:faults:model_read_pass_length.
   * - Y5
     - The clean-clone CI run took 78.5 minutes and 385 CPU minutes, so a machine twice as slow would pass the 120-minute limit of a landing.
     - serious
     - The trim bench's step is 50 ps instead of 20, its brackets are set in line units from the last fit, and the weights, steps and raw points at every condition run on four samples a corner. The split deck clocks at 0.5 ns with a 15 ps largest step (42% fewer iterations), and rw starts from one idle cycle. The CI run of 5a46bbe took 48.2 minutes and about 226 CPU minutes (spec 1,937 s, faults 942 s), that of 6d89dd0 47.4 minutes and about 225 CPU minutes, and that of aa57940 49.6 minutes and about 235 CPU minutes (0.4 minutes inside the limit), with trim at 82.3 minutes and the march, unchanged at 26.6, the longest run.
     - run-time document, from the final CI run.
   * - Y6
     - The raw mean rests on 16 draws, because every corner draws the same seeds, so its standard error is about 1.2 mV.
     - minor
     - The drawn core's systematic offset is judged on colcore's offset bench, which has no mismatch: -0.06 to -0.80 mV on the lines over tt, ss, ff and sf (k 0.60 to 0.78) with the 2 um mux PMOS, within its 3 mV, against a raw mean of -1.22 mV over the 80 trim samples. The trim bench's raw mean is printed but not used as the core's offset.
     - colcore offset row (signoff/colcore.toml).
