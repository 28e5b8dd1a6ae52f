# PARVIS

PARVIS is a 256-bit single-event-hardened SRAM hard macro in SKY130. It holds 64 words of 4 bits in a 16 by 16 array of an 8T cell, reads and writes one word per clock at 50 MHz, and runs from 1.62 to 1.98 V over -40 to 125 C on nfet_01v8 and pfet_01v8 only. Each access transistor of the 6T core has a second one in parallel. RD alone opens the weak read pair, and RD with WR opens all four for a write, so the pull-up can be sized strong for critical charge. Each of the four column groups reads through a StrongARM sense amplifier whose offset is trimmed by a 5-bit sign-and-magnitude code.

The whole macro runs on transistors. Leaf cells are xschem schematics and the levels above them hand-written SPICE. colcore, the precharges, mux, write driver and sense amplifier of one column group, is drawn by a Magic Tcl script, passes DRC and LVS in its own configuration, and is simulated extracted wherever the macro's benches use it.

```
 addr[5:2] --> rowdec: predec2 x2, rowdrv x16 --RD[15:0], WR[15:0]--> array16x16: bitcell8t x256
                    ^ rden, wren                                         | bl[15:0], blb[15:0]
 clk csb web tm --> ctrl: dff x13, coldec, delayline                      v
 addr[1:0] din[3:0]      | preb, sel, selb, wen, sae, tm, din -----> colgroup x4:
 trim[19:0] ------------------------------------------------------->   colcore (precharge x4, colmux4,
                                                                         wrdrv, sense_amp) + outlatch --> dout[3:0]
```

## Pins

| Pin | Dir | Function |
|---|---|---|
| clk | in | Inputs are registered on the rising edge |
| csb | in | Chip select, active low |
| web | in | Write enable, active low |
| addr[5:0] | in | addr[5:2] selects the row, addr[1:0] the column within each group |
| din[3:0] | in | Write data, bit i to column group i |
| dout[3:0] | out | Read data, held until the next read |
| tm | in | Test mode: a read in which no row opens. The bitlines float at their precharged level and every sense amplifier fires with its half-unit finger on |
| trim[19:0] | in | Sense-amplifier codes, five bits a group. trim[5i+4] is the sign, trim[5i+3:5i] the magnitude |
| vdd, vss | supply | 1.8 V |

## Results

Figures below come from the runs named in each row. A `.ci/run` of commit fea9b1a on a clean clone was stopped after 30 minutes, once rw had shown write failures at fs and 125 C, so its rows are partial. Commit 57afc0e, which lengthens the write window to two delay-line stages, was checked only with the write bench (4 samples at fs and sf) before the end of this work, and its CI run had finished rw (0 errors at every corner) and colcore's configuration (SIGNOFF PASS) but not the rest. "Extracted" means colcore drawn and extracted with capacitance only, everything else from the schematic.

| Row | Limit | Worst | Where | Source and run | Status |
|---|---|---|---|---|---|
| rw_errors | 0 bits | 0 of 28 | every corner, -40 and 125 C | extracted, the CI run of 57afc0e (partial: rw finished, the rest still running at the end of this work) | met (the run of fea9b1a, with a one-stage write window, had 12 errors at fs, 125 C) |
| access_time | at most 6 ns | 5.37 ns | ss, 125 C | extracted, the CI run of 57afc0e (partial) | met (4.40 ns on the schematic) |
| read_split (project) | at least 60 mV | 127 mV | sf, -40 C, 16 samples | schematic, `signoff sim ... split` before the drawn core; 820 mV extracted on 2 samples | met |
| testmode_rows (project) | at most 10% | 0.07% | ff, 125 C | extracted, CI run of fea9b1a | met |
| offset_trimmed | at most 5 mV | 8.7 mV | ss, sample 8 | extracted, CI run of fea9b1a, 16 samples a corner | missed, pending after three attempts |
| offset_raw | printed | -3.1 to 22.1 mV, sigma 5.2 to 6.6 mV | | extracted, same run | |
| supply_current | at most 150 uA | 172.3 uA extracted, 129.5 uA schematic | tt | `signoff sim ... power`, with and without `--schematic`, commit 333a78f | missed extracted, pending |
| write_spare (project) | at least 30% | 39.4% | fs, 4 samples | extracted, `signoff sim ... write --corner fs,sf --samples 4` on 57afc0e | met (row judged at sf) |
| colcore configuration | DRC, LVS, rows, fault | all pass | tt, ss, ff, sf | extracted, CI run of fea9b1a | SIGNOFF PASS |

The other rows (march, snm, qcrit, standby, write_margin) were not run to completion on the final circuit. Their last figures are in the block documents with their runs. The crossings are recorded in doc/crossings.md. signoff/pending lists what is missed or not built, with its reason.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and the tools on its PATH: ngspice 45, xschem, Magic, netgen, KLayout, make and Python 3 with NumPy and pytest, with the SKY130 kit under `PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. The macro ends in SIGNOFF OPEN for now, because the parts listed in signoff/pending are not built or not met.

The main job, the march over the whole macro at the typical corner, after the leaf netlists and the drawn core are built:

    make netlists layout && signoff sim signoff/parvis.toml march --corner tt

The tests, as .ci/run calls them:

    make test

`.ci/run` installs what it uses, builds everything, runs the tests and `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | Leaf cells, one schematic each |
| spice/ | Hand-written levels above the leaves (array16x16, rowdec, colcore, colgroup, ctrl, parvis) with estimated wire loads |
| layout/ | The Magic Tcl script that draws colcore, and the script that renders its picture. `make layout` builds the GDS and the schematic that LVS compares against |
| benches/ | ngspice decks. march, rw, power and standby are written by `python3 -m measure.stimulus` |
| measure/ | SNM, critical-charge and trim searches, the sense-amplifier sensitivity command, the stimulus writer and the pull-up sweep |
| signoff/ | Sign-off configurations (parvis.toml for the macro, colcore.toml for the drawn core), the locked limits and the pending list |
| tests/ | Tests of the measurement code, their cases and the planted faults |
| doc/ | Block documents, the design review, the crossings, run times and failure notes |
