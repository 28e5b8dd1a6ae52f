PARVIS design review
====================

The plan was reviewed twice by reading, before any simulation. The first review raised findings R1 to R12, and the plan was corrected for each one. The second review raised three more cases (W1 to W3 below). This table keeps the failing case of each, what was done about it in the design, and the test or run that now covers it. Where the covering part is not built yet, the case stands in signoff/pending under the key named here.

Runs named here are the configuration signoff/parvis.toml, run with ``signoff sim`` for one bench or ``signoff run`` for all of it. Every figure is from the schematic.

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
     - trim bench, row offset_trimmed at every corner with 16 samples. The row is missed (12.5 mV worst, in signoff/pending), mainly because the raw offset sigma is 13 to 19 mV against its 3 mV budget (sense amplifier document).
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
     - The trim bench prints the step from each side of code 0 separately, so a bank on the wrong side shows as a negative half. The RTL, the model and the co-simulation that closes the loop are not built yet.
     - trim bench (step_*_minus_mv, step_*_plus_mv). Pending: trim_rtl, model, cosim.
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
     - spice/colcore.sp and spice/colgroup.sp. Pending: colcore_layout (LVS in its own configuration).
   * - R12
     - An offset beyond the code's range ends the search at magnitude 15 with nothing on the pins.
     - minor
     - The controller must raise fail when the last trial at magnitude 15 keeps its polarity. The controller is not built yet, and the rule is in its pending description.
     - Pending: trim_rtl, with a logic bench case beyond the range.
   * - W1
     - Only march and rw write cells, both with nominal devices, so a mismatched cell that cannot be written when cold passes every row.
     - serious
     - A write bench writes a mismatched cell through the row driver, the mux and the write driver, in the window of its own delay-line stage and three inverters, at sf, 1.62 V, -40 C, with its controls driven through inverters. The spare is printed only when the cell ends written. A second cell gives the static margin through a mux. The pull-up sweep includes the static margin with a pessimistic sample.
     - write bench, project rows write_spare (30% min) and write_margin (100 mV min), 32 samples at sf.
   * - W2
     - A row decoder that ignores an address bit aliases rows r and r+8, and the checkerboard reads back correctly from 128 cells.
     - serious
     - After the inverse on row 0, the march reads an unchanged word in rows 1, 2, 4 and 8. After the inverse on column address 0, it reads column addresses 1 and 2 of row 5. Each address bit is thus covered once. rw uses rows 5 and 10 (every row bit differs) and columns 1, 2 and 3 with words of unequal bits.
     - march bench (360 bits); tests/test_stimulus.py replays the march against a decoder that ignores each address bit in turn. measure/stimulus.py generates both benches.
   * - W3
     - The trim could be judged on driven inputs while a read senses floating bitlines, where kickback through the enabled fingers shifts the offset.
     - serious
     - The trim bench finds the code with tm high as the controller does, then bisects the residual with tm low, the lines precharged to the split on 70 fF and released 0.2 ns before sae, as in a read.
     - trim bench, row offset_trimmed.
