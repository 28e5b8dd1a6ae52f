# PARVIS

PARVIS is a 256-bit single-event-hardened SRAM hard macro in SKY130. It holds 64 words of 4 bits in a 16 by 16 array of an 8T cell, reads and writes one word per clock at 50 MHz, and runs from 1.62 to 1.98 V over -40 to 125 C on nfet_01v8 and pfet_01v8 only. Each access transistor of the 6T core has a second one in parallel. RD alone opens the weak read pair, and RD with WR opens all four for a write, so the pull-up can be sized strong for critical charge. Each of the four column groups reads through a StrongARM sense amplifier whose offset is trimmed by a 5-bit sign-and-magnitude code, and whose tail is reset to vdd during the precharge so that every read starts from the same state.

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

Every figure below comes from one `.ci/run` of commit 5a46bbe on a clean clone with an empty HOME (48 minutes, `signoff run` ending SIGNOFF OPEN for the macro and SIGNOFF PASS for colcore, with the planted faults of the macro's configuration caught except the model's read-pass fault, which is listed in signoff/pending, and the layout fault of colcore caught). The `.ci/run` of 6d89dd0 and that of aa57940, whose circuit and benches are the same, gave every value again in 47 and 50 minutes. Every row other than offset_trimmed and supply_current was met. "Extracted" means that the run simulated colcore drawn and extracted with capacitance only, and everything else from the schematic. "Schematic" means the bench holds no colcore. Offsets are data-line splits dl - dlb as sae starts to rise, where the amplifier samples them.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| march_errors, march_bits | 0 bits wrong, at least 336 compared | 0 of 360 | tt | extracted | met |
| rw_errors, rw_bits | 0 bits wrong, at least 16 compared | 0 of 28 | every corner, -40 and 125 C | extracted | met |
| read_snm | at least 150 mV | 455.7 mV | sf, -40 C, sample 18 of 32 | schematic | met, and the 220 mV stretch row too |
| halfselect_snm | at least 80 mV | 268.4 mV | sf, 125 C, sample 4 of 32 | schematic | met |
| hold_snm | printed | 553.4 to 743.7 mV | | schematic | |
| qcrit_ratio | at least 1.5 | 2.517 | ss | schematic | met, and the 2.5 stretch row too |
| offset_trimmed | at most 5 mV | 5.55 mV | fs, sample 12, at 1.62 V and 125 C | extracted, 16 samples a corner, code found in a run of reads as the controller finds it, worse of a read from rest and the second of two reads at 1.8 V and 27 C | missed in 2 of 80 samples (sample 12 at ss and fs, one draw), pending |
| offset_raw | printed | -9.07 to 4.08 mV, mean -1.22 mV, sigma 3.48 to 3.52 mV a corner | | extracted | |
| access_time | at most 6 ns | 5.14 ns | ss | extracted | met |
| supply_current | at most 150 uA | 163.2 uA | tt | extracted | missed, pending |
| standby_leakage | at most 25 uA | 8.61 uA | ff | extracted | met |
| model_access | at most 20% | 5.6% | fs (0.7 to 5.6% over the five corners) | model against the extracted macro | met |
| logic_failures, logic_checks, logic_reset_unknown | 0, at least 100, 0 | 0 in 1476 checks, 0 unknown | | RTL around the model in Icarus | met |
| flow_route_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | 0, 10.30 ns, 0.105 ns | slow and fast Liberty, 5% derate | stock OpenROAD flow on sky130hd | met |
| model_split (project) | at least 60 mV | 125.1 mV | fs | model | met |
| cosim_codes (project) | 0 samples | 0 of 4 | tt | RTL in Icarus on the extracted colcore, against the trim bench's search | met |
| read_split (project) | at least 60 mV | 383.4 mV | ss, -40 C, sample 2 of 16 | extracted | met |
| testmode_rows (project) | at most 10% | 0.076% | ff, 125 C | extracted | met |
| write_spare (project) | at least 30% | 73.4% | sf, sample 20 of 32 | extracted | met |
| write_margin (project) | at least 100 mV | 569.5 mV | sf, sample 16 of 32 | extracted | met |
| colcore configuration | DRC, LVS, rows, fault | all pass; offset -0.80 mV at ss on the lines | tt, ss, ff, sf | extracted | SIGNOFF PASS |

Sign-off's own table (build/signoff/parvis/spec/table.md) says "on the schematic" for every transistor row, because kind models labels its rows that way. The run folders show the extracted colcore in every bench that holds it. The datasheet (doc/datasheet.md) gives the macro's function, pins, timing and electrical tables with their plots, and the production trim procedure (doc/trim_procedure.md) the tester's steps. The crossings are recorded in doc/crossings.md and the run times in doc/runtime.md. signoff/pending lists what is missed, with its reason.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and the tools on its PATH: ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD, make and Python 3 with NumPy and pytest, with the SKY130 kit under `PDK_ROOT` and the stock OpenROAD flow under `FLOW_HOME`. The datasheet's plots need matplotlib, which CI does not use. Only a run that ends in SIGNOFF PASS is signed off. The macro ends in SIGNOFF OPEN for now, because the rows listed in signoff/pending are not met.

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
| model/ | The real-number SystemVerilog model of the macro |
| rtl/ | The trim controller, synthesisable SystemVerilog |
| flow/ | The stock OpenROAD flow's configuration and constraints for the trim controller |
| layout/ | The Magic Tcl script that draws colcore, and the script that renders its picture. `make layout` builds the GDS and the schematic that LVS compares against |
| benches/ | ngspice decks (march, rw, power and standby are written by `python3 -m measure.stimulus`), and the SystemVerilog testbenches of the trim controller and the co-simulation |
| measure/ | SNM, critical-charge and trim searches, the model, logic, flow and co-simulation benches, the sense-amplifier sensitivity command, the stimulus writer and the pull-up sweep |
| signoff/ | Sign-off configurations (parvis.toml for the macro, colcore.toml for the drawn core), the locked limits and the pending list |
| tests/ | Tests of the measurement code, their cases and the planted faults |
| doc/ | The datasheet and its plot script, the production trim procedure, block documents, the design review, the crossings, run times and failure notes |
